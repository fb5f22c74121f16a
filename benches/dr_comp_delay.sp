comparator and latch delay on a code-0 ramp
* tail and charging current from a kit pfet mirror fed by the bench current
iref ref 0 40u
xmref ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmtail tail ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmcharge icharge ref vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
vsupply vdd 0 {vdd}
* vref through 1 kohm, 2 pf decoupling
vvref vsrc 0 0.45
rvref vsrc vref 1k
xdecouple0 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xdecouple1 vref 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* enable edge through a source resistance
ven enable 0 pwl(0 0 2n 0 2.2n {vdd})
ren enable en 100
* node a ramps, node b has no comparator and takes the current after the trip
xtiming_a 0 node_a icharge steer_a reset_a ct_timing
xtiming_b 0 node_b icharge steer_b reset_b ct_timing
xcomp vdd 0 node_a vref tail set ct_comp
rreset reset 0 100
xlatch vdd 0 en set reset steer_a steer_b reset_a reset_b clk q qb ct_latch
cwire node_a 0 15f
.tran 10p 20n
.save v(node_a) v(vref) v(reset_b) v(set) v(vdd)
.control
set num_threads=1
run
meas tran tcross when v(node_a)=v(vref) rise=1
meas tran vmid find v(vdd) at=1n
let half=vmid/2
meas tran trelease when v(reset_b)=half fall=1
let delay_ns=(trelease-tcross)*1e9
print delay_ns
.endc
.end
