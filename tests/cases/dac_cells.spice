* a cut of an extracted sar_dac: C on top to two plates, to vss and to a driver input
.subckt sky130_fd_pr__nfet_01v8_X a b c d
C1 a top 5f
.ends
.subckt sar_dac vdd vss top d8 d7 d6 d5 d4 d3 d2 d1 d0
X0 top plate8 sky130_fd_pr__cap_mim_m3_1 l=3 w=3
Cw1 plate8 top 5.5e-14
Cw2 top plate0
+ 2.5e-16
Cw3 top vss 0.13p
Cw4 d3 top 20a
Cw5 plate8 vss 1e-13
Cw6 top top 1f
.ends
Cw7 top vss 1p
