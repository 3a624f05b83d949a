"""Figures of a free-running clock at a fixed code: frequency, T2 and undershoot shares."""

import sys

import numpy as np

from bandtrim import measure

# The window opens after the slowest start (ss, -20 C, 1.6 V) and holds at least 24 periods of the
# slowest untrimmed clock; enable comes at 0.5 us.
SETTLE = 4.5e-6
STOP = 7.5e-6
LEAST_PERIODS = 24


def figures(path, vdd):
    waves = measure.read_waveforms(path, ["clk_out", "chg", "ph"])
    time, chg, ph = waves["time"], waves["chg"], waves["ph"]
    end = time[-1]
    f = measure.frequency(time, waves["clk_out"], vdd / 2, start=SETTLE, stop=end, least_edges=LEAST_PERIODS + 1)

    # PH is high while C1 discharges; its swing is VCLK, so take half its own peak
    level = 0.5 * ph[time > SETTLE].max()
    starts = measure.crossings(time, ph, level, rising=True)
    stops = measure.crossings(time, ph, level, rising=False)
    starts = starts[starts > SETTLE]
    stops = stops[stops > starts[0]] if len(starts) else stops[:0]
    count = min(len(starts), len(stops)) - 1
    if count < 5:
        raise measure.MeasurementError(f"{count} discharge phases after {SETTLE} s, need 5")

    period = 1 / f
    t2 = np.mean(stops[:count] - starts[:count])

    # undershoot: from the end of discharge until C1 is back at the level it had there
    under = []
    for stop, following in zip(stops[:count], starts[1:count + 1]):
        v_low = np.interp(stop, time, chg)
        window = (time > stop) & (time < following)
        if not np.any(window):
            raise measure.MeasurementError(f"no samples between {stop} and {following} s")
        bottom = time[window][np.argmin(chg[window])]
        if chg[window].min() >= v_low:
            under.append(0.0)
            continue
        back = measure.crossings(time, chg, v_low, rising=True)
        back = back[(back > bottom) & (back < following)]
        if len(back) == 0:
            raise measure.MeasurementError(f"C1 never recharges to {v_low:.3f} V after {stop} s")
        under.append(back[0] - stop)
    return {
        "f_mhz": f / 1e6,
        "f_error_pct": measure.error_pct(f),
        "t2_share_pct": t2 / period * 100,
        "undershoot_share_pct": np.mean(under) / period * 100,
    }


def main():
    return measure.post("oscillator", "oscillator.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
