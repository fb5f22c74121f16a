cold-tick period jitter estimate from .noise on the core at the trim code
.include $ROOT/spice/ct_bank.spice
.include $ROOT/spice/ct_core.spice
.csparam supply={vdd}

* supply, reference and enable
vsupply vdd 0 {vdd}
vreference vref_source 0 0.45
rreference vref_source vref 1k
venable en_source 0 {vdd}
renable en_source en 1k
xdecouple0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* code, set between runs
vgate0 g0_source 0 0
vgate1 g1_source 0 0
vgate2 g2_source 0 0
vgate3 g3_source 0 0
vgate4 g4_source 0 0
vgate5 g5_source 0 0
rgate0 g0_source g0 1k
rgate1 g1_source g1 1k
rgate2 g2_source g2 1k
rgate3 g3_source g3 1k
rgate4 g4_source g4 1k
rgate5 g5_source g5 1k

xbias vdd 0 en tail_ota iptat ct_bias
xota vdd 0 en vref top gate tail_ota ct_ota
xref vdd 0 en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref
xbreak pg sfo sky130_fd_pr__res_generic_po w=1 l=1
xcore vdd 0 ready vref icharge tail_a tail_b g0 g1 g2 g3 g4 g5 g0 g1 g2 g3 g4 g5 clk ct_core

* holds for the small-signal runs, open while the core oscillates
* the latch is held with node a charging, because near the trip point the operating point can settle
* with q and qb both near half supply
rhold_q xcore.q q_hold 1e12 noisy=0
rhold_qb xcore.qb qb_hold 1e12 noisy=0
rhold_node xcore.node_a node_hold 1e12 noisy=0
vhold_q q_hold 0 0
vhold_qb qb_hold 0 {vdd}
vnode node_hold 0 dc 0.45 ac 1

* current into the held node, one volt per ampere
hcurrent current 0 vnode 1

* latch set and both nodes empty, so the operating point has no metastable latch to settle
.ic v(xcore.q)={vdd} v(xcore.qb)=0 v(xcore.node_a)=0 v(xcore.node_b)=0

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
let half = supply/2
let target = 1/32e6
* vectors kept across runs must be made before the first one
let code = 32
let first_code = 32
let first_period = 0
let period = 0
let periods = 0
let stop = 0
let unit = 0
let trip = 0
let low = 0
let high = 0
let middle = 0
let current_trip = 0
let current_middle = 0
let capacitance_trip = 0
let capacitance_middle = 0
let capacitance_low = 0
let slope = 0
let charging = 0
let gain = 0
let comparator_noise = 0
let latch_gain = 0
let latch_noise = 0
let count = 0
let kernel_half = 0
let kernel_period = 0
let charge_total_half = 0
let charge_high_po = 0
let charge_generic_po = 0
let charge_poly_flicker = 0
let charge_shared = 0
let charge_unswitched_half = 0

* trip point, where comparator a's output reaches half supply
alter rhold_q resistance=1
alter rhold_qb resistance=1
alter rhold_node resistance=1
dc vnode 0.40 0.50 0.005
meas dc trip when v(xcore.set)=$&half
if trip <= 0
  echo "error: comparator a never trips"
  quit 1
end
destroy all
let low = trip - 0.005
let high = trip + 0.005
let trip = 0
dc vnode $&low $&high 0.0005
meas dc trip when v(xcore.set)=$&half
if trip <= 0
  echo "error: comparator a never trips"
  quit 1
end
destroy all

* capacitance per code from the node's admittance at half the trip voltage, codes 0 and 63
let middle = trip/2
alter vnode dc=$&middle
ac lin 1 1meg 1meg
let capacitance_low = -imag(i(vnode))/(2*pi*1e6)
destroy all
let bit = 0
while bit < 6
  alter vgate$&bit dc=$&supply
  let bit = bit + 1
end
ac lin 1 1meg 1meg
let unit = (-imag(i(vnode))/(2*pi*1e6) - capacitance_low)/63
destroy all

* trim code: one period measured at code 32, then each code adds 2 unit trip/I to the period
op
let current_middle = i(vnode)
destroy all
alter rhold_q resistance=1e12
alter rhold_qb resistance=1e12
alter rhold_node resistance=1e12
let bit = 0
while bit < 6
  let level = supply*(floor(first_code/2^bit) - 2*floor(first_code/2^(bit+1)))
  alter vgate$&bit dc=$&level
  let bit = bit + 1
end
tran 1n 0.2u
meas tran periods trig v(clk) val=$&half rise=1 targ v(clk) val=$&half rise=3
if periods <= 0
  echo "error: no oscillation"
  quit 1
end
let first_period = periods/2
destroy all
let code = first_code + floor((target - first_period)*current_middle/(2*unit*trip) + 0.5)
if code < 0
  let code = 0
end
if code > 63
  let code = 63
end
let bit = 0
while bit < 6
  let level = supply*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
  alter vgate$&bit dc=$&level
  let bit = bit + 1
end
let stop = 3*(first_period + (code - first_code)*2*unit*trip/current_middle) + 20n
tran 1n $&stop
let periods = 0
meas tran periods trig v(clk) val=$&half rise=1 targ v(clk) val=$&half rise=3
if periods <= 0
  echo "error: no oscillation at the trim code"
  quit 1
end
let period = periods/2
destroy all
alter rhold_q resistance=1
alter rhold_qb resistance=1
alter rhold_node resistance=1

* charging current and node capacitance at the trip point and at half of it
alter vnode dc=$&middle
op
let current_middle = i(vnode)
ac lin 1 1meg 1meg
let capacitance_middle = -imag(i(vnode))/(2*pi*1e6)
destroy all
alter vnode dc=$&trip
op
let current_trip = i(vnode)
ac lin 1 1meg 1meg
let capacitance_trip = -imag(i(vnode))/(2*pi*1e6)
destroy all
let slope = current_trip/capacitance_trip
let charging = capacitance_middle*trip/current_middle
echo "code $&code, period $&period s, trip $&trip V, I $&current_trip A, C $&capacitance_trip F, slope $&slope V/s"

* comparator noise referred to its input over the bandwidth of its gain to the second stage
* the second stage stays linear for about a nanosecond of the ramp, longer than its time constant, while the
* stages after it switch in tens of picoseconds, so the crossing sees nearly all of this bandwidth and the
* figure leans high; the narrower small-signal bandwidth up to the latch input gives the low figure
noise v(xcore.xcomp_a.stage) vnode dec 20 1k 100g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let comparator_noise = onoise_total/gain
destroy all
noise v(xcore.set) vnode dec 20 1k 100g
setplot noise1
let latch_gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let latch_noise = onoise_total/latch_gain
destroy all

* charging current noise, weighted over one node's charging time and over both nodes' in turn
* sin^2 is replaced by its mean of one half past the first null, where the log grid would alias it
alter vnode dc=$&middle
noise v(current) vnode dec 20 1k 100g
setplot noise1
let count = length(frequency)
let frequency_real = real(frequency)
let phase = pi*frequency_real*charging
let below = phase lt pi
let kernel_half = charging^2*(below*(sin(phase)/phase)^2 + (1 - below)/(2*phase^2))*frequency_real*ln(10)/20
let phase = 2*phase
let below = phase lt pi
let kernel_period = 4*charging^2*(below*(sin(phase)/phase)^2 + (1 - below)/(2*phase^2))*frequency_real*ln(10)/20
let charge_total_half = mean(onoise_spectrum^2*kernel_half)*count

destroy all

* the same with every bank unit off; the difference is the switches' noise, which is each node's own,
* while the rest comes from ct_ref and carries over from one node to the other
let bit = 0
while bit < 6
  alter vgate$&bit dc=0
  let bit = bit + 1
end
noise v(current) vnode dec 20 1k 100g
setplot noise1
let charge_shared = mean(onoise_spectrum^2*kernel_period)*count
let charge_unswitched_half = mean(onoise_spectrum^2*kernel_half)*count
destroy all
let charge_switch = 2*(charge_total_half - charge_unswitched_half)

* estimates, not measurements: comparators a and b and the charge of both nodes, taken as independent
let comp_ps = sqrt(2)*comparator_noise/slope*1e12
let comp_latch_input_ps = sqrt(2)*latch_noise/slope*1e12
let current_ps = sqrt(charge_shared + charge_switch)/current_middle*1e12
let rms_ps = sqrt(comp_ps^2 + current_ps^2)
let comp_input_uv = comparator_noise*1e6
let switch_ps = sqrt(abs(charge_switch))/current_middle*1e12
let switch_share_pct = 100*charge_switch/(charge_shared + charge_switch)
let period_ns = period*1e9
echo "trim_code = $&code"
echo "period_ns = $&period_ns"
echo "rms_ps = $&rms_ps"
echo "comp_ps = $&comp_ps"
echo "current_ps = $&current_ps"
echo "comp_latch_input_ps = $&comp_latch_input_ps"
echo "comp_gain = $&gain"
echo "comp_input_uv = $&comp_input_uv"
echo "switch_ps = $&switch_ps"
echo "switch_share_pct = $&switch_share_pct"
rusage time
.endc
.end
