ct_ref output copies with the string held at 0.45 V
.csparam supply={vdd}

* supply and enable
vsupply vdd 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k

* ct_bias's PTAT output at the corner (iptat in signoff/ct_ref.toml)
iptat vdd iptat {iptat}

* the macro closes the mirror's regulation loop through this break resistor
xbreak pg sfo sky130_fd_pr__res_generic_po w=1 l=1

* follower gate from a source set by the search below, through 10 kohm
vgate gate_source 0 1
rgate gate_source gate 10k

xdut vdd 0 en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref

* charging switch into a timing node at 0.3 V
xswitch icharge vdd node 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vnode node 0 0.3

* comparator tails: pfet_01v8_lvt pairs with their gates at 0.45 V
vinput input 0 0.45
vprobe_a tail_a pair_a 0
xpair_a1 0 input pair_a pair_a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair_a2 0 input pair_a pair_a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vprobe_b tail_b pair_b 0
xpair_b1 0 input pair_b pair_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair_b2 0 input pair_b pair_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* ready into an inverter
xready_p ready_b ready vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xready_n ready_b ready 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* bisect the gate voltage until top is within 0.5 mV of 0.45 V
let low = 0
let high = supply
let found = 0
let step = 0
while step < 40
  let middle = (low + high) / 2
  alter vgate dc=$&middle
  op
  let error = v(top) - 0.45
  if abs(error) < 0.5m
    let found = 1
    break
  end
  if error > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
if found = 0
  echo "error: no gate voltage puts top at 0.45 V"
  quit 1
end

let icharge_ua = i(vnode) * 1e6
let tail_a_ua = i(vprobe_a) * 1e6
let tail_b_ua = i(vprobe_b) * 1e6
let largest = icharge_ua
let smallest = icharge_ua
foreach copy tail_a_ua tail_b_ua
  if $copy > largest
    let largest = $copy
  end
  if $copy < smallest
    let smallest = $copy
  end
end
let mean = (icharge_ua + tail_a_ua + tail_b_ua) / 3
let spread_pct = 100 * (largest - smallest) / mean
let gate_v = middle
let top_v = v(top)
let ready_v = v(ready)
let drain_v = v(xdut.drain)
echo "gate_v = $&gate_v"
echo "top_v = $&top_v"
echo "icharge_ua = $&icharge_ua"
echo "tail_a_ua = $&tail_a_ua"
echo "tail_b_ua = $&tail_b_ua"
echo "copies_spread_pct = $&spread_pct"
echo "ready_v = $&ready_v"
echo "drain_v = $&drain_v"
.endc
.end
