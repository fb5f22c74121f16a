cold-tick hold, trimmed at 27 C and 1.8 V, code held at the run's own temperature and supply
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.include $ROOT/spice/ct_bankdrv.spice
.include $ROOT/spice/cold_tick.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam supply={vdd}

* supply, reference and enable; the trim below runs at 1.8 V first
vsupply vdd 0 {vdd}
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en 1k

* code, set between runs
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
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
save clk_out
let target = 32
* read before the first option temp, which overwrites it
let point_temperature = $temp
let point_supply = supply
* vectors kept across runs must be made before the first one
let measured = vector(64)*0
let code = 0
let trial = 0
let level = 0
let stop = 0
let periods = 0
let mhz = 0

* trim at 27 C and 1.8 V by period measurement, two periods from the first rising edge, since every run
* starts from a settled reference with both nodes empty
option temp=27
let supply = 1.8
alter vsupply dc=$&supply
alter venable dc=$&supply
let half = supply/2
let weight = 32
while weight >= 1
  let trial = code + weight
  let bit = 0
  while bit < 6
    let level = supply*(floor(trial/2^bit) - 2*floor(trial/2^(bit+1)))
    alter vcode$&bit dc=$&level
    let bit = bit + 1
  end
  let stop = 0.08u + trial*2.5n
  tran 0.25n $&stop
  let periods = 0
  meas tran periods trig v(clk_out) val=$&half rise=1 targ v(clk_out) val=$&half rise=3
  if periods <= 0
    echo "error: no oscillation"
    quit 1
  end
  let measured[trial] = 2/periods/1e6
  if measured[trial] >= target
    let code = trial
  end
  destroy all
  let weight = weight/2
end

* the search has measured the next code up, and the searched code unless it is 0
if code = 0
  let bit = 0
  while bit < 6
    alter vcode$&bit dc=0
    let bit = bit + 1
  end
  let stop = 0.08u
  tran 0.25n $&stop
  let periods = 0
  meas tran periods trig v(clk_out) val=$&half rise=1 targ v(clk_out) val=$&half rise=3
  if periods <= 0
    echo "error: no oscillation"
    quit 1
  end
  let measured[0] = 2/periods/1e6
  destroy all
end
let trimmed_code = code
if code < 63
  if abs(measured[code + 1] - target) < abs(measured[code] - target)
    let trimmed_code = code + 1
  end
end
let trimmed = measured[trimmed_code]
echo "trim code $&trimmed_code, $&trimmed MHz at 27 C and 1.8 V"

* code held at the run's own temperature and supply
option temp=$&point_temperature
let supply = point_supply
alter vsupply dc=$&supply
alter venable dc=$&supply
let half = supply/2
let bit = 0
while bit < 6
  let level = supply*(floor(trimmed_code/2^bit) - 2*floor(trimmed_code/2^(bit+1)))
  alter vcode$&bit dc=$&level
  let bit = bit + 1
end
let stop = 0.08u + trimmed_code*2.5n
tran 0.25n $&stop
let periods = 0
meas tran periods trig v(clk_out) val=$&half rise=1 targ v(clk_out) val=$&half rise=3
if periods <= 0
  echo "error: no oscillation"
  quit 1
end
let mhz = 2/periods/1e6
let error = (mhz/target - 1)*100
let drift = (mhz/trimmed - 1)*100
echo "at $&point_temperature C and $&supply V, $&mhz MHz"
echo "error_pct = $&error"
echo "drift_pct = $&drift"

* duty cycle of the same periods, high time over the mean period
let rising = 0
let falling = 0
meas tran rising when v(clk_out)=$&half rise=1
meas tran falling when v(clk_out)=$&half fall=1 td=$&rising
let duty = (falling - rising)/(periods/2)*100
echo "duty_pct = $&duty"
.endc
.end
