ct_ota open-loop gain at the string's operating point

* supply, enable and bias
* The tail gate comes from a copy of ct_bias's pfet diode fed with that diode's own current. itail was read at
* each corner from an ngspice operating point of build/netlist/ct_bias.spice (schematic) with a kit nfet_01v8
* diode, W 4 L 4, on iptat as in ct_ref (2026-12-23).
vsupply vdd 0 {vdd}
venable en_source 0 {vdd}
renable en_source en 1k
xdiode tail tail vdd vdd sky130_fd_pr__pfet_01v8_lvt l=8 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
itail tail 0 {itail}

* reference through the chip's 1 kohm source
vreference vref_source 0 dc 0.45 ac 1
rreference vref_source inp 1k

xdut vdd 0 en inp inn out tail ct_ota

* ct_ref's follower and string as the load
xfollower vdd out top 0 sky130_fd_pr__nfet_01v8 l=1 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xstring_high mid top 0 sky130_fd_pr__res_high_po w=2 l=71.5
xstring_low 0 mid sky130_fd_pr__res_generic_po w=1 l=40

* The string closes the loop at DC only, through a pole far below 1 Hz, so that the operating point is the
* macro's while the AC sweep sees the open loop.
rfeedback top inn 1g
cfeedback inn 0 1

.control
set num_threads=1
op
let out_v = v(out)
let top_v = v(top)
echo "ota_out_v = $&out_v"
echo "ota_top_v = $&top_v"

ac dec 20 1 1g
let gain = v(out)/(v(inp)-v(inn))
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
let dc_db = gain_db[0]
echo "ota_gain_db = $&dc_db"

let ota_unity_hz = 0
meas ac ota_unity_hz when gain_db=0 fall=1
if ota_unity_hz <= 0
  echo "error: the gain never falls through 0 dB"
  quit 1
end
meas ac ota_unity_phase_deg find phase at=ota_unity_hz
let unity_mhz = ota_unity_hz/1e6
echo "ota_unity_mhz = $&unity_mhz"
.endc
.end
