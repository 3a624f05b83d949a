"""Cycle-to-cycle jitter at mid code, an estimate from .noise of the charge current and of VCLK.

ngspice has no periodic noise analysis and its devices are silent in transient, so the clock is
taken apart: a transient gives the period, the charge time and the slope of C1; a .noise run with
CHG held at mid ramp gives the charge current's noise and VCLK's noise. The charge noise integrated
over T1 moves the crossing of V_H; VCLK noise moves V_H itself, taken one for one. Periods are taken
as independent, so the cycle-to-cycle figure is sqrt(2) times the period jitter.
"""

import os
import sys
from pathlib import Path

import numpy as np

from bandtrim import measure
from bandtrim.oscillator import LEAST_PERIODS, SETTLE, STOP

BOLTZMANN = 1.380649e-23

TRANSIENT = """jitter estimate: free-running clock at mid code
.include {header}
.include {netlist}
.include {root}/benches/drive.spice
.include {root}/spice/bandtrim_clock.spice
.include {root}/benches/clock_load.spice
.include {root}/build/kit/sky130_fd_sc_hd__dlclkp_1.spice
.param t_enable=0.2u code=16
vdd vdd 0 {{vdd}}
xen 0 en enable_drive
xcode 0 c4 c3 c2 c1 c0 code_drive
xdut vdd 0 en c4 c3 c2 c1 c0 clk_out bandtrim_clock
xload vdd 0 clk_out clock_load
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_out) v(xdut.chg) v(xdut.ph)
tran 0.5n {stop}
let clk_out = v(clk_out)
let chg = v(xdut.chg)
let ph = v(xdut.ph)
wrdata oscillator.dat clk_out chg ph
.endc
.end
"""

# CHG held at mid ramp in the charging state; PHB follows VCLK through a bench source
NOISE = """jitter estimate: noise of the charge current and VCLK
.include {header}
.include {netlist}
.param code=16
vdd vdd 0 {{vdd}} ac 1
ven en 0 {{vdd}}
xbias vdd 0 en ib idac bias_ref
xcore vdd 0 en ib vclk vg chg_core ph_core phb_core out core
xdac vdd 0 en idac c4 c3 c2 c1 c0 ph phb chg trim_dac
vc4 c4 0 {{vdd}}
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vph ph 0 0
ephb phb 0 vclk 0 1
cph ph_core 0 5f
cphb phb_core 0 5f
cout out 0 5f
vhold hold 0 {mid}
vsense hold chg 0
rcore hold chg_core 10k
hsense isense 0 vsense 1
* one res_high_po: its noise must read 4kTR
xrtest rt 0 0 sky130_fd_pr__res_high_po_0p35 l=35
irtest 0 rt 1u
.control
set num_threads=1
set wr_singlescale
op
let icharge = i(vsense)
let rtest = v(rt) / 1u
echo "icharge = $&icharge" > op.txt
echo "rtest = $&rtest" >> op.txt
noise v(isense) vdd dec 20 1k 5g
setplot noise1
wrdata current_noise.dat onoise_spectrum
noise v(vclk) vdd dec 20 1k 5g
setplot noise3
wrdata vclk_noise.dat onoise_spectrum
noise v(rt) vdd dec 10 1k 100k
setplot noise5
wrdata resistor_noise.dat onoise_spectrum
.endc
.end
"""


def spectrum(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path}: no usable noise spectrum")
    return data[:, 0], data[:, 1] ** 2


def integrate(frequency, density, kernel):
    return np.trapezoid(density * kernel, frequency)


def jitter(folder, header, netlist, root, vdd, temp):
    measure.ngspice(TRANSIENT.format(header=header, netlist=netlist, root=root, stop=STOP), folder, "transient")
    waves = measure.read_waveforms(Path(folder) / "oscillator.dat", ["clk_out", "chg", "ph"])
    time, chg, ph = waves["time"], waves["chg"], waves["ph"]
    period = 1 / measure.frequency(time, waves["clk_out"], vdd / 2, start=SETTLE, least_edges=LEAST_PERIODS + 1)
    level = 0.5 * ph[time > SETTLE].max()
    starts = measure.crossings(time, ph, level, rising=True)
    stops = measure.crossings(time, ph, level, rising=False)
    starts, stops = starts[starts > SETTLE], stops[stops > SETTLE]
    if len(starts) < 4 or len(stops) < 4:
        raise measure.MeasurementError("too few discharge phases to find T1")
    v_high = np.median(np.interp(starts, time, chg))
    v_low = np.median(np.interp(stops, time, chg))
    t_discharge = np.median(stops[stops > starts[0]][: len(starts) - 1] - starts[: len(starts) - 1])
    t_charge = period - t_discharge

    measure.ngspice(NOISE.format(header=header, netlist=netlist, mid=(v_high + v_low) / 2), folder, "noise")
    values = measure.values(Path(folder) / "op.txt", ["icharge", "rtest"])
    icharge = abs(values["icharge"])
    if icharge <= 0:
        raise measure.MeasurementError("no charge current at mid ramp")

    frequency, current_psd = spectrum(Path(folder) / "current_noise.dat")
    _, vclk_psd = spectrum(Path(folder) / "vclk_noise.dat")
    _, resistor_psd = spectrum(Path(folder) / "resistor_noise.dat")

    # poly resistors must make noise, or the estimate is void
    resistance = values["rtest"]
    thermal = 4 * BOLTZMANN * (temp + 273.15) * resistance
    if not 0.5 < resistor_psd[0] / thermal < 2:
        raise measure.MeasurementError(f"res_high_po noise reads {resistor_psd[0]:.3g} V2/Hz, 4kTR is {thermal:.3g}")

    omega_t = np.pi * frequency * t_charge
    charge_variance = integrate(frequency, current_psd, (np.sin(omega_t) / (np.pi * frequency)) ** 2)
    slope = (v_high - v_low) / t_charge
    vclk_variance = integrate(frequency, vclk_psd, 4 * np.sin(omega_t) ** 2)
    period_jitter = np.sqrt(charge_variance / icharge**2 + vclk_variance / slope**2)
    return {
        "jitter_pct": np.sqrt(2) * period_jitter / period * 100,
        "period_jitter_ps": period_jitter * 1e12,
        "charge_share_pct": 100 * (charge_variance / icharge**2) / period_jitter**2,
        "f_mhz": 1e-6 / period,
    }


def main():
    return measure.command("noise", lambda: jitter(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                                                   os.environ["SIGNOFF_NETLIST"], os.getcwd(),
                                                   float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])))


if __name__ == "__main__":
    sys.exit(main())
