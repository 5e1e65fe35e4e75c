.subckt sar_switch vdd vss in out on
* TRANSMISSION GATE
XMN in on out vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 67, 87 ohm at 0.045 V; std Vt: lvt leaks 300 pA/um at ff 70 C; one finger: 5 um fingers leak 16 pA/um there
* two 5 um fingers, out on their shared middle diffusion: half the drain area on X
XMP1 in on_n out vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=0.725 as=1.45 pd=5.29 ps=10.58 $ lvt, L min; the std pfet stays off up to 0.855 V at ss
XMP2 out on_n in vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=0.725 pd=10.58 ps=5.29
* COMPLEMENT
XMIN on_n on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ min, 35 fF gate load
XMIP on_n on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x for equal edges
.ends
