noise of ct_ref's resistor string in the charging current, on the schematic
vdd vdd 0 {vdd}
ven en vdd 0
vvref vrefs 0 dc 0.45 ac 1
rvref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias vdd 0 en tail iptat ct_bias
xota vdd 0 en vref top gate tail ct_ota
xref vdd 0 en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref
xbreak pg sfo sky130_fd_pr__res_generic_po w=1 l=1

* charging load at mid ramp, and the current into it as a voltage, one volt per ampere
xsw icharge vdd ld 0 sky130_fd_pr__nfet_01v8 l=0.15 w=4
vld ld 0 0.225
hcurrent current 0 vld 1

* comparator tail stand-ins: pfet_01v8_lvt pairs with gates at 0.45 v
xta1 0 vrefs tail_a tail_a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
xta2 0 vrefs tail_a tail_a sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
xtb1 0 vrefs tail_b tail_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2
xtb2 0 vrefs tail_b tail_b sky130_fd_pr__pfet_01v8_lvt l=0.5 w=8 nf=2

.control
set num_threads=1
* KLU gives wrong .noise results
option sparse
op
let icharge_ua = i(vld)*1e6
echo "icharge_ua = $&icharge_ua"

* power of each source over 10 kHz to 100 MHz, on a grid of ten points a decade
noise v(current) vvref dec 10 10k 100meg 1
setplot noise1
let count = length(frequency)
let weight = real(frequency)*ln(10)/10
let total = mean(onoise_spectrum^2*weight)*count
if total <= 0
  echo "error: no charging current noise"
  quit 1
end
let high_po = mean((onoise_r.xref.xr1.rbody^2 + onoise_r.xref.xr1.rhead^2)*weight)*count
let generic_po = mean(onoise_r.xref.xr2.rsky130_fd_pr__res_generic_po^2*weight)*count
let flicker = onoise_r.xref.xr1.rbody_1overf^2 + onoise_r.xref.xr1.rhead_1overf^2
let flicker = flicker + onoise_r.xref.xr2.rsky130_fd_pr__res_generic_po_1overf^2
let poly_flicker = mean(flicker*weight)*count
let noise_na = sqrt(total)*1e9
let high_po_share_pct = 100*high_po/total
let generic_po_share_pct = 100*generic_po/total
let poly_flicker_share_pct = 100*poly_flicker/total
echo "noise_na = $&noise_na"
echo "high_po_share_pct = $&high_po_share_pct"
echo "generic_po_share_pct = $&generic_po_share_pct"
echo "poly_flicker_share_pct = $&poly_flicker_share_pct"
.endc
.end
