.subckt sar_delay vdd vss clk en nbias gate_n rst_n le
* WINDOW REQUEST
* high while clk is low with en set
Xeninv en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
Xrequest clk en_n vss vss vdd vdd request sky130_fd_sc_hd__nor2_1
Xreqinv request vss vss vdd vdd request_n sky130_fd_sc_hd__inv_1

* PRECHARGE TIMER
* The ramp falls at one bias unit (50 nA) from vdd. Its detector trips where a long
* pmos overcomes a 50 nA hold, about 1 V below vdd, so the time tracks the bias
* current and varies little with Vtp.
XMpc ramp_pre request vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpe ramp_pre request source_pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMps source_pre nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 5 fF, about 145 ns with the detector gate
XCp vss ramp_pre vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
* detector with starved hold
XMpt done_pre ramp_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpn done_pre ramp_pre hold_pre vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMph hold_pre nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clear between windows
XMpr done_pre request_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* weak regenerative pull-up sharpens the edge
XMpf done_pre done_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpip done_pre_n done_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpin done_pre_n done_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* WINDOW TIMER
* same ramp and detector as the precharge timer
XMwc ramp_win request vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwe ramp_win request source_win vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMws source_win nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 70 fF, about 1.3 us
XCw vss ramp_win vss vss sky130_fd_pr__nfet_01v8 w=4 l=2.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMwt done_win ramp_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwn done_win ramp_win hold_win vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwh hold_win nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMwr done_win request_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwf done_win done_win_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwip done_win_n done_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwin done_win_n done_win vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD DELAY
* Reset and supply cut wait about 106 ns after le falls (typical). The output latch's hold time needs
* only a few ns, but a gap this long also keeps a simulator's long time step from taking le's
* fall and the reset in one step. The ramp falls on one bias unit (50 nA) into the next
* stage's gate, about 7 fF.
XMhp late_ramp done_win vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhn late_ramp done_win source_late vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMhs source_late nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long-L first stage limits crowbar on the slow ramp
XMd1p late late_ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1n late late_ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2p late_n late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd2n late_n late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUTS
Xle request done_pre done_win_n vss vss vdd vdd le sky130_fd_sc_hd__and3_1
Xrst request done_pre late_n vss vss vdd vdd rst_n sky130_fd_sc_hd__and3_1
Xgate request late_n vss vss vdd vdd gate_n sky130_fd_sc_hd__nand2_1
.ends
