pseudo_supply and relax_core block bench
.param ib0=150n ratio=2.75 ibtc1=2.32e-3 ibtc2=-7.2e-7

VSUP vdd 0 {vdd}
VEN enr 0 pwl(0 0 0.2u 0 0.202u {vdd})
REN enr en 1k
* ideal sources that follow the temperature law of bias_ref at tt
VBENCH vbench 0 {vdd}
BIB vbench ib I={ib0*(1+ibtc1*(temper-27)+ibtc2*(temper-27)*(temper-27))}
BCHG vbench chg I={ratio*ib0*(1+ibtc1*(temper-27)+ibtc2*(temper-27)*(temper-27))}

XSUPPLY vdd 0 en ib vclk vlow pseudo_supply
XCORE vclk vlow 0 en chg ph phb out relax_core

* LOADS
* steering switch gates of the DAC, level shifter input and wire estimates
CPH ph 0 5f
CPHB phb 0 5f
COUT out 0 4f
CWVCLK vclk 0 8f
CWVLOW vlow 0 4f
CWCHG chg 0 4f

.control
set num_threads=1
save v(chg) v(vclk) v(vlow) v(ph) v(out) v(xcore.v1) i(vsup)
tran 0.05n 8u
let vmid = 0.5*v(vclk)
meas tran tr1 when v(out)=vmid rise=15
meas tran tr2 when v(out)=vmid rise=35
let f_mhz = 20/(tr2-tr1)/1e6
meas tran vclk_v avg v(vclk) from=tr1 to=tr2
meas tran vlow_v avg v(vlow) from=tr1 to=tr2
meas tran idd avg i(vsup) from=tr1 to=tr2
meas tran th when v(xcore.v1)=vmid rise=30
meas tran tl when v(xcore.v1)=vmid fall=1 td=$&th
meas tran v_high find v(chg) at=th
meas tran v_low find v(chg) at=tl
meas tran chg_max max v(chg) from=tr1 to=tr2
meas tran chg_min min v(chg) from=tr1 to=tr2
meas tran tph1 when v(ph)=vmid rise=30
meas tran tph2 when v(ph)=vmid fall=1 td=$&tph1
let t2_share = (tph2 - tph1)*f_mhz*1e6
let idd_ua = -idd*1e6
echo "f_mhz = $&f_mhz"
echo "v_high = $&v_high"
echo "v_low = $&v_low"
echo "chg_max = $&chg_max"
echo "chg_min = $&chg_min"
echo "vclk = $&vclk_v"
echo "vlow = $&vlow_v"
echo "t2_share = $&t2_share"
echo "idd_ua = $&idd_ua"
.endc
.end
