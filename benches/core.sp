cold-tick core alone at code 0, fed with ct_ref's currents at the corner
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.csparam supply={vdd}

* supply, reference and enable
vsupply vdd 0 {vdd}
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en 1k
xdecouple0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* bank gates low through the drivers' output resistance
rgate0 g0 0 1k
rgate1 g1 0 1k
rgate2 g2 0 1k
rgate3 g3 0 1k
rgate4 g4 0 1k
rgate5 g5 0 1k

* charging and tail currents as ct_ref gives them at the corner, with a cascoded mirror's output resistance
icharge vdd icharge {icharge}
rcharge vdd icharge 10meg
itail_a vdd tail_a {itail}
rtail_a vdd tail_a 10meg
itail_b vdd tail_b {itail}
rtail_b vdd tail_b 10meg

xcore vdd 0 en vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 clk ct_core

* ct_outbuf's input, about 2 fF of gate
cload clk 0 2f

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xcore.q)={vdd} v(xcore.qb)=0 v(xcore.node_a)=0 v(xcore.node_b)=0

.control
set num_threads=1
save clk
let half = supply/2
tran 1n 0.15u
let periods = 0
meas tran periods trig v(clk) val=$&half rise=2 targ v(clk) val=$&half rise=5
if periods <= 0
  echo "error: no oscillation"
  quit 1
end
let mhz = 3/periods/1e6
echo "f_code0_mhz = $&mhz"
.endc
.end
