cold-tick start-up from an enable step, a supply ramp with en high, a late vref, and no vref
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

* One circuit runs the cases in turn, each written for benches/clock_measure.py with its event time and
* threshold. Copies of the circuit in one run took about three times as long, because every copy's edges
* set the step of all of them.
let event = 200n
let half = supply/2
let index = 0
foreach case enable ramp late_vref no_vref
  if index = 1
    alter @vsupply[pulse] = [ 0 $&supply 200n 100n 1n 10u 20u ]
    alter @venable[pulse] = [ 0 $&supply 200n 100n 1n 10u 20u ]
    let event = 200n
  end
  if index = 2
    alter @vsupply[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
    alter @venable[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
    alter @vreference[pulse] = [ 0 0.45 500n 100n 1n 10u 20u ]
    let event = 500n
  end
  if index = 3
    alter @venable[pulse] = [ 0 $&supply 200n 0.2n 1n 10u 20u ]
    alter @vreference[pulse] = [ 0 0 0 1n 1n 10u 20u ]
    let event = 200n
  end
  tran 1n 3u
  let event_s = v(clk_out)*0 + event
  let level = v(clk_out)*0 + half
  wrdata startup_{$case}.txt v(clk_out) event_s level
  destroy all
  let index = index + 1
end
.endc
.end
