cold-tick periods under supply ripple and supply steps
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.include $ROOT/spice/ct_bankdrv.spice
.include $ROOT/spice/cold_tick.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam supply={vdd}

* supply as its level, a sine and a step in series; each case below sets one of them from 400 ns
vsupply vdd_level 0 {vdd}
vsine vdd_sine vdd_level sin(0 0 3meg 400n)
vstep vdd vdd_sine pulse(0 0 400n 1n 1n 10u 20u)
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en 1k

* code 22, the trim code at tt on the extracted core, with its high bits from the supply
vcode_low code_low 0 0
rcode_high vdd code_high 1k
xdut vdd 0 vref en code_low code_high code_high code_low code_high code_low clk_out cold_tick
cload clk_out 0 100f

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xdut.xcore.q)={vdd} v(xdut.xcore.qb)=0 v(xdut.xcore.node_a)=0 v(xdut.xcore.node_b)=0
* bank b's gate lines, closed while node b takes the first ramp, start at code 0, so that the first half
* period is the shortest and does not depend on the level that leakage gives a floating line
.ic v(xdut.gb0)=0 v(xdut.gb1)=0 v(xdut.gb2)=0 v(xdut.gb3)=0 v(xdut.gb4)=0 v(xdut.gb5)=0

.control
set num_threads=1
save clk_out

* 20 mV amplitude at 3 MHz and 20 MHz, then +50 mV and -50 mV with 1 ns edges, each written for
* benches/clock_measure.py with its event time and threshold
let event = 400n
let half = supply/2
let index = 0
foreach case ripple_3mhz ripple_20mhz step_up step_down
  if index = 0
    alter @vsine[sin] = [ 0 0.02 3meg 400n ]
  end
  if index = 1
    alter @vsine[sin] = [ 0 0.02 20meg 400n ]
  end
  if index = 2
    alter @vsine[sin] = [ 0 0 3meg 400n ]
    alter @vstep[pulse] = [ 0 0.05 400n 1n 1n 10u 20u ]
  end
  if index = 3
    alter @vstep[pulse] = [ 0 -0.05 400n 1n 1n 10u 20u ]
  end
  tran 1n 1.4u
  let event_s = v(clk_out)*0 + event
  let level = v(clk_out)*0 + half
  wrdata ripple_{$case}.txt v(clk_out) event_s level
  destroy all
  let index = index + 1
end
.endc
.end
