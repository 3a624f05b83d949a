trim_dac block bench
.param vclk=1.1
.param en0=0
.param chgtop=1.0
.param tph=40u
.param tstep=40u
VSUP vdd 0 {vdd}
* EN rides on the supply, so it stays at VDD when the supply is stepped
VEN enr vdd pulse({en0-vdd} 0 1u 2n 2n 40u 80u)
REN enr en 1k
* reference from an ideal sink, as bias_ref's IDAC would draw it
IIREF irefm 0 150n
VIREF iref irefm 0
VC4 c4 0 {vdd}
VC3 c3x 0 0
* code step 16 to 24 at tstep, in series with the static code level
VC3S c3 c3x pwl(0 0 {tstep} 0 {tstep+2n} {vdd})
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
* VCLK-domain phases through a gate driver's resistance, held in the charging phase until tph
VPH phr 0 pulse(0 {vclk} {tph} 1n 1n 40.67n 83.33n)
RPH phr ph 10k
VPHB phbr 0 pulse({vclk} 0 {tph} 1n 1n 40.67n 83.33n)
RPHB phbr phb 10k
* CHG held at the low trip level through a small resistor
VCHG chgv 0 0.5
* top of the compliance range, read back in .control
VTOP top 0 {chgtop}
RTOP top 0 1meg
RCHG chg chgv 1k
XDUT vdd 0 en iref c4 c3 c2 c1 c0 ph phb chg trim_dac

* gear integration: trapezoidal rings in currents taken through sources on capacitive nodes
.option method=gear

.control
set num_threads=1
save i(vchg) i(vsup) i(viref) v(vdd) v(top)

* settling from EN at code 16
tran 2n 8u
meas tran ifinal avg i(vchg) from=7.5u to=8u
let ich = i(vchg)
let err = abs(ich/ifinal - 1)
let tlast = -1
meas tran tlast when err=0.01 cross=last
let t_settle_us = (tlast - 1u)*1e6
if tlast > 1u
  echo "t_settle_us = $&t_settle_us"
else
  echo "t_settle_us = failed"
end
* the first 20 ns after EN carry the charge injected by the enable switches, reported apart
meas tran ispike max i(vchg) from=1u to=1.02u
meas tran ipeak max i(vchg) from=1.02u to=8u
let spike_ua = ispike*1e6
let peak_ua = ipeak*1e6
let peak_ratio = ipeak/ifinal
echo "spike_ua = $&spike_ua"
echo "peak_ua = $&peak_ua"
echo "peak_ratio = $&peak_ratio"
* the ideal IREF sink stays on with EN low and is fed from VDD through the precharge, so it is taken out
meas tran qoff integ i(vsup) from=0.5u to=0.95u
meas tran qoffref integ i(viref) from=0.5u to=0.95u
let idd_off_na = -(qoff + qoffref)/0.45u*1e9
echo "idd_off_na = $&idd_off_na"

* currents with EN high from the start
let vsv = v(vdd)[0]
set supply = "$&vsv"
let vtv = v(top)[0]
set chgtop = "$&vtv"
alterparam en0=$supply
reset
tran 5n 0.6u
meas tran i16 avg i(vchg) from=0.4u to=0.6u
meas tran isup avg i(vsup) from=0.4u to=0.6u
let i_code16_na = i16*1e9
let idd_ua = -isup*1e6
echo "i_code16_na = $&i_code16_na"
echo "idd_ua = $&idd_ua"
alter vc4 dc=0
tran 5n 0.6u
meas tran i0 avg i(vchg) from=0.4u to=0.6u
let i_code0_na = i0*1e9
echo "i_code0_na = $&i_code0_na"
set si0 = "$&i0"
alter vc4 dc=$supply
alter vc3 dc=$supply
alter vc2 dc=$supply
alter vc1 dc=$supply
alter vc0 dc=$supply
tran 5n 0.6u
meas tran i31 avg i(vchg) from=0.4u to=0.6u
meas tran isup31 avg i(vsup) from=0.4u to=0.6u
meas tran iref31 avg i(viref) from=0.4u to=0.6u
let i_code31_na = i31*1e9
echo "i_code31_na = $&i_code31_na"
* at code 31 every unit feeds CHG, so the rest of the supply current is IREF and the buffer
let ibuf_ua = (-isup31 - i31 - iref31)*1e6
echo "ibuf_ua = $&ibuf_ua"
set si31 = "$&i31"

* MSB step against the mean LSB, code 15 to 16
alter vc4 dc=$supply
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
alter vc0 dc=0
tran 5n 0.6u
meas tran i16b avg i(vchg) from=0.4u to=0.6u
set si16 = "$&i16b"
alter vc4 dc=0
alter vc3 dc=$supply
alter vc2 dc=$supply
alter vc1 dc=$supply
alter vc0 dc=$supply
tran 5n 0.6u
meas tran i15 avg i(vchg) from=0.4u to=0.6u
let lsb = ($si31 - $si0)/31
let dnl_msb_lsb = ($si16 - i15)/lsb - 1
echo "dnl_msb_lsb = $&dnl_msb_lsb"
alter vc4 dc=$supply

* compliance at code 31 and code 0, CHG from 0.3 V to chgtop (1.0 V, or below VCLK at fast corners)
alter vchg dc=0.3
tran 5n 0.6u
meas tran i31lo avg i(vchg) from=0.4u to=0.6u
set s31lo = "$&i31lo"
alter vchg dc=$chgtop
tran 5n 0.6u
meas tran i31hi avg i(vchg) from=0.4u to=0.6u
let c31 = abs(i31hi/$s31lo - 1)*100
set sc31 = "$&c31"
alter vc4 dc=0
alter vc3 dc=0
alter vc2 dc=0
alter vc1 dc=0
alter vc0 dc=0
tran 5n 0.6u
meas tran i0hi avg i(vchg) from=0.4u to=0.6u
set s0hi = "$&i0hi"
alter vchg dc=0.3
tran 5n 0.6u
meas tran i0lo avg i(vchg) from=0.4u to=0.6u
let c0 = abs($s0hi/i0lo - 1)*100
let compliance_pct = max($sc31, c0)
echo "compliance_pct = $&compliance_pct"

* supply change at code 16, 1.6 to 1.95 V
alter vchg dc=0.5
alter vc4 dc=1.6
alter vsup dc=1.6
tran 5n 0.6u
meas tran isl avg i(vchg) from=0.4u to=0.6u
set sisl = "$&isl"
alter vc4 dc=1.95
alter vsup dc=1.95
tran 5n 0.6u
meas tran ish avg i(vchg) from=0.4u to=0.6u
let supply_pct = abs(ish/$sisl - 1)*100
echo "supply_pct = $&supply_pct"

* 12 MHz phases at code 16: charge delivered per charging phase against the static current
alterparam tph=0.2u
reset
tran 1n 2.2u
meas tran ichop avg i(vchg) from=1.2u to=2.2u
let charge_error_pct = (ichop/($si16*41.66/83.33) - 1)*100
echo "charge_error_pct = $&charge_error_pct"

* code step from 16 to 24 with EN high, settling of the charging current
alterparam tph=40u
alterparam tstep=0.5u
reset
tran 2n 3u
meas tran istep avg i(vchg) from=2.8u to=3u
let errs = abs(i(vchg)/istep - 1)
meas tran tstepl when errs=0.01 cross=last
let code_step_us = tstepl*1e6 - 0.5
echo "code_step_us = $&code_step_us"
.endc
.end
