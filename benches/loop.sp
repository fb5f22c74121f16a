stability of the current reference, ota loop and mirror regulation loop
* loop a: tian injection between the ota output and the follower gate
* loop b: tian injection at the common pfet gate of ct_ref, between its ports sfo and pg, where the
* macro closes the loop through its break resistor
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvref vrefs 0 0.45
rvref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias vdd 0 en tail iptat ct_bias
xota vdd 0 en vref top oo tail ct_ota
xref vdd 0 en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref
via gate oo dc 0 ac 0
iia 0 gate dc 0 ac 0
vib pg sfo dc 0 ac 0
iib 0 pg dc 0 ac 0
* charging load: nfet switch into 0.3 v
xsw icharge vdd ld 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4
vld ld 0 0.3
* comparator tail stand-ins: pfet_01v8_lvt pairs with gates at 0.45 v
xta1 0 vrefs tail_a tail_a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
xta2 0 vrefs tail_a tail_a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
xtb1 0 vrefs tail_b tail_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
xtb2 0 vrefs tail_b tail_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
.control
set num_threads=1
op
let icharge_ua = i(vld)*1e6
echo "loop_icharge_ua = $&icharge_ua"
* loop a
alter via acmag=1
ac dec 20 1 10g
let va1 = v(oo)
let vb1 = v(gate)
alter via acmag=0
alter iia acmag=1
ac dec 20 1 10g
let ti = i(via)/(1-i(via))
let tv = -ac1.va1/ac1.vb1
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm = -999
* a loop with positive feedback (return ratio not near 0 deg at low frequency) prints -999
let ph0 = tph[0]
if abs(ph0) < 45
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  * a phase that has risen above 0 at the crossing is a lag past 180 degrees (a right-half-plane pole)
  if phu > 0
    let phu = phu - 360
  end
  let pm = 180+phu
end
echo "ota_loop_dc_phase_deg = $&ph0"
let dc = tdb[0]
let fum = fu/1e6
echo "ota_loop_dc_gain_db = $&dc"
echo "ota_loop_unity_mhz = $&fum"
echo "phase_margin_deg = $&pm"
* loop b
alter iia acmag=0
alter vib acmag=1
ac dec 20 1 10g
let va3 = v(sfo)
let vb3 = v(pg)
alter vib acmag=0
alter iib acmag=1
ac dec 20 1 10g
let ti = i(vib)/(1-i(vib))
let tv = -ac3.va3/ac3.vb3
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let pm = -999
let ph0 = tph[0]
echo "mirror_loop_dc_phase_deg = $&ph0"
if abs(ph0) < 45
  meas ac fub when tdb=0 fall=1
  meas ac phub find tph at=fub
  if phub > 0
    let phub = phub - 360
  end
  let pm = 180+phub
  let dcb = tdb[0]
  let fubm = fub/1e6
  echo "mirror_loop_dc_gain_db = $&dcb"
  echo "mirror_loop_unity_mhz = $&fubm"
end
echo "phase_margin_deg = $&pm"
.endc
.end
