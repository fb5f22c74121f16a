cold-tick trim at start-up, ct_cal in the loop through d_cosim, 1 us window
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

* reset released at 100 ns while the 1 MHz reference clock is low
vreset rst_source 0 pwl(0 0 100n 0 101n {vdd})
rreset rst_source rst_n 1k
vclock_ref ref_source 0 pulse(0 {vdd} 250n 1n 1n 499n 1u)
rclock_ref ref_source clk_ref 1k

xdut vdd 0 vref en code0 code1 code2 code3 code4 code5 clk_out cold_tick
cload clk_out 0 100f

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xdut.xcore.q)={vdd} v(xdut.xcore.qb)=0 v(xdut.xcore.node_a)=0 v(xdut.xcore.node_b)=0
* bank b's gate lines, closed while node b takes the first ramp, start at code 0, so that the first half
* period is the shortest and does not depend on the level that leakage gives a floating line
.ic v(xdut.gb0)=0 v(xdut.gb1)=0 v(xdut.gb2)=0 v(xdut.gb3)=0 v(xdut.gb4)=0 v(xdut.gb5)=0

* calibration logic; bridge delays are set because xspice defaults to 1 ns
abridge_in [rst_n en clk_ref clk_out] [rst_digital en_digital ref_digital clk_digital] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [rst_digital en_digital ref_digital clk_digital] [fail_digital done_digital c5 c4 c3 c2 c1 c0] null calibration
.model calibration d_cosim simulation="$ROOT/build/cosim/ct_cal_cosim.so" delay=100p
abridge_out [fail_digital done_digital c5 c4 c3 c2 c1 c0] [fail done code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* logic output resistance into the bank drivers
rcode0 code0_logic code0 1k
rcode1 code1_logic code1 1k
rcode2 code2_logic code2 1k
rcode3 code3_logic code3 1k
rcode4 code4_logic code4 1k
rcode5 code5_logic code5 1k

.control
set num_threads=1
save clk_out done code0 code1 code2 code3 code4 code5
let half = supply/2

* The run ends 0.7 us after done rises, which leaves room for ten periods down to about 20 MHz after the
* 100 ns wait below, or at 18 us if done never rises.
stop when v(done) > $&half
tran 1n 18u
delete all
let halted = time[length(time) - 1]
if halted < 18u - 1n
  let finish = halted + 0.7u
  stop when time > $&finish
  resume
  delete all
end

* frequency over ten periods once done is asserted
let done_time = 0
meas tran done_time when v(done)=$&half rise=1
if done_time <= 0
  echo "error: done never rose"
  quit 1
end
let start = done_time + 100n
let periods = 0
meas tran periods trig v(clk_out) val=$&half rise=1 td=$&start targ v(clk_out) val=$&half rise=11 td=$&start
if periods <= 0
  echo "error: no oscillation after trim"
  quit 1
end
let code = 0
let bit = 0
while bit < 6
  let level = v(code$&bit)[length(v(clk_out)) - 1]
  let code = code + 2^bit*(level gt half)
  let bit = bit + 1
end
let mhz = 10/periods/1e6
let error = (mhz/32 - 1)*100
echo "trim code $&code, $&mhz MHz, done at $&done_time s"
echo "error_pct = $&error"
.endc
.end
