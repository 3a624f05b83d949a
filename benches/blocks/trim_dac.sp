trim_dac block bench
* bias_ref makes IREF as in the whole clock. The DAC has its own enable, so it can start with IREF
* already flowing or together with it.
.param t_bias=0.2u t_dac=4.2u t_step=100u code=16 step=0 vchg=0.5 vclk=1.2 t_clock=100u

* SUPPLY AND ENABLES
VSUP vdd 0 {vdd}
* the DAC draws through its own zero-volt source
VDAC vdd vddac 0
VENB enbs 0 pwl(0 0 {t_bias} 0 {t_bias+2n} {vdd})
RENB enbs enbias 1k
VEND ends 0 pwl(0 0 {t_dac} 0 {t_dac+2n} {vdd})
REND ends endac 1k

* REFERENCE
XBIAS vdd 0 enbias ips idac bias_ref
* IPS into the replica level of the pseudo-supply
VIPS ipsv 0 0.75
RIPS ips ipsv 100k
VIREF iref idac 0

* CODE
* Each bit comes through a logic gate's output resistance. Bit 3 steps by the parameter step at t_step.
VC4 c4s 0 {vdd*floor(code/16)}
VC3 c3s 0 pwl(0 {vdd*(floor(code/8)-2*floor(code/16))} {t_step} {vdd*(floor(code/8)-2*floor(code/16))} {t_step+2n} {vdd*(floor((code+step)/8)-2*floor((code+step)/16))})
VC2 c2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC1 c1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC0 c0s 0 {vdd*(code-2*floor(code/2))}
RC4 c4s c4 1k
RC3 c3s c3 1k
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k

* PHASES
* VCLK-level phases through a phase buffer's resistance, charging (PH low) until t_clock, then 12 MHz
VPH phs 0 pulse(0 {vclk} {t_clock} 1n 1n 40.67n 83.33n)
RPH phs ph 10k
VPHB phbs 0 pulse({vclk} 0 {t_clock} 1n 1n 40.67n 83.33n)
RPHB phbs phb 10k

* CHG held through a small resistor
VCHG chgv 0 {vchg}
RCHG chg chgv 1k

XDAC vddac 0 endac iref c4 c3 c2 c1 c0 ph phb chg trim_dac

* gear integration: trapezoidal rings in currents taken through sources on capacitive nodes
.option method=gear

.control
set num_threads=1
save i(vchg) i(vdac) i(viref) v(iref) v(vdd) v(xdac.gate)

* SETTLING WITH IREF ALREADY FLOWING
* bias_ref starts at t_bias and settles before the DAC is enabled at t_dac
tran 2n 7.2u
let vsv = v(vdd)[0]
set supply = "$&vsv"
meas tran ifinal avg i(vchg) from=6.9u to=7.2u
let err = abs(i(vchg)/ifinal - 1)
let tlast = 0
meas tran tlast when err=0.01 cross=last from=4.2u to=7.2u
if tlast > 4.2u
  let t_settle_us = (tlast - 4.2u)*1e6
  echo "t_settle_us = $&t_settle_us"
else
  echo "t_settle_us = failed"
end
* GATE rests above its settled level while EN is low, so the loop only has to pull it down
meas tran gpre find v(xdac.gate) at=4.19u
meas tran gfin find v(xdac.gate) at=7.2u
let precharge_margin_v = gpre - gfin
echo "precharge_margin_v = $&precharge_margin_v"
meas tran ipeak max i(vchg) from=4.2u to=7.2u
let overshoot_pct = (ipeak/ifinal - 1)*100
echo "overshoot_pct = $&overshoot_pct"
* both blocks are off before t_bias
meas tran ioff avg i(vdac) from=0.05u to=0.2u
let idd_off_na = ioff*1e9
echo "idd_off_na = $&idd_off_na"

* SETTLING WITH IREF STARTING TOGETHER WITH EN, THEN A CODE STEP FROM 16 TO 24
alterparam t_dac=0.2u
alterparam t_step=6u
alterparam step=8
reset
tran 2n 6.5u
meas tran ilate avg i(vchg) from=5.7u to=6u
meas tran irlate avg i(viref) from=5.7u to=6u
let errt = abs(i(vchg)/ilate - 1)
let errr = abs(i(viref)/irlate - 1)
let tlt = 0
let tlr = 0
meas tran tlt when errt=0.01 cross=last from=0.2u to=6u
meas tran tlr when errr=0.01 cross=last from=0.2u to=6u
if (tlt > 0.2u) & (tlr > 0.2u)
  let t_settle_together_us = (tlt - 0.2u)*1e6
  let t_iref_us = (tlr - 0.2u)*1e6
  echo "t_settle_together_us = $&t_settle_together_us"
  echo "t_iref_us = $&t_iref_us"
else
  echo "t_settle_together_us = failed"
end
meas tran i24 avg i(vchg) from=6.4u to=6.5u
let errs = abs(i(vchg)/i24 - 1)
let tls = 0
meas tran tls when errs=0.01 cross=last from=6u to=6.5u
if tls > 6u
  let code_step_ns = (tls - 6u)*1e9
  echo "code_step_ns = $&code_step_ns"
else
  echo "code_step_ns = failed"
end
alterparam step=0
alterparam t_step=100u

* CURRENTS AT CODES 0, 1, 15, 16 AND 31
* results are kept in variables, because every tran starts a new plot
foreach c 0 1 15 16 31
  alterparam code=$c
  reset
  tran 5n 6u
  meas tran ic avg i(vchg) from=5.4u to=6u
  meas tran isup avg i(vdac) from=5.4u to=6u
  meas tran irf avg i(viref) from=5.4u to=6u
  meas tran vrf avg v(iref) from=5.4u to=6u
  set i$c = "$&ic"
  set s$c = "$&isup"
  set r$c = "$&irf"
  set v$c = "$&vrf"
end
let i_code0_na = $i0*1e9
let i_code16_na = $i16*1e9
let i_code31_na = $i31*1e9
let iref_na = $r16*1e9
let ratio_code0 = $i0/$i16
let ratio_code31 = $i31/$i16
let ratio_iref = $i16/$r16
let lsb = ($i31 - $i0)/31
let dnl_msb_lsb = ($i16 - $i15)/lsb - 1
let unit_error_pct = (($i1 - $i0)/lsb - 1)*100
let idd_ua = $s16*1e6
* at code 16 the idle bits flow to VSS, so the full-scale current is I(31) at every code
let idd_extra_na = ($s16 - $i31 - $r16)*1e9
let iref_v = $v16
echo "i_code0_na = $&i_code0_na"
echo "i_code16_na = $&i_code16_na"
echo "i_code31_na = $&i_code31_na"
echo "iref_na = $&iref_na"
echo "ratio_code0 = $&ratio_code0"
echo "ratio_code31 = $&ratio_code31"
echo "ratio_iref = $&ratio_iref"
echo "dnl_msb_lsb = $&dnl_msb_lsb"
echo "unit_error_pct = $&unit_error_pct"
echo "idd_ua = $&idd_ua"
echo "idd_extra_na = $&idd_extra_na"
echo "iref_v = $&iref_v"

* COMPLIANCE, CHG FROM 0.25 TO 1.05 V AT CODES 0, 16 AND 31
set worst = 0
foreach c 0 16 31
  alterparam code=$c
  alterparam vchg=0.25
  reset
  tran 5n 6u
  meas tran ilo avg i(vchg) from=5.4u to=6u
  set slo = "$&ilo"
  alterparam vchg=1.05
  reset
  tran 5n 6u
  meas tran ihi avg i(vchg) from=5.4u to=6u
  let cpct = abs(ihi/$slo - 1)*100
  let cmax = max(cpct, $worst)
  set worst = "$&cmax"
end
echo "compliance_pct = $worst"
alterparam vchg=0.5
alterparam code=16

* SUPPLY CHANGE AT CODE 16 FROM 1.6 TO 1.95 V, RAW AND AGAINST IREF
alterparam vdd=1.6
reset
tran 5n 6u
meas tran isl avg i(vchg) from=5.4u to=6u
meas tran irl avg i(viref) from=5.4u to=6u
set sisl = "$&isl"
set sirl = "$&irl"
alterparam vdd=1.95
reset
tran 5n 6u
meas tran ish avg i(vchg) from=5.4u to=6u
meas tran irh avg i(viref) from=5.4u to=6u
let supply_pct = abs(ish/$sisl - 1)*100
let supply_ratio_pct = abs((ish/irh)/($sisl/$sirl) - 1)*100
echo "supply_pct = $&supply_pct"
echo "supply_ratio_pct = $&supply_ratio_pct"
alterparam vdd=$supply

* 12 MHZ PHASES AT A VCLK OF 0.95 AND 1.45 V
* charge per charging phase against the static current, and the current left on CHG late in a
* discharging phase
alterparam t_clock=6u
foreach v 0.95 1.45
  alterparam vclk=$v
  reset
  tran 1n 8u
  meas tran istat avg i(vchg) from=5.4u to=6u
  meas tran ichop avg i(vchg) from=6.25u to=8u
  meas tran ileft avg i(vchg) from=7.685u to=7.705u
  let charge_err = (ichop/(istat*41.67/83.33) - 1)*100
  let left_pct = ileft/istat*100
  set ce$v = "$&charge_err"
  set lp$v = "$&left_pct"
end
echo "charge_error_low_pct = $ce0.95"
echo "charge_error_high_pct = $ce1.45"
echo "off_current_low_pct = $lp0.95"
echo "off_current_high_pct = $lp1.45"
.endc
.end
