cold-tick hold, trimmed at 27 C and 1.8 V, code held over supply and temperature
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.include $ROOT/spice/ct_bankdrv.spice
.include $ROOT/spice/cold_tick.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* supply, reference and enable; supply and temperature are set by the runs below
vsupply vdd 0 1.8
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 1.8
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
.ic v(xdut.xcore.xlatch.q)=1.8 v(xdut.xcore.xlatch.qb)=0 v(xdut.xcore.node_a)=0 v(xdut.xcore.node_b)=0

.control
set num_threads=1
save clk_out
let target = 32
* vectors kept across runs must be made before the first one
let code = 0
let best = 0
let best_error = 1e9
let trimmed = 0

* trim at 27 C and 1.8 V by period measurement
option temp=27
let supply = 1.8
alter vsupply dc=$&supply
alter venable dc=$&supply
let half = supply/2
let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  let bit = 0
  while bit < 6
    let level = supply*(floor(trial/2^bit) - 2*floor(trial/2^(bit+1)))
    alter vcode$&bit dc=$&level
    let bit = bit + 1
  end
  let stop = 0.25u + trial*8n
  tran 1n $&stop
  let periods = 0
  meas tran periods trig v(clk_out) val=$&half rise=2 targ v(clk_out) val=$&half rise=8
  if periods <= 0
    echo "error: no oscillation"
    quit 1
  end
  let mhz = 6/periods/1e6
  if mhz >= target
    let code = trial
  end
  destroy all
  let weight = weight/2
end

* nearest of the searched code and its neighbours
let best = code
let trial = code - 1
while trial <= code + 1
  if trial >= 0 & trial <= 63
    let bit = 0
    while bit < 6
      let level = supply*(floor(trial/2^bit) - 2*floor(trial/2^(bit+1)))
      alter vcode$&bit dc=$&level
      let bit = bit + 1
    end
    let stop = 0.25u + trial*8n
    tran 1n $&stop
    let periods = 0
    meas tran periods trig v(clk_out) val=$&half rise=2 targ v(clk_out) val=$&half rise=8
    if periods <= 0
      echo "error: no oscillation"
      quit 1
    end
    let mhz = 6/periods/1e6
    if abs(mhz - target) < best_error
      let best = trial
      let best_error = abs(mhz - target)
      let trimmed = mhz
    end
    destroy all
  end
  let trial = trial + 1
end
echo "trim code $&best, $&trimmed MHz at 27 C and 1.8 V"

* code held over supply and temperature
let temperatures = vector(3)
compose temperatures values -40 27 125
let supplies = vector(3)
compose supplies values 1.62 1.8 1.98
let point = 0
while point < 9
  let temperature = temperatures[floor(point/3)]
  let supply = supplies[point - 3*floor(point/3)]
  option temp=$&temperature
  alter vsupply dc=$&supply
  alter venable dc=$&supply
  let half = supply/2
  let bit = 0
  while bit < 6
    let level = supply*(floor(best/2^bit) - 2*floor(best/2^(bit+1)))
    alter vcode$&bit dc=$&level
    let bit = bit + 1
  end
  let stop = 0.25u + best*8n
  tran 1n $&stop
  let periods = 0
  meas tran periods trig v(clk_out) val=$&half rise=2 targ v(clk_out) val=$&half rise=8
  if periods <= 0
    echo "error: no oscillation"
    quit 1
  end
  let mhz = 6/periods/1e6
  let error = (mhz/target - 1)*100
  let drift = (mhz/trimmed - 1)*100
  echo "at $&temperature C and $&supply V, $&mhz MHz"
  echo "error_pct = $&error"
  echo "drift_pct = $&drift"
  destroy all
  let point = point + 1
end
.endc
.end
