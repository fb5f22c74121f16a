.subckt ct_core vdd vss en vref icharge tail_a tail_b ga0 ga1 ga2 ga3 ga4 ga5 gb0 gb1 gb2 gb3 gb4 gb5 clk

* timing nodes
xtiming_a vss node_a icharge steer_a reset_a ct_timing
xtiming_b vss node_b icharge steer_b reset_b ct_timing
xbank_a vss node_a ga0 ga1 ga2 ga3 ga4 ga5 ct_bank
xbank_b vss node_b gb0 gb1 gb2 gb3 gb4 gb5 ct_bank

* comparators, out high when the node passes vref
xcomp_a vdd vss node_a vref tail_a set ct_comp
xcomp_b vdd vss node_b vref tail_b reset ct_comp

* latch, set means node a reached vref; q and qb named here for the benches' initial state
xlatch vdd vss en set reset steer_a steer_b reset_a reset_b clk q qb ct_latch

.ends
