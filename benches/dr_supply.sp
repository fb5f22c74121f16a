charging current over supply, icharge into 0.3 v through an nfet switch
vdd vdd 0 {vdd}
ven en vdd 0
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
let ic = vector(5)
let k = 0
foreach v 1.62 1.71 1.8 1.89 1.98
  alter vdd dc=$v
  op
  let ic[k] = i(vld)*1e6
  let icharge_ua = i(vld)*1e6
  echo "vdd_v = $v"
  echo "icharge_ua = $&icharge_ua"
  let k = k + 1
end
let icharge_supply_pct = 100*(ic[4]-ic[0])/ic[2]
let icharge_supply_span_pct = 100*(vecmax(ic)-vecmin(ic))/ic[2]
echo "icharge_supply_pct = $&icharge_supply_pct"
echo "icharge_supply_span_pct = $&icharge_supply_span_pct"
.endc
.end
