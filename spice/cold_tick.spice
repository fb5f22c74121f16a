.subckt cold_tick vdd vss vref en code0 code1 code2 code3 code4 code5 clk_out

* vref decoupling, 2 pF with the 1 kohm source gives a 2 ns pole against comparator kickback
xdecouple0 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdecouple1 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* current reference
xbias vdd vss en tail_ota iptat ct_bias
xota vdd vss en vref top gate tail_ota ct_ota
xref vdd vss en gate top iptat icharge tail_a tail_b ct_ref

* bank drive
xdrive vdd vss code0 code1 code2 code3 code4 code5 g0 g1 g2 g3 g4 g5 ct_bankdrv

* oscillator core and clock buffer
xcore vdd vss en vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 clk ct_core
xbuffer vdd vss clk clk_out ct_outbuf

.ends
