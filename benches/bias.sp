ct_bias start-up from an enable step and a supply ramp, and the settled PTAT current
.csparam supply={vdd}

* supply and enable, rewritten into one ramp for the second case
vsupply vdd 0 pulse({vdd} {vdd} 0 1n 1n 10u 20u)
venable en_source 0 pulse(0 {vdd} 200n 1n 1n 10u 20u)
renable en_source en 1k

xdut vdd 0 en tail_ota iptat ct_bias

* ct_ref's input diode on iptat, through a current probe
vprobe iptat diode 0
xdiode diode diode 0 0 sky130_fd_pr__nfet_01v8 l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ct_ota's two tail copies on tail_ota
xtail_pair 0 tail_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xtail_output 0 tail_ota vdd vdd sky130_fd_pr__pfet_01v8_lvt l=4 w=12 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

.control
set num_threads=1
let event = 200n
let worst = 0
let settled_ua = 0

* start is the first time that iptat reaches half of its value at 4 us, and settling is the last time that it
* leaves the band of 5% about that value
let case = 0
while case < 2
  if case = 0
    echo "case: enable step at 200 ns, supply up"
  else
    echo "case: supply ramp from 200 ns over 100 ns, en tied to the supply"
    alter @vsupply[pulse] = [ 0 $&supply 200n 100n 1n 10u 20u ]
    alter @venable[pulse] = [ 0 $&supply 200n 100n 1n 10u 20u ]
  end
  tran 1n 4u
  let current = i(vprobe)
  let final = current[length(current) - 1]
  meas tran earlier find i(vprobe) at=3.5u
  if final < 1e-6
    echo "error: no start, iptat is $&final A at 4 us"
    quit 1
  end
  if abs(earlier - final) > 0.01*final
    echo "error: iptat still moving at 4 us, $&earlier A at 3.5 us and $&final A at 4 us"
    quit 1
  end

  let rise = current - 0.5*final
  let half = 0
  meas tran half when rise=0 rise=1
  if half <= event
    echo "error: iptat was above half its settled value before the event, so no start was seen"
    quit 1
  end
  let band = abs(current - final) - 0.05*final
  let settle = 0
  meas tran settle when band=0 cross=last
  meas tran peak max i(vprobe) from=200n to=4u

  let start = (half - event)*1e6
  let settling = (settle - event)*1e6
  let overshoot = (peak/final - 1)*100
  if case = 0
    echo "start_enable_us = $&start"
    echo "settle_enable_us = $&settling"
    echo "peak_enable_pct = $&overshoot"
    let settled_ua = final*1e6
  else
    echo "start_supply_us = $&start"
    echo "settle_supply_us = $&settling"
    echo "peak_supply_pct = $&overshoot"
  end
  if start > worst
    let worst = start
  end
  destroy all
  let case = case + 1
end
echo "start_us = $&worst"
echo "iptat_ua = $&settled_ua"

* operating points over temperature, supply up and en high
alter @vsupply[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
alter @venable[pulse] = [ $&supply $&supply 0 1n 1n 10u 20u ]
foreach celsius -40 27 125
  option temp=$celsius
  op
  let point = i(vprobe)*1e6
  if point < 1
    echo "error: no start in the operating point at $celsius C"
    quit 1
  end
  if $celsius < 0
    echo "iptat_cold_ua = $&point"
  end
  if $celsius = 27
    echo "iptat_room_ua = $&point"
  end
  if $celsius > 100
    echo "iptat_hot_ua = $&point"
  end
  destroy all
end
.endc
.end
