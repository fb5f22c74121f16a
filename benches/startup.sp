cold-tick start-up from an enable step, a supply ramp with en high, and a late vref
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.include $ROOT/spice/ct_bankdrv.spice
.include $ROOT/spice/cold_tick.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam supply={vdd}

* supply, enable and reference; each case below rewrites their waveforms, starting with the enable step
vsupply vdd 0 pulse({vdd} {vdd} 0 1n 1n 10u 20u)
venable en_source 0 pulse(0 {vdd} 200n 0.2n 1n 10u 20u)
renable en_source en 1k
vreference vref_source 0 pulse(0.45 0.45 0 1n 1n 10u 20u)
rreference vref_source vref 1k

* code 22, the trim code at tt on the extracted core, with its high bits from the supply
vcode_low code_low 0 0
rcode_high vdd code_high 1k
xdut vdd 0 vref en code_low code_high code_high code_low code_high code_low clk_out cold_tick
cload clk_out 0 100f

.control
set num_threads=1
save clk_out
let high = 0.9*supply
let event = 200n
let edge = 0
let steady = 0
let time = 0

* One circuit runs the three cases in turn. Three copies in one run took about three times as long,
* because every copy's edges set the step of all of them.
* start is the second full-swing rising edge after the event, and the twentieth must follow
let case = 0
while case < 3
  if case = 1
    echo "case: supply ramp from 200 ns over 100 ns, en tied high"
    alter @vsupply[pulse] = [ 0 $&supply 200n 100n 1n 10u 20u ]
    alter @venable[pulse] = [ 0 $&supply 200n 100n 1n 10u 20u ]
    let event = 200n
  end
  if case = 2
    echo "case: vref arriving at 500 ns, after vdd and en"
    alter @vsupply[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
    alter @venable[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
    alter @vreference[pulse] = [ 0 0.45 500n 100n 1n 10u 20u ]
    let event = 500n
  end
  if case = 0
    echo "case: enable step at 200 ns"
  end
  tran 1n 3u
  let edge = 0
  let steady = 0
  meas tran edge when v(clk_out)=$&high rise=2 td=$&event
  meas tran steady when v(clk_out)=$&high rise=20 td=$&event
  if steady <= 0
    echo "error: no steady oscillation"
    quit 1
  end
  let time = (edge - event)*1e6
  echo "time_us = $&time"
  destroy all
  let case = case + 1
end
.endc
.end
