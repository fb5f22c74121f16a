cold-tick start-up from an enable step, a supply ramp with en high, and a late vref
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.include $ROOT/spice/ct_bankdrv.spice
.include $ROOT/spice/cold_tick.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam supply={vdd}
.csparam enable_time=200n
.csparam ramp_time=200n
.csparam vref_time=500n

* code 24, the trim code at tt, held on every copy
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0

* enable step at 200 ns
vsupply_enable vdd_enable 0 {vdd}
vreference_enable vref_source_enable 0 0.45
rreference_enable vref_source_enable vref_enable 1k
venable_step en_source_step 0 pwl(0 0 200n 0 200.2n {vdd})
renable_step en_source_step en_step 1k
xenable vdd_enable 0 vref_enable en_step code_low code_low code_low code_high code_high code_low clk_enable cold_tick
cload_enable clk_enable 0 100f

* supply ramp from 200 ns over 100 ns, en tied high
vsupply_ramp vdd_ramp 0 pwl(0 0 200n 0 300n {vdd})
vreference_ramp vref_source_ramp 0 0.45
rreference_ramp vref_source_ramp vref_ramp 1k
renable_ramp vdd_ramp en_ramp 1k
rcode_ramp_high vdd_ramp code_ramp_high 1k
xramp vdd_ramp 0 vref_ramp en_ramp code_low code_low code_low code_ramp_high code_ramp_high code_low clk_ramp cold_tick
cload_ramp clk_ramp 0 100f

* vref arriving at 500 ns, after vdd and en
vsupply_late vdd_late 0 {vdd}
vreference_late vref_source_late 0 pwl(0 0 500n 0 600n 0.45)
rreference_late vref_source_late vref_late 1k
venable_late en_source_late 0 {vdd}
renable_late en_source_late en_late 1k
xlate vdd_late 0 vref_late en_late code_low code_low code_low code_high code_high code_low clk_late cold_tick
cload_late clk_late 0 100f

.control
set num_threads=1
save clk_enable clk_ramp clk_late
tran 1n 3u
let high = 0.9*supply

* start is the second full-swing rising edge after the event, and the twentieth must follow
foreach case enable ramp late
  let edge_$case = 0
  let steady_$case = 0
end
meas tran edge_enable when v(clk_enable)=$&high rise=2 td=$&enable_time
meas tran steady_enable when v(clk_enable)=$&high rise=20 td=$&enable_time
meas tran edge_ramp when v(clk_ramp)=$&high rise=2 td=$&ramp_time
meas tran steady_ramp when v(clk_ramp)=$&high rise=20 td=$&ramp_time
meas tran edge_late when v(clk_late)=$&high rise=2 td=$&vref_time
meas tran steady_late when v(clk_late)=$&high rise=20 td=$&vref_time
foreach case enable ramp late
  if steady_$case <= 0
    echo "error: no steady oscillation in case $case"
    quit 1
  end
end
let time_enable = (edge_enable - enable_time)*1e6
let time_ramp = (edge_ramp - ramp_time)*1e6
let time_late = (edge_late - vref_time)*1e6
echo "time_us = $&time_enable"
echo "time_us = $&time_ramp"
echo "time_us = $&time_late"
.endc
.end
