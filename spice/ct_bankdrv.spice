* bank gate drivers, bit k drives 2^k unit switches on each bank
* needs the kit's sky130_fd_sc_hd.spice included by the deck
.subckt ct_bankdrv vdd vss code0 code1 code2 code3 code4 code5 g0 g1 g2 g3 g4 g5
xbuf0 code0 vss vss vdd vdd g0 sky130_fd_sc_hd__buf_2
xbuf1 code1 vss vss vdd vdd g1 sky130_fd_sc_hd__buf_2
xbuf2 code2 vss vss vdd vdd g2 sky130_fd_sc_hd__buf_2
xbuf3 code3 vss vss vdd vdd g3 sky130_fd_sc_hd__buf_2
xbuf4 code4 vss vss vdd vdd g4 sky130_fd_sc_hd__buf_2
xbuf5 code5 vss vss vdd vdd g5 sky130_fd_sc_hd__buf_2
.ends
