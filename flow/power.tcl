foreach name {RESULTS_DIR LIBERTY POWER_DIR SEARCH_VCD} {
  if { ![info exists ::env($name)] } {
    error "power: $name is not set"
  }
}
set results $::env(RESULTS_DIR)
set out $::env(POWER_DIR)

foreach file [list $::env(LIBERTY) $results/6_final.odb $results/6_final.spef $::env(SEARCH_VCD)] {
  if { ![file readable $file] } {
    error "power: cannot read $file"
  }
}

read_liberty $::env(LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# the oscillator at 32 MHz and the bench's 1 MHz reference
set clock_period 31.25
set reference_period 1000.0
create_clock -name clk -period $clock_period [get_ports clk]
create_clock -name clk_ref -period $reference_period [get_ports clk_ref]
set_propagated_clock [all_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# clock gate and sample pins
set latches [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dl*"]
if { [llength $latches] != 1 } {
  error "power: expected the clock gate's latch alone, found [llength $latches] latches"
}
set enable [get_pins -of_objects $latches -filter "direction == output"]
if { [llength $enable] != 1 } {
  error "power: the clock gate's latch has [llength $enable] outputs"
}

proc clock_pin {pattern} {
  set cells [get_cells $pattern]
  if { [llength $cells] == 0 } {
    error "power: no $pattern flop in the netlist"
  }
  return [get_pins -of_objects [lindex $cells 0] -filter "name == CLK"]
}
set gated_clock [clock_pin code_state*]
set free_clock [clock_pin wake_meta*]
set reference_clock [clock_pin interval_timer.on_meta*]

# a pin's transitions per second against what the mode expects, to 1%
proc expect_density {pin expected label} {
  set density [lindex [get_property $pin activity] 0]
  if { abs($density - $expected) > 0.01 * $expected + 1.0 } {
    error "power: $label has $density transitions/s, expected $expected"
  }
}
set clock_density [expr {2.0 / ($clock_period * 1e-9)}]
set reference_density [expr {2.0 / ($reference_period * 1e-9)}]

# idle
# set_case_analysis on the gate's enable crashes report_power in this OpenROAD (signal 11 in
# Power::findActivity), so the closed gate is set as an enable that never switches and stays low
set_power_activity -pins $enable -density 0 -duty 0
set_power_activity -input -density 0
expect_density $gated_clock 0.0 "code_state's clock between windows"
expect_density $free_clock $clock_density "wake_meta's clock between windows"
expect_density $reference_clock $reference_density "the interval counter's clock between windows"
report_power -digits 6
report_power -format json -digits 6 > $out/idle.json

# search
# the VCD names every pin of the netlist, so it replaces the idle settings everywhere
read_vcd -scope power_tb/dut $::env(SEARCH_VCD)
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
if { ![regexp {unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0 } {
  error "power: the search's VCD leaves pins without activity\n$annotation"
}
expect_density $gated_clock $clock_density "code_state's clock in the search"
report_power -digits 6
report_power -format json -digits 6 > $out/search.json
