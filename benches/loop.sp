pseudo_supply loop margin loaded by relax_core
.param ib0=150n
VSUP vdd 0 {vdd}
VEN en 0 {vdd}
IIB 0 ib {ib0}
XSUPPLY vdd 0 en ib vclk vlow pseudo_supply
XCORE vclk vlow 0 en chg ph phb out relax_core
VCHG chgm 0 dc 0.5 pwl(0 0.3 2u 0.3 12u 1.0 22u 0.3)
* charge-rate ramp for the droop transient, after the slow triangle
VFAST chgs chgm dc 0 pwl(0 0 25u 0 25.4u 0.7)
* 1 kOhm keeps CHG near the source value while the discharge resistor is connected
RCHG chgs chg 1k
CPH ph 0 5f
CPHB phb 0 5f
COUT out 0 4f
CWVCLK vclk 0 8f
CWVLOW vlow 0 4f
* LOOP PROBES
* the loop runs from the pass gate to VCLK and back through Mp1; each half is measured with the other closed
IINJV 0 vclk dc 0 ac 0
IINJG 0 xsupply.g dc 0 ac 0
* charging state wherever both states exist
.nodeset v(xcore.y)=1.2

.control
set num_threads=1

* TRIP POINTS
* slow triangle on CHG; the AC points below use the DC value of the same source
tran 5n 22u
let half = 0.5*v(vclk)
meas tran vh find v(chg) when v(xcore.v1)=half rise=1
meas tran vl find v(chg) when v(xcore.v1)=half fall=1
set vh = "$&vh"
set vl = "$&vl"
echo "trip points $vh $vl"

* LOOP GAIN
* h1 with the current injected at VCLK, h2 with it injected at the pass gate
foreach k 1 2 3
  if $k = 1
    let vset = $vl - 0.05
  end
  if $k = 2
    let vset = $vh + 0.05
  end
  if $k = 3
    let vset = $vh - 0.01
  end
  set vs = "$&vset"
  alter vchg dc = $vs
  alter iinjv acmag = 1
  alter iinjg acmag = 0
  ac dec 20 1k 1g
  let h1 = v(xsupply.g)/v(vclk)
  set p1 = $curplot
  alter iinjv acmag = 0
  alter iinjg acmag = 1
  ac dec 20 1k 1g
  let h2 = v(vclk)/v(xsupply.g)
  let lg = -{$p1}.h1*h2
  let lg_db = db(lg)
  let lg_ph = 180/pi*cph(lg)
  meas ac fc when lg_db=0 fall=1
  meas ac phc find lg_ph at=fc
  meas ac dc_gain find lg_db at=1k
  let pmk = 180 + phc
  if pmk > 180
    let pmk = pmk - 360
  end
  set pm$k = "$&pmk"
  echo "point $vs V: loop gain $&dc_gain dB, crossover $&fc Hz, margin $&pmk deg"
end

* DROOP
* CHG rises through the high trip point at about the charging slope
tran 1n 26u 24u
let half = 0.5*v(vclk)
meas tran tcross when v(xcore.v1)=half rise=1
let tpre = tcross - 20n
let tpost = tcross + 40n
meas tran vpre find v(vclk) at=$&tpre
meas tran vmin min v(vclk) from=$&tcross to=$&tpost
let droop_mv = (vpre - vmin)*1000
set droop = "$&droop_mv"

* HEADROOM
alter vchg dc = 0.3
op
let vclk_v = v(vclk)
let headroom_v = v(vdd) - v(vclk)
let mp1_vsd = v(vclk) - v(xsupply.d1)
let pmw = $pm1
if $pm2 < pmw
  let pmw = $pm2
end
if $pm3 < pmw
  let pmw = $pm3
end
echo "phase_margin_deg = $&pmw"
echo "vclk_v = $&vclk_v"
echo "headroom_v = $&headroom_v"
echo "droop_mv = $droop"
echo "mp1_vsd_v = $&mp1_vsd"
.endc
.end
