.subckt sar_bias vdd vss ibias pd nbias
* POWER-DOWN INVERTER
XMpdp pd_n pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdn pd_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PIN SWITCH
* Power-down opens the pin, so the source's mirror output runs into its rail and stops.
* L = 0.5 for low leakage with the pin at vdd
XMsw ibias pd_n nbias vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MIRROR DIODE
* one unit, 50 nA in moderate inversion
* L = 2 for low DIBL against the tail's small Vds
XMb nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLAMP
XMcl nbias pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
