"""Start-up time: enable to the first period after which every period is within 1 % of the final one."""

import sys

from bandtrim import measure

FINAL_WINDOW = 1.5e-6  # the last part of the run sets the final frequency
TOLERANCE = 0.01

def figures(path, vdd):
    waves = measure.read_waveforms(path, ["clk_out", "en"])
    time = waves["time"]
    enable = measure.first_rise(time, waves["en"], vdd / 2)
    edges = measure.crossings(time, waves["clk_out"], vdd / 2)
    edges = edges[edges > enable]
    final = measure.frequency(time, waves["clk_out"], vdd / 2, start=time[-1] - FINAL_WINDOW, least_edges=8)
    start = measure.settle_time(edges, enable, enable, target_hz=final, tolerance=TOLERANCE)
    return {"t_start_us": start * 1e6, "f_final_mhz": final / 1e6}

def main():
    return measure.post("startup", "startup.dat", figures)


if __name__ == "__main__":
    sys.exit(main())
