cold-tick range, codes 0 and 63 and the six major-carry steps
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
let half = supply/2
let codes = vector(12)
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63
let mhz = vector(12)
let index = 0
while index < 12
  let code = codes[index]
  let bit = 0
  while bit < 6
    let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vcode$&bit dc=$&level
    let bit = bit + 1
  end
  * two periods from the first rising edge, since every run starts from a settled reference with both
  * nodes empty; longer runs at the slow codes
  let stop = 0.08u + code*2.5n
  tran 1n $&stop
  let periods = 0
  meas tran periods trig v(clk_out) val=$&half rise=1 targ v(clk_out) val=$&half rise=3
  if periods <= 0
    echo "error: no oscillation"
    quit 1
  end
  let mhz[index] = 2/periods/1e6
  destroy all
  let index = index + 1
end

let f_code0 = mhz[0]
let f_code63 = mhz[11]
echo "f_code0_mhz = $&f_code0"
echo "f_code63_mhz = $&f_code63"
* pairs (2^k - 1, 2^k) sit at these places in codes
let below = vector(6)
compose below values 0 1 3 5 7 9
let step = 0
while step < 6
  let low = mhz[below[step]]
  let high = mhz[below[step] + 1]
  let fall = (low - high)/low*100
  echo "carry_step_pct = $&fall"
  let step = step + 1
end
.endc
.end
