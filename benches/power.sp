cold-tick power, trimmed code held, logic idle
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.include $ROOT/spice/ct_bankdrv.spice
.include $ROOT/spice/cold_tick.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam supply={vdd}

* supply, reference and enable
vsupply vdd 0 {vdd}
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en 1k

* code 22, the trim code at tt on the extracted core, held by the logic
vcode0 code0_source 0 0
vcode1 code1_source 0 {vdd}
vcode2 code2_source 0 {vdd}
vcode3 code3_source 0 0
vcode4 code4_source 0 {vdd}
vcode5 code5_source 0 0
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rcode5 code5_source code5 1k

xdut vdd 0 vref en code0 code1 code2 code3 code4 code5 clk_out cold_tick
cload clk_out 0 100f

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xdut.xcore.q)={vdd} v(xdut.xcore.qb)=0 v(xdut.xcore.node_a)=0 v(xdut.xcore.node_b)=0
* bank b's gate lines, closed while node b takes the first ramp, start at code 0, so that the first half
* period is the shortest and does not depend on the level that leakage gives a floating line
.ic v(xdut.gb0)=0 v(xdut.gb1)=0 v(xdut.gb2)=0 v(xdut.gb3)=0 v(xdut.gb4)=0 v(xdut.gb5)=0

.control
set num_threads=1
save vsupply#branch clk_out
tran 1n 1u

* average over ten whole clock periods after settling
let half = supply/2
let first = 0
let last = 0
meas tran first when v(clk_out)=$&half rise=4
meas tran last when v(clk_out)=$&half rise=14
if first <= 0 | last <= first
  echo "error: no oscillation"
  quit 1
end
meas tran supply_current avg i(vsupply) from=$&first to=$&last
let total = -supply_current*supply*1000
echo "total_mw = $&total"

* en low, the clock stopped
alter venable dc=0
op
let disabled = -i(vsupply)*supply*1e6
echo "disabled_uw = $&disabled"
.endc
.end
