.subckt sar_core vdd vss inp inn ibias pd gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec nbias
* Comparator with its trim array and the bias mirror, drawn as one block so that the mirror's
* diode sits among the comparator's ten tail units. nbias also feeds the window timer.
Xcmp vdd vss inp inn nbias gate_n rst_n le trim4 trim3 trim2 trim1 trim0 dec sar_cmp
Xbias vdd vss ibias pd nbias sar_bias
.ends
