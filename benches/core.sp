cold-tick core at code 0, reference blocks and clock buffer around it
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

xbias vdd 0 en tail_ota iptat ct_bias
xota vdd 0 en vref top gate tail_ota ct_ota
xref vdd 0 en gate top iptat icharge tail_a tail_b ct_ref
xcore vdd 0 en vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 clk ct_core
xbuffer vdd 0 clk clk_out ct_outbuf
cload clk_out 0 100f

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xcore.q)={vdd} v(xcore.qb)=0 v(xcore.node_a)=0 v(xcore.node_b)=0

.control
set num_threads=1
save clk_out
let half = supply/2
tran 1n 0.15u
let periods = 0
meas tran periods trig v(clk_out) val=$&half rise=2 targ v(clk_out) val=$&half rise=5
if periods <= 0
  echo "error: no oscillation"
  quit 1
end
let mhz = 3/periods/1e6
echo "f_code0_mhz = $&mhz"
.endc
.end
