.subckt sar_cmp vdd vss inp inn nbias gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec
* TAIL
* ten units of the bias diode, 0.5 uA
* L = 2 for low DIBL, as Vds is only about 0.09 V at CM 0.45 V
XMt0 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt4 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt5 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt6 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt7 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt8 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt9 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* lvt for tail headroom (Vgs 0.36 V typical, 0.41 V slow)
* W/L = 24 for weak inversion, Id/gm about 37 mV
* W*L = 24 um2 for 1.6 mV offset sigma (Avt 5.5 mV um)
XM1 integ_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 integ_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* LATCH
* small nmos, offset divided by integration gain
XM3 latch_p latch_n integ_p vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 latch_n latch_p integ_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pmos restore the losing side
XM5 latch_p latch_n vgated vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 latch_n latch_p vgated vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* minimum pmos, 0.1 pF a node in about 5 ns
XMr1 latch_p rst_n vgated vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr2 latch_n rst_n vgated vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr3 integ_p rst_n vgated vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMr4 integ_n rst_n vgated vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SUPPLY GATING
* matched halves, one on each side of the layout
XMg1 vgated gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2 vgated gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* With the supply cut, the tail drains the latch nodes towards Vtn, where the
* buffers would conduct. These hold both nodes at vss while gate_n is high.
XMo1 latch_p gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMo2 latch_n gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT BUFFERS
* pull-down starved at 200 nA, limits crowbar on slow latch edges
XMbp1 out_p latch_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp2 out_p latch_p starve_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbp3 starve_p nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMbn1 out_n latch_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn2 out_n latch_n starve_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMbn3 starve_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT LATCH
* Set/reset latch of kit NAND2 cells, gated by le: dec = 1 for inp above inn. While le is
* low no buffer edge reaches the storage pair, and each buffer drives one NAND2 input.
Xset out_p le vss vss vdd vdd set_n sky130_fd_sc_hd__nand2_1
Xreset out_n le vss vss vdd vdd reset_n sky130_fd_sc_hd__nand2_1
Xhold set_n dec_n vss vss vdd vdd dec sky130_fd_sc_hd__nand2_1
Xhold_n reset_n dec vss vss vdd vdd dec_n sky130_fd_sc_hd__nand2_1

* The trim decoder and array, up to FIXED SHARE, are typed out by tools/gen_cmp_trim.py.
* TRIM DECODER
* u = word + 16 = {not trim4, trim3 .. trim0}; element j (1 to 31) sits on integ_n
* when u >= j. Rows are u[4:2] as a thermometer, columns u[1:0], and j = 4 row + column.
Xsign trim4 vss vss vdd vdd upper sky130_fd_sc_hd__inv_1
* rows
Xrow1 upper trim3 trim2 vss vss vdd vdd row1 sky130_fd_sc_hd__or3_1
Xrow2 upper trim3 vss vss vdd vdd row2 sky130_fd_sc_hd__or2_1
Xrow3 trim3 trim2 upper vss vss vdd vdd row3 sky130_fd_sc_hd__a21o_1
Xrow4 upper vss vss vdd vdd row4 sky130_fd_sc_hd__buf_1
Xrow5 trim3 trim2 upper vss vss vdd vdd row5 sky130_fd_sc_hd__o21a_1
Xrow6 upper trim3 vss vss vdd vdd row6 sky130_fd_sc_hd__and2_1
Xrow7 upper trim3 trim2 vss vss vdd vdd row7 sky130_fd_sc_hd__and3_1
* columns
Xcol1 trim1 trim0 vss vss vdd vdd col1 sky130_fd_sc_hd__or2_1
Xcol2 trim1 vss vss vdd vdd col2 sky130_fd_sc_hd__buf_1
Xcol3 trim1 trim0 vss vss vdd vdd col3 sky130_fd_sc_hd__and2_1
* element selects, inverted then true
Xseln1 row1 col1 vss vss vdd vdd sel1_n sky130_fd_sc_hd__nor2_1
Xsel1 sel1_n vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
Xseln2 row1 col2 vss vss vdd vdd sel2_n sky130_fd_sc_hd__nor2_1
Xsel2 sel2_n vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
Xseln3 row1 col3 vss vss vdd vdd sel3_n sky130_fd_sc_hd__nor2_1
Xsel3 sel3_n vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
Xseln4 row1 vss vss vdd vdd sel4_n sky130_fd_sc_hd__inv_1
Xsel4 sel4_n vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1
Xseln5 row1 col1 row2 vss vss vdd vdd sel5_n sky130_fd_sc_hd__a21oi_1
Xsel5 sel5_n vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_1
Xseln6 row1 col2 row2 vss vss vdd vdd sel6_n sky130_fd_sc_hd__a21oi_1
Xsel6 sel6_n vss vss vdd vdd sel6 sky130_fd_sc_hd__inv_1
Xseln7 row1 col3 row2 vss vss vdd vdd sel7_n sky130_fd_sc_hd__a21oi_1
Xsel7 sel7_n vss vss vdd vdd sel7 sky130_fd_sc_hd__inv_1
Xseln8 row2 vss vss vdd vdd sel8_n sky130_fd_sc_hd__inv_1
Xsel8 sel8_n vss vss vdd vdd sel8 sky130_fd_sc_hd__inv_1
Xseln9 row2 col1 row3 vss vss vdd vdd sel9_n sky130_fd_sc_hd__a21oi_1
Xsel9 sel9_n vss vss vdd vdd sel9 sky130_fd_sc_hd__inv_1
Xseln10 row2 col2 row3 vss vss vdd vdd sel10_n sky130_fd_sc_hd__a21oi_1
Xsel10 sel10_n vss vss vdd vdd sel10 sky130_fd_sc_hd__inv_1
Xseln11 row2 col3 row3 vss vss vdd vdd sel11_n sky130_fd_sc_hd__a21oi_1
Xsel11 sel11_n vss vss vdd vdd sel11 sky130_fd_sc_hd__inv_1
Xseln12 row3 vss vss vdd vdd sel12_n sky130_fd_sc_hd__inv_1
Xsel12 sel12_n vss vss vdd vdd sel12 sky130_fd_sc_hd__inv_1
Xseln13 row3 col1 row4 vss vss vdd vdd sel13_n sky130_fd_sc_hd__a21oi_1
Xsel13 sel13_n vss vss vdd vdd sel13 sky130_fd_sc_hd__inv_1
Xseln14 row3 col2 row4 vss vss vdd vdd sel14_n sky130_fd_sc_hd__a21oi_1
Xsel14 sel14_n vss vss vdd vdd sel14 sky130_fd_sc_hd__inv_1
Xseln15 row3 col3 row4 vss vss vdd vdd sel15_n sky130_fd_sc_hd__a21oi_1
Xsel15 sel15_n vss vss vdd vdd sel15 sky130_fd_sc_hd__inv_1
Xseln16 row4 vss vss vdd vdd sel16_n sky130_fd_sc_hd__inv_1
Xsel16 sel16_n vss vss vdd vdd sel16 sky130_fd_sc_hd__inv_1
Xseln17 row4 col1 row5 vss vss vdd vdd sel17_n sky130_fd_sc_hd__a21oi_1
Xsel17 sel17_n vss vss vdd vdd sel17 sky130_fd_sc_hd__inv_1
Xseln18 row4 col2 row5 vss vss vdd vdd sel18_n sky130_fd_sc_hd__a21oi_1
Xsel18 sel18_n vss vss vdd vdd sel18 sky130_fd_sc_hd__inv_1
Xseln19 row4 col3 row5 vss vss vdd vdd sel19_n sky130_fd_sc_hd__a21oi_1
Xsel19 sel19_n vss vss vdd vdd sel19 sky130_fd_sc_hd__inv_1
Xseln20 row5 vss vss vdd vdd sel20_n sky130_fd_sc_hd__inv_1
Xsel20 sel20_n vss vss vdd vdd sel20 sky130_fd_sc_hd__inv_1
Xseln21 row5 col1 row6 vss vss vdd vdd sel21_n sky130_fd_sc_hd__a21oi_1
Xsel21 sel21_n vss vss vdd vdd sel21 sky130_fd_sc_hd__inv_1
Xseln22 row5 col2 row6 vss vss vdd vdd sel22_n sky130_fd_sc_hd__a21oi_1
Xsel22 sel22_n vss vss vdd vdd sel22 sky130_fd_sc_hd__inv_1
Xseln23 row5 col3 row6 vss vss vdd vdd sel23_n sky130_fd_sc_hd__a21oi_1
Xsel23 sel23_n vss vss vdd vdd sel23 sky130_fd_sc_hd__inv_1
Xseln24 row6 vss vss vdd vdd sel24_n sky130_fd_sc_hd__inv_1
Xsel24 sel24_n vss vss vdd vdd sel24 sky130_fd_sc_hd__inv_1
Xseln25 row6 col1 row7 vss vss vdd vdd sel25_n sky130_fd_sc_hd__a21oi_1
Xsel25 sel25_n vss vss vdd vdd sel25 sky130_fd_sc_hd__inv_1
Xseln26 row6 col2 row7 vss vss vdd vdd sel26_n sky130_fd_sc_hd__a21oi_1
Xsel26 sel26_n vss vss vdd vdd sel26 sky130_fd_sc_hd__inv_1
Xseln27 row6 col3 row7 vss vss vdd vdd sel27_n sky130_fd_sc_hd__a21oi_1
Xsel27 sel27_n vss vss vdd vdd sel27 sky130_fd_sc_hd__inv_1
Xseln28 row7 vss vss vdd vdd sel28_n sky130_fd_sc_hd__inv_1
Xsel28 sel28_n vss vss vdd vdd sel28 sky130_fd_sc_hd__inv_1
Xseln29 row7 col1 vss vss vdd vdd sel29_n sky130_fd_sc_hd__nand2_1
Xsel29 sel29_n vss vss vdd vdd sel29 sky130_fd_sc_hd__inv_1
Xseln30 row7 col2 vss vss vdd vdd sel30_n sky130_fd_sc_hd__nand2_1
Xsel30 sel30_n vss vss vdd vdd sel30 sky130_fd_sc_hd__inv_1
Xseln31 row7 col3 vss vss vdd vdd sel31_n sky130_fd_sc_hd__nand2_1
Xsel31 sel31_n vss vss vdd vdd sel31 sky130_fd_sc_hd__inv_1

* TRIM ARRAY
* Each element is a MOS capacitor that two pmos switches steer to integ_p (sel low) or
* to integ_n (sel high), so the total load is the same at every word. With the pair
* in weak inversion the offset is (Id/gm) ln(C_p/C_n); for equal steps the share on
* integ_n follows a logistic curve in u, and the middle elements are the largest.
* Minimum pmos switches pass the nodes' whole 1.05 V to vdd integration swing.
* element 1, 1.83 fF
XSp1 integ_p sel1 elem1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn1 integ_n sel1_n elem1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe1 vss elem1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.165 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 2, 1.96 fF
XSp2 integ_p sel2 elem2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn2 integ_n sel2_n elem2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe2 vss elem2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.205 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 3, 2.05 fF
XSp3 integ_p sel3 elem3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn3 integ_n sel3_n elem3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe3 vss elem3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 4, 2.10 fF
XSp4 integ_p sel4 elem4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn4 integ_n sel4_n elem4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe4 vss elem4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.245 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 5, 2.18 fF
XSp5 integ_p sel5 elem5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn5 integ_n sel5_n elem5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe5 vss elem5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 6, 2.24 fF
XSp6 integ_p sel6 elem6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn6 integ_n sel6_n elem6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe6 vss elem6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 7, 2.24 fF
XSp7 integ_p sel7 elem7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn7 integ_n sel7_n elem7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe7 vss elem7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 8, 2.33 fF
XSp8 integ_p sel8 elem8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn8 integ_n sel8_n elem8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe8 vss elem8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.315 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 9, 2.31 fF
XSp9 integ_p sel9 elem9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn9 integ_n sel9_n elem9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe9 vss elem9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 10, 2.39 fF
XSp10 integ_p sel10 elem10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn10 integ_n sel10_n elem10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe10 vss elem10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.335 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 11, 2.39 fF
XSp11 integ_p sel11 elem11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn11 integ_n sel11_n elem11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe11 vss elem11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.335 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 12, 2.41 fF
XSp12 integ_p sel12 elem12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn12 integ_n sel12_n elem12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe12 vss elem12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.34 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 13, 2.46 fF
XSp13 integ_p sel13 elem13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn13 integ_n sel13_n elem13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe13 vss elem13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.355 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 14, 2.47 fF
XSp14 integ_p sel14 elem14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn14 integ_n sel14_n elem14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe14 vss elem14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 15, 2.54 fF
XSp15 integ_p sel15 elem15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn15 integ_n sel15_n elem15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe15 vss elem15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 16, 2.52 fF
XSp16 integ_p sel16 elem16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn16 integ_n sel16_n elem16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe16 vss elem16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.375 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 17, 2.49 fF
XSp17 integ_p sel17 elem17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn17 integ_n sel17_n elem17 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe17 vss elem17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.365 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 18, 2.56 fF
XSp18 integ_p sel18 elem18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn18 integ_n sel18_n elem18 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe18 vss elem18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.385 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 19, 2.54 fF
XSp19 integ_p sel19 elem19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn19 integ_n sel19_n elem19 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe19 vss elem19 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.38 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 20, 2.43 fF
XSp20 integ_p sel20 elem20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn20 integ_n sel20_n elem20 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe20 vss elem20 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.345 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 21, 2.39 fF
XSp21 integ_p sel21 elem21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn21 integ_n sel21_n elem21 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe21 vss elem21 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.335 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 22, 2.39 fF
XSp22 integ_p sel22 elem22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn22 integ_n sel22_n elem22 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe22 vss elem22 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.335 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 23, 2.33 fF
XSp23 integ_p sel23 elem23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn23 integ_n sel23_n elem23 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe23 vss elem23 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.315 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 24, 2.31 fF
XSp24 integ_p sel24 elem24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn24 integ_n sel24_n elem24 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe24 vss elem24 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 25, 2.23 fF
XSp25 integ_p sel25 elem25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn25 integ_n sel25_n elem25 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe25 vss elem25 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.285 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 26, 2.18 fF
XSp26 integ_p sel26 elem26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn26 integ_n sel26_n elem26 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe26 vss elem26 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.27 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 27, 2.11 fF
XSp27 integ_p sel27 elem27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn27 integ_n sel27_n elem27 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe27 vss elem27 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 28, 2.08 fF
XSp28 integ_p sel28 elem28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn28 integ_n sel28_n elem28 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe28 vss elem28 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 29, 2.05 fF
XSp29 integ_p sel29 elem29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn29 integ_n sel29_n elem29 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe29 vss elem29 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 30, 1.87 fF
XSp30 integ_p sel30 elem30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn30 integ_n sel30_n elem30 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe30 vss elem30 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* element 31, 1.87 fF
XSp31 integ_p sel31 elem31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSn31 integ_n sel31_n elem31 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCe31 vss elem31 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.175 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* FIXED SHARE
* 4.8 fF a side sets the ratio at the end words with the nodes' own 27 fF and about 45 fF
* of the drawn core's wiring
XCf1 vss integ_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCf2 vss integ_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
