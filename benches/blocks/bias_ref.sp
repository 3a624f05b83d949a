bias_ref block bench
.param en0=0 vips=0.75 vgap=0.9
VSUP vdd 0 {vdd}
* EN rides on the supply, so it stays at VDD when the supply is stepped
VEN enr vdd pulse({en0-vdd} 0 1u 2n 2n 20u 40u)
REN enr en 1k
XDUT vdd 0 en ips idac bias_ref

* IPS at the replica level, IDAC one PMOS VGS below the supply
VIPS ipsv 0 {vips}
RIPS ips ipsv 1k
CIPS ips 0 50f
VIDAC idacv vdd {-vgap}
RIDAC idac idacv 1k

* NEXT-STAGE LOADS
* a copy that starts into the replica resistor and LVT diode, and into a PMOS diode
VSUPL vddl 0 {vdd}
XLOAD vddl 0 en ipsl idacl bias_ref
VIPSL ipsl ipsr 0
XRB1 ipsr rb1 0 sky130_fd_pr__res_high_po_0p35 l=500
XRB2 rb1 rb2 0 sky130_fd_pr__res_high_po_0p35 l=500
XRB3 rb2 vbn 0 sky130_fd_pr__res_high_po_0p35 l=500
XMBN vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
VIDACL idacp idacl 0
XMDP idacp idacp vddl vddl sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one segment of Rs, for R(T)
IRT 0 rt 1u
XRT rt 0 0 sky130_fd_pr__res_high_po_0p35 l=138

* gear integration: trapezoidal rings in currents taken through sources on capacitive nodes
.option method=gear

.control
set num_threads=1
save i(vips) i(vidac) i(vsup) i(vipsl) i(vidacl) v(xdut.kickb) v(rt) v(vdd)

* START FROM EN
tran 2n 5u
meas tran ib_end avg i(vips) from=4.6u to=5u
meas tran idac_end avg i(vidac) from=4.6u to=5u
let eb = abs(i(vips)/ib_end - 1)
let ed = abs(i(vidac)/idac_end - 1)
meas tran tb when eb=0.01 cross=last
meas tran td when ed=0.01 cross=last
let t_start_us = ((tb + td + abs(tb - td))/2 - 1u)*1e6
echo "t_start_us = $&t_start_us"
meas tran ibl_end avg i(vipsl) from=4.6u to=5u
meas tran idl_end avg i(vidacl) from=4.6u to=5u
let ebl = abs(i(vipsl)/ibl_end - 1)
let edl = abs(i(vidacl)/idl_end - 1)
meas tran tbl when ebl=0.01 cross=last
meas tran tdl when edl=0.01 cross=last
let t_start_load_us = ((tbl + tdl + abs(tbl - tdl))/2 - 1u)*1e6
echo "t_start_load_us = $&t_start_load_us"
meas tran kickb_end_v avg v(xdut.kickb) from=4.6u to=5u
echo "kickb_end_v = $&kickb_end_v"
meas tran qoff integ i(vsup) from=0.5u to=0.95u
let idd_off_na = -qoff/0.45u*1e9
echo "idd_off_na = $&idd_off_na"

* OPERATING POINT
* EN is high from the start and every point is read 2.6 us later, after the kick has ended
let vsv = v(vdd)[0]
set supply = "$&vsv"
alterparam en0=$supply
reset
tran 5n 3u
meas tran ib avg i(vips) from=2.6u to=3u
meas tran id avg i(vidac) from=2.6u to=3u
meas tran isup avg i(vsup) from=2.6u to=3u
let ib_na = ib*1e9
let idac_na = -id*1e9
let idac_ib_ratio = idac_na/ib_na
* VSUP also carries IDAC here, so it is taken out
let idd_ua = (id - isup)*1e6
echo "ib_na = $&ib_na"
echo "idac_na = $&idac_na"
echo "idac_ib_ratio = $&idac_ib_ratio"
echo "idd_ua = $&idd_ua"
set sib = "$&ib"
set sid = "$&id"

* COMPLIANCE
* IPS from 0.5 to 1.0 V, IDAC from 0.5 V to 0.5 V below the supply
alter vips dc=0.5
tran 5n 3u
meas tran iblo avg i(vips) from=2.6u to=3u
set siblo = "$&iblo"
alter vips dc=1.0
tran 5n 3u
meas tran ibhi avg i(vips) from=2.6u to=3u
let ips_compliance_pct = abs(ibhi/$siblo - 1)*100
echo "ips_compliance_pct = $&ips_compliance_pct"
alter vips dc=0.75
let vlo = 0.5 - $supply
set svlo = "$&vlo"
alter vidac dc=$svlo
tran 5n 3u
meas tran idlo avg i(vidac) from=2.6u to=3u
set sidlo = "$&idlo"
alter vidac dc=-0.5
tran 5n 3u
meas tran idhi avg i(vidac) from=2.6u to=3u
let idac_compliance_pct = abs(idhi/$sidlo - 1)*100
echo "idac_compliance_pct = $&idac_compliance_pct"
alter vidac dc=-0.9

* SUPPLY FROM 1.6 TO 1.95 V
alter vsup dc=1.6
tran 5n 3u
meas tran ibs1 avg i(vips) from=2.6u to=3u
meas tran ids1 avg i(vidac) from=2.6u to=3u
set sibs1 = "$&ibs1"
set sids1 = "$&ids1"
alter vsup dc=1.95
tran 5n 3u
meas tran ibs2 avg i(vips) from=2.6u to=3u
meas tran ids2 avg i(vidac) from=2.6u to=3u
let ib_supply_pct = abs(ibs2/$sibs1 - 1)*100
let idac_supply_pct = abs(ids2/$sids1 - 1)*100
let ratio_supply_pct = abs((ids2/ibs2)/($sids1/$sibs1) - 1)*100
echo "ib_supply_pct = $&ib_supply_pct"
echo "idac_supply_pct = $&idac_supply_pct"
echo "ratio_supply_pct = $&ratio_supply_pct"
alter vsup dc=$supply

* TEMPERATURE
* IB x R(T) / T against its 27 C value shows how far IB departs from PTAT over R
set temp = 27
tran 5n 3u
meas tran ibt0 avg i(vips) from=2.6u to=3u
meas tran idt0 avg i(vidac) from=2.6u to=3u
meas tran rt0 avg v(rt) from=2.6u to=3u
set sibt0 = "$&ibt0"
set sidt0 = "$&idt0"
set srt0 = "$&rt0"
set temp = -20
tran 5n 3u
meas tran ibt1 avg i(vips) from=2.6u to=3u
meas tran idt1 avg i(vidac) from=2.6u to=3u
meas tran rt1 avg v(rt) from=2.6u to=3u
let ib_m20_na = ibt1*1e9
let ib_ptat_m20_pct = ((ibt1*rt1/253.15)/($sibt0*$srt0/300.15) - 1)*100
let ratio_m20_pct = ((idt1/ibt1)/($sidt0/$sibt0) - 1)*100
echo "ib_m20_na = $&ib_m20_na"
echo "ib_ptat_m20_pct = $&ib_ptat_m20_pct"
set sratio1 = "$&ratio_m20_pct"
set temp = 110
tran 5n 3u
meas tran ibt2 avg i(vips) from=2.6u to=3u
meas tran idt2 avg i(vidac) from=2.6u to=3u
meas tran rt2 avg v(rt) from=2.6u to=3u
let ib_27_na = $sibt0*1e9
let ib_110_na = ibt2*1e9
let ib_ptat_110_pct = ((ibt2*rt2/383.15)/($sibt0*$srt0/300.15) - 1)*100
let ratio_110_pct = ((idt2/ibt2)/($sidt0/$sibt0) - 1)*100
let r1 = abs($sratio1)
let r2 = abs(ratio_110_pct)
let ratio_temp_pct = (r1 + r2 + abs(r1 - r2))/2
echo "ib_27_na = $&ib_27_na"
echo "ib_110_na = $&ib_110_na"
echo "ib_ptat_110_pct = $&ib_ptat_110_pct"
echo "ratio_temp_pct = $&ratio_temp_pct"
.endc
.end
