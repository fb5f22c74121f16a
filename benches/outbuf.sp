cold-tick output buffer, edges and delay into the clk_out load
.csparam supply={vdd}

vsupply vdd 0 {vdd}

* the latch's clock driver, an inverter of its own sizes, fed by a pulse source
vpulse drive 0 pulse(0 {vdd} 2n 0.2n 0.2n 9.8n 20n)
xdriver_p in drive vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xdriver_n in drive 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

xdut vdd 0 in out ct_outbuf

* clk_out load of the port table
cload out 0 100f

.control
set num_threads=1
save in out
tran 2p 44n
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply

* second cycle, once the first edges have set the nodes
let rise = 0
let fall = 0
let delay_rise = 0
let delay_fall = 0
meas tran rise trig v(out) val=$&low rise=2 targ v(out) val=$&high rise=2
meas tran fall trig v(out) val=$&high fall=2 targ v(out) val=$&low fall=2
meas tran delay_rise trig v(in) val=$&half rise=2 targ v(out) val=$&half rise=2
meas tran delay_fall trig v(in) val=$&half fall=2 targ v(out) val=$&half fall=2
if rise <= 0 or fall <= 0 or delay_rise <= 0 or delay_fall <= 0
  echo "error: out does not switch twice"
  quit 1
end

let rise_ns = rise*1e9
let fall_ns = fall*1e9
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
echo "edge_ns = $&rise_ns"
echo "edge_ns = $&fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
.endc
.end
