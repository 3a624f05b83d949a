pseudo_supply loop margin loaded by relax_core
.param ib0=150n
VSUP vdd 0 {vdd}
VEN en 0 {vdd}
IIB 0 ib {ib0}
XSUPPLY vdd 0 en ib vclk vlow pseudo_supply
XCORE vclk vlow 0 en chg ph phb out relax_core
VCHG chgs 0 0.5
RCHG chgs chg 10k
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
dc vchg 0.3 1.0 2m
let half = 0.5*v(vclk)
meas dc vh find v(chgs) when v(xcore.v1)=half rise=1
set vh = "$&vh"
dc vchg 1.0 0.3 -2m
let half = 0.5*v(vclk)
meas dc vl find v(chgs) when v(xcore.v1)=half fall=1
set vl = "$&vl"
echo "trip points $vh $vl"

* LOOP GAIN
* h1 with the current injected at VCLK, h2 with it injected at the pass gate
define tloop(h1, h2) -h1*h2
set pm = ( 180 180 180 )
set pt = ( 1 2 3 )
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

* HEADROOM
alter vchg dc = 0.3
op
let vclk_v = v(vclk)
let headroom_v = v(vdd) - v(vclk)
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
.endc
.end
