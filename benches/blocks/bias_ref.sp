bias_ref block bench
.param en0=0
VSUP vdd 0 {vdd}
* EN rides on the supply, so it stays at VDD when the supply is stepped
VEN enr vdd pulse({en0-vdd} 0 1u 2n 2n 20u 40u)
REN enr en 1k
XDUT vdd 0 en ips idac bias_ref
* IPS into the replica level through a small resistor
VIPS ipsv 0 1.0
RIPS ips ipsv 1k
CIPS ips 0 50f
* IDAC from the DAC reference diode level
VIDAC idacv 0 1.0
RIDAC idac idacv 1k

* gear integration: trapezoidal rings in currents taken through sources on capacitive nodes
.option method=gear

.control
set num_threads=1
save i(vips) i(vidac) i(vsup) v(vdd)

* start from EN
tran 2n 4u
meas tran ib_end avg i(vips) from=3.8u to=4u
meas tran idac_end avg i(vidac) from=3.8u to=4u
let eb = abs(i(vips)/ib_end - 1)
let ed = abs(i(vidac)/idac_end - 1)
meas tran tb when eb=0.01 cross=last
meas tran td when ed=0.01 cross=last
let t_start_us = (max(tb, td) - 1u)*1e6
echo "t_start_us = $&t_start_us"
meas tran qoff integ i(vsup) from=0.5u to=0.95u
let idd_off_na = -qoff/0.45u*1e9
echo "idd_off_na = $&idd_off_na"

* operating point with EN high from the start
let vsv = v(vdd)[0]
set supply = "$&vsv"
alterparam en0=$supply
reset
tran 5n 0.6u
meas tran ib avg i(vips) from=0.4u to=0.6u
meas tran id avg i(vidac) from=0.4u to=0.6u
meas tran isup avg i(vsup) from=0.4u to=0.6u
let ib_na = ib*1e9
let idac_na = abs(id)*1e9
let idd_ua = -isup*1e6
echo "ib_na = $&ib_na"
echo "idac_na = $&idac_na"
echo "idd_ua = $&idd_ua"
let idac_ib_ratio = idac_na/ib_na
echo "idac_ib_ratio = $&idac_ib_ratio"

* IPS compliance from 0.6 V to VDD - 0.15 V
alter vips dc=0.6
tran 5n 0.6u
meas tran iblo avg i(vips) from=0.4u to=0.6u
set siblo = "$&iblo"
let vtop = $supply - 0.15
set stop = "$&vtop"
alter vips dc=$stop
tran 5n 0.6u
meas tran ibhi avg i(vips) from=0.4u to=0.6u
let ips_compliance_pct = abs(ibhi/$siblo - 1)*100
echo "ips_compliance_pct = $&ips_compliance_pct"

* supply change from 1.6 to 1.95 V, IPS at 1.0 V, IDAC 0.8 V below the supply
alter vips dc=1.0
alter vsup dc=1.6
alter vidac dc=0.8
tran 5n 0.6u
meas tran ibl avg i(vips) from=0.4u to=0.6u
meas tran idl avg i(vidac) from=0.4u to=0.6u
set sibl = "$&ibl"
set sidl = "$&idl"
alter vsup dc=1.95
alter vidac dc=1.15
tran 5n 0.6u
meas tran ibh avg i(vips) from=0.4u to=0.6u
meas tran idh avg i(vidac) from=0.4u to=0.6u
let ib_supply_pct = abs(ibh/$sibl - 1)*100
let idac_supply_pct = abs(idh/$sidl - 1)*100
echo "ib_supply_pct = $&ib_supply_pct"
echo "idac_supply_pct = $&idac_supply_pct"

* supply change with IPS held 0.15 V below the lower supply
alter vips dc=1.45
alter vsup dc=1.6
alter vidac dc=0.8
tran 5n 0.6u
meas tran ibtl avg i(vips) from=0.4u to=0.6u
set sibtl = "$&ibtl"
alter vsup dc=1.95
alter vidac dc=1.15
tran 5n 0.6u
meas tran ibth avg i(vips) from=0.4u to=0.6u
let ib_supply_top_pct = abs(ibth/$sibtl - 1)*100
echo "ib_supply_top_pct = $&ib_supply_top_pct"
.endc
.end
