"""Terms of the period at a fixed code: currents, trip points, phase times, decisions and overshoots."""

import sys
from pathlib import Path

import numpy as np

from bandtrim import measure

TEMPERATURES = {-20: "m20", 27: "27", 110: "110"}
WINDOW = (5e-6, 8e-6)  # running clock, after it has settled
HOLD = (2.5e-6, 3e-6)  # held copy at CHG = 0.3 V: IB and IDAC
CHARGE = (3.5e-6, 4e-6)  # held copy at CHG = 0.35 V, below V_L at every corner: the DAC current
TRIANGLE = 4.05e-6
SENSE = 1e3  # bench resistors that read the held copy's currents
COLUMNS = ["run_ph", "run_chg", "run_vclk", "held_chg", "held_source", "held_out", "held_vclk", "ib_held", "idac_held"]


def one_temperature(path):
    waves = measure.read_waveforms(path, COLUMNS)
    time = waves["time"]

    # held copy
    ib = measure.average(time, waves["ib_held"], *HOLD)
    idac = measure.average(time, waves["idac_held"], *HOLD)
    charge = measure.average(time, (waves["held_chg"] - waves["held_source"]) / SENSE, *CHARGE)
    held_vclk = measure.average(time, waves["held_vclk"], *HOLD)
    falls = measure.crossings(time, waves["held_out"], held_vclk / 2, rising=False)
    falls = falls[falls > TRIANGLE]
    if len(falls) == 0:
        raise measure.MeasurementError(f"{path}: the held copy never leaves its charging phase")
    rises = measure.crossings(time, waves["held_out"], held_vclk / 2, rising=True)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise measure.MeasurementError(f"{path}: the held copy never returns to its charging phase")
    v_high = float(np.interp(falls[0], time, waves["held_chg"]))
    v_low = float(np.interp(rises[0], time, waves["held_chg"]))
    if not v_low < v_high:
        raise measure.MeasurementError(f"{path}: V_L {v_low:.3f} V is not below V_H {v_high:.3f} V")

    # running clock: PH is high while C1 discharges
    start, stop = WINDOW
    vclk = measure.average(time, waves["run_vclk"], start, stop)
    chg, ph = waves["run_chg"], waves["run_ph"]
    up = measure.crossings(time, ph, vclk / 2, rising=True)
    down = measure.crossings(time, ph, vclk / 2, rising=False)
    up = up[(up > start) & (up < stop)]
    down = down[(down > up[0]) & (down < stop)] if len(up) else down[:0]
    cycles = min(len(up), len(down)) - 1
    if cycles < 20:
        raise measure.MeasurementError(f"{path}: {cycles} whole cycles in the window, need 20")
    up, down = up[: cycles + 1], down[:cycles]
    period = float(np.mean(np.diff(up)))
    t2 = float(np.mean(down - up[:cycles]))

    # decisions: from CHG crossing a trip point to PH switching
    high_cross = measure.crossings(time, chg, v_high, rising=True)
    low_cross = measure.crossings(time, chg, v_low, rising=False)
    delay_high, delay_low, peaks, floors = [], [], [], []
    for k in range(cycles):
        before = high_cross[(high_cross < up[k]) & (high_cross > up[k] - period)]
        after = low_cross[(low_cross > up[k]) & (low_cross < down[k])]
        if len(before) == 0 or len(after) == 0:
            raise measure.MeasurementError(f"{path}: cycle {k} never crosses both trip points")
        delay_high.append(up[k] - before[-1])
        delay_low.append(down[k] - after[-1])
        window = (time >= down[k]) & (time <= up[k + 1])
        peaks.append(chg[(time >= before[-1]) & (time <= down[k])].max())
        floors.append(chg[window].min() if np.any(window) else np.nan)
    if not np.all(np.isfinite(floors)):
        raise measure.MeasurementError(f"{path}: a charging phase holds no sample")

    return {
        "f_mhz": 1e-6 / period,
        "ib_na": ib * 1e9,
        "idac_na": idac * 1e9,
        "charge_na": charge * 1e9,
        "v_high_v": v_high,
        "v_low_v": v_low,
        "hysteresis_v": v_high - v_low,
        "vclk_v": vclk,
        "t1_ns": (period - t2) * 1e9,
        "t2_ns": t2 * 1e9,
        "delay_high_ns": float(np.mean(delay_high)) * 1e9,
        "delay_low_ns": float(np.mean(delay_low)) * 1e9,
        "overshoot_mv": (float(np.mean(peaks)) - v_high) * 1e3,
        "undershoot_mv": (v_low - float(np.mean(floors))) * 1e3,
    }


def figures(folder, vdd):
    """Every term at every temperature. A temperature that fails fails the bench, after the
    others are printed, so a clock that stops at one end still shows its terms at the rest."""
    result, missed = {}, []
    for celsius, suffix in TEMPERATURES.items():
        try:
            terms = one_temperature(Path(folder) / f"terms_{celsius}")
        except measure.MeasurementError as error:
            missed.append(f"{celsius} C: {error}")
            continue
        for name, value in terms.items():
            result[f"{name}_{suffix}"] = value
    if missed:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
        raise measure.MeasurementError("; ".join(missed))
    return result


def main():
    return measure.post("terms", ".", figures)


if __name__ == "__main__":
    sys.exit(main())
