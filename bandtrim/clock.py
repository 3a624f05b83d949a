"""Figures of the clock bench: calibrated frequency, code, settling time and idle current."""

import sys

from bandtrim import measure

BITS = ["code4", "code3", "code2", "code1", "code0"]
IDLE_DELAY = 2e-6  # after done, before the current average starts


def figures(path, vdd):
    waves = measure.read_waveforms(path, ["clk_out", "en", "done", *BITS, "idd"])
    time = waves["time"]
    half = vdd / 2

    enable = measure.first_rise(time, waves["en"], half)
    done = measure.first_rise(time, waves["done"], half)
    if done <= enable:
        raise measure.MeasurementError(f"done rose at {done} s, before enable at {enable} s")
    end = time[-1]

    edges = measure.crossings(time, waves["clk_out"], half)
    f_cal = measure.frequency(time, waves["clk_out"], half, start=done, stop=end, least_edges=20)
    result = {
        "f_cal_mhz": f_cal / 1e6,
        "cal_error_pct": measure.error_pct(f_cal),
        "code": measure.code_at(time, [waves[bit] for bit in BITS], end, half),
        "t_done_us": (done - enable) * 1e6,
        "idd_ua": measure.average(time, waves["idd"], done + IDLE_DELAY, end) * 1e6,
    }
    # a clock that never settles leaves t_settle_us unprinted, so its row fails as not measured
    try:
        result["t_settle_us"] = measure.settle_time(edges[edges > enable], enable, done) * 1e6
    except measure.MeasurementError as error:
        result["t_settle_us"] = error
    return result

def main():
    return measure.post("clock", "clock.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
