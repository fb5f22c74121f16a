cold-tick periods across a change of the bank code, next to the trim code and across the major carry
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

* code, each bit a pulse with 1 ns edges that the control section rewrites for every change
vcode0 code0_source 0 pulse(0 0 0 1n 1n 10u 20u)
vcode1 code1_source 0 pulse(0 0 0 1n 1n 10u 20u)
vcode2 code2_source 0 pulse(0 0 0 1n 1n 10u 20u)
vcode3 code3_source 0 pulse(0 0 0 1n 1n 10u 20u)
vcode4 code4_source 0 pulse(0 0 0 1n 1n 10u 20u)
vcode5 code5_source 0 pulse(0 0 0 1n 1n 10u 20u)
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
save clk_out code0_source code1_source code2_source code3_source code4_source code5_source
let half = supply/2

* The deck knows the corner only by its supply, so the trim code is keyed on that alone: 12 below 1.71 V
* (slow), 40 above 1.89 V (fast) and 22 between them (tt). The first pair is the code below the trim code
* and the trim code, the second the major carry.
let trim = 22
if supply < 1.71
  let trim = 12
end
if supply > 1.89
  let trim = 40
end
let lows = vector(2)
let lows[0] = trim - 1
let lows[1] = 31

* Changes alternate up and down, each placed at its fraction of the period after a rising edge of clk_out
* predicted from the last settled period, so that each direction lands at four phases. The phases keep clear
* of the edge itself, where an error of the prediction would put the change in the period before.
compose phases values 0.125 0.625 0.375 0.875 0.625 0.125 0.875 0.375
let changes = length(phases)

let pair = 0
foreach name trim carry
  let low = lows[pair]
  let from = low
  let to = low + 1
  let bit = 0
  foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
    let held = supply*(floor(from/2^bit) - 2*floor(from/2^(bit+1)))
    alter @{$source}[pulse] = [ $&held $&held 0 1n 1n 10u 20u ]
    let bit = bit + 1
  end

  * Each pair starts from the operating point at the low code, settled by 150 ns. The step is held to 0.3 ns
  * because the default 1 ns step gave 0.76% of period noise peak to peak at a held code, against 0.03% here.
  delete all
  stop when time > 150n
  tran 1n 4u 0 0.3n

  let change = 0
  while change < changes
    * edge times go to a file of their own, to keep them out of the figures
    meas tran last_edge when v(clk_out)=$&half rise=last > edges.log
    let before = last_edge - 1n
    meas tran edge when v(clk_out)=$&half rise=last to=$&before > edges.log
    let period = last_edge - edge
    let next_edge = last_edge + period
    let phase = phases[change]
    let start = next_edge + phase*period - 0.5n
    let bit = 0
    foreach source vcode0 vcode1 vcode2 vcode3 vcode4 vcode5
      let held = supply*(floor(from/2^bit) - 2*floor(from/2^(bit+1)))
      let next = supply*(floor(to/2^bit) - 2*floor(to/2^(bit+1)))
      alter @{$source}[pulse] = [ $&held $&next $&start 1n 1n 10u 20u ]
      let bit = bit + 1
    end

    * Run on one rising edge at a time, to just past the fourth edge after the last one seen (the fifth after
    * the last change), which leaves two settled periods before the next change. A stop at a fixed time left
    * only one where the change had stretched its period by 20%.
    let wanted = 4
    if change = changes - 1
      let wanted = 5
    end
    let seen = last_edge
    let count = 0
    let tries = 0
    let finish = seen + 1.05*period
    while count < wanted
      delete all
      stop when time > $&finish
      resume
      meas tran last_edge when v(clk_out)=$&half rise=last > edges.log
      if last_edge > seen
        let count = count + 1
        let seen = last_edge
        let finish = seen + 1.05*period
      else
        let finish = finish + 0.2*period
      end
      let tries = tries + 1
      if tries > 40
        echo "error: clk_out stopped after the change at $&start s"
        quit 1
      end
    end

    let swap = from
    let from = to
    let to = swap
    let change = change + 1
  end

  let code = (v(code0_source) + 2*v(code1_source) + 4*v(code2_source) + 8*v(code3_source) + 16*v(code4_source) + 32*v(code5_source))/supply
  let level = v(clk_out)*0 + half
  wrdata codestep_{$name}.txt v(clk_out) code level

  * reset ends the paused transient, whose time would put the next pair's first stop in the past
  destroy all
  reset
  let pair = pair + 1
end
.endc
.end
