headroom of every saturated device of ct_bias, ct_ota and ct_ref
vdd vdd 0 {vdd}
ven en 0 {vdd}
vvref vrefs 0 0.45
rvref vrefs vref 1k
xcref vref 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xbias vdd 0 en tail iptat ct_bias
xota vdd 0 en vref top gate tail ct_ota
xref vdd 0 en gate top iptat icharge tail_a tail_b pg sfo ready ct_ref
xbreak pg sfo sky130_fd_pr__res_generic_po w=1 l=1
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
let hmin = 10
let h = abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_bias_m1_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_bias_m2_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_bias_m3_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_bias_m4_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_bias_m5_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_ota_m1_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_ota_m2_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_ota_m3_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ota_m4_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ota_m5_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ota_m6_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ota_m9_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.xm10.msky130_fd_pr__nfet_01v8_lvt[vdsat])
echo "headroom_ota_m10_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm7.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_ota_m7_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ref_m1_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ref_m2_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ref_m3_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xm4.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ref_m4_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm6.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xm6.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ref_m6_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm7.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xm7.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_ref_m7_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xref.xm8.msky130_fd_pr__nfet_01v8[vdsat])
echo "headroom_ref_m8_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm10.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xm10.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_ref_m10_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm11.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xm11.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_ref_m11_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xref.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "headroom_ref_m12_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm13.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xm13.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_ref_m13_v = $&h"
if h < hmin
  let hmin = h
end
let h = abs(@m.xref.xm14.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xref.xm14.msky130_fd_pr__pfet_01v8[vdsat])
echo "headroom_ref_m14_v = $&h"
if h < hmin
  let hmin = h
end
let icharge_ua = i(vld)*1e6
echo "headroom_icharge_ua = $&icharge_ua"
echo "headroom_min_v = $&hmin"
.endc
.end
