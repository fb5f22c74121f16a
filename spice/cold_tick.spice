.subckt cold_tick vdd vss vref en code0 code1 code2 code3 code4 code5 clk_out

* vref decoupling, 2 pF with the 1 kohm source gives a 2 ns pole against comparator kickback
xdecouple0 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdecouple1 vref vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* current reference
xbias vdd vss en tail_ota iptat ct_bias
xota vdd vss en vref top gate tail_ota ct_ota
xref vdd vss en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref

* the mirror's regulation loop closes here, where the stability bench breaks it
xbreak pg sfo sky130_fd_pr__res_generic_po w=1 l=1

* bank drive
xdrive vdd vss ready clk code0 code1 code2 code3 code4 code5 ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 ct_bankdrv

* oscillator core and clock buffer; the latch runs once the reference is ready
xcore vdd vss ready vref icharge tail_a tail_b ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 clk ct_core
xbuffer vdd vss clk clk_out ct_outbuf

* estimated wiring between the blocks until the macro is assembled: about 100 um of met2 a net at
* 0.1 fF/um, and half that for pg, whose two ports sit side by side
cwire_tail_ota tail_ota vss 10f
cwire_iptat iptat vss 10f
cwire_top top vss 10f
cwire_gate gate vss 10f
cwire_pg pg vss 5f
cwire_icharge icharge vss 10f
cwire_tail_a tail_a vss 10f
cwire_tail_b tail_b vss 10f
cwire_ready ready vss 10f
cwire_clk clk vss 10f
cwire_ga0 ga0 vss 10f
cwire_ga1 ga1 vss 10f
cwire_ga2 ga2 vss 10f
cwire_ga3 ga3 vss 10f
cwire_ga4 ga4 vss 10f
cwire_ga5 ga5 vss 10f
cwire_gb0 gb0 vss 10f
cwire_gb1 gb1 vss 10f
cwire_gb2 gb2 vss 10f
cwire_gb3 gb3 vss 10f
cwire_gb4 gb4 vss 10f
cwire_gb5 gb5 vss 10f

.ends
