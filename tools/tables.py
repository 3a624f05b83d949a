#!/usr/bin/env python3
"""Sweep the SKY130 core devices in ngspice into gm/ID, fT and inverter-delay tables."""

import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
LENGTHS_UM = [0.35, 0.5, 1.0, 2.0, 4.0]
WIDTH_UM = 1.0
CORNERS = {  # name: (process, temperature)
    "tt_27": ("tt", 27),
    "ss_m20": ("ss", -20),
    "ff_110": ("ff", 110),
}
VDS = 0.6
VGS_STEP = 0.01

INVERTER_SUPPLIES = [1.0, 1.2, 1.4, 1.6, 1.8]
INVERTERS = {  # name: (nfet, pfet, wn, wp, l)
    "lvt_l035": ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.42, 1.0, 0.35),
    "lvt_l050": ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.42, 1.0, 0.5),
    "svt_l035": ("nfet_01v8", "pfet_01v8", 0.42, 1.0, 0.35),
}
INVERTER_LOAD_FF = 5.0


def junctions(width):
    # one contacted diffusion strip of 0.29 um on each side
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}"


def run_deck(text, workdir, name):
    deck = Path(workdir) / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "error" in result.stdout.lower() and "no error" not in result.stdout.lower():
        raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * count:
        raise RuntimeError(f"{path}: expected {count} column pairs, got shape {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# DEVICE SWEEP
def device_deck(device, corner, out_file):
    process, temp = CORNERS[corner]
    is_p = device.startswith("p")
    sign = -1 if is_p else 1
    lines = [f"{device} sweep at {corner}",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             f"vd d 0 {sign * VDS}",
             "vg g 0 0"]
    probes = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"XM{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} {junctions(WIDTH_UM)}")
        inner = f"@m.xm{index}.msky130_fd_pr__{device}"
        probes += [f"{inner}[id]", f"{inner}[gm]", f"{inner}[cgg]", f"{inner}[vth]"]
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              "save " + " ".join(probes),
              f"dc vg 0 {sign * 1.8} {sign * VGS_STEP}",
              f"wrdata {out_file} " + " ".join(probes),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_device(device, corner, workdir):
    out_file = f"{device}_{corner}.dat"
    run_deck(device_deck(device, corner, out_file), workdir, f"{device}_{corner}")
    data = np.loadtxt(Path(workdir) / out_file)
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        ids, gm, cgg, vth = (np.abs(data[:, 1 + 4 * index + k]) for k in range(4))
        for k in range(len(vgs)):
            if ids[k] < 1e-13:
                continue
            gm_id = gm[k] / ids[k]
            ft = gm[k] / (2 * np.pi * cgg[k]) if cgg[k] > 0 else float("nan")
            rows.append((length, vgs[k], ids[k] / WIDTH_UM, gm_id, ft, vth[k]))
    return rows


# INVERTER DELAY
def inverter_deck(kind, corner, out_file):
    process, temp = CORNERS[corner]
    nfet, pfet, wn, wp, length = INVERTERS[kind]
    lines = [f"{kind} inverter delay at {corner}",
             f".lib {LIBRARY} {process}",
             f".temp {temp}",
             ".param supply=1.8",
             "vdd vdd 0 {supply}",
             "vin in 0 pulse(0 {supply} 1n 0.2n 0.2n 20n 40n)"]
    # a driver stage shapes the edge, the measured stage drives the load
    for stage, (a, y) in enumerate([("in", "mid"), ("mid", "out")]):
        lines.append(f"XP{stage} {y} {a} vdd vdd sky130_fd_pr__{pfet} w={wp} l={length} {junctions(wp)}")
        lines.append(f"XN{stage} {y} {a} 0 0 sky130_fd_pr__{nfet} w={wn} l={length} {junctions(wn)}")
    lines.append(f"cload out 0 {INVERTER_LOAD_FF}f")
    supplies = " ".join(str(s) for s in INVERTER_SUPPLIES)
    lines += [".control", "set num_threads=1",
              f"foreach s {supplies}",
              "  alterparam supply=$s", "  reset",
              "  tran 5p 42n",
              "  meas tran tfall trig v(mid) val={$s/2} rise=1 targ v(out) val={$s/2} fall=1",
              "  meas tran trise trig v(mid) val={$s/2} fall=1 targ v(out) val={$s/2} rise=1",
              f"  echo \"$s $&tfall $&trise\" >> {out_file}",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_inverter(kind, corner, workdir):
    out_file = f"inv_{kind}_{corner}.dat"
    run_deck(inverter_deck(kind, corner, out_file), workdir, f"inv_{kind}_{corner}")
    rows = []
    for line in (Path(workdir) / out_file).read_text().splitlines():
        supply, tfall, trise = (float(x) for x in line.split())
        rows.append((kind, supply, tfall, trise))
    if len(rows) != len(INVERTER_SUPPLIES):
        raise RuntimeError(f"{kind} at {corner}: {len(rows)} of {len(INVERTER_SUPPLIES)} supplies measured")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="tables")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 2)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    with tempfile.TemporaryDirectory(prefix="tables_") as workdir, ThreadPoolExecutor(args.jobs) as pool:
        device_jobs = {(d, c): pool.submit(sweep_device, d, c, workdir) for d in DEVICES for c in CORNERS}
        inverter_jobs = {(k, c): pool.submit(sweep_inverter, k, c, workdir) for k in INVERTERS for c in CORNERS}

        header = "# generated by tools/tables.py (make tables); W = 1 um, |VDS| = 0.6 V\n"
        for (device, corner), job in device_jobs.items():
            path = out / f"gmid_{device}_{corner}.csv"
            with path.open("w") as f:
                f.write(header)
                f.write("l_um,vgs_v,id_per_w_a_um,gm_id_per_v,ft_hz,vth_v\n")
                for row in job.result():
                    f.write("{:g},{:.3f},{:.4e},{:.3f},{:.4e},{:.4f}\n".format(*row))
        for corner in CORNERS:
            path = out / f"inverter_delay_{corner}.csv"
            with path.open("w") as f:
                f.write(f"# generated by tools/tables.py (make tables); one inverter driving {INVERTER_LOAD_FF:g} fF,"
                        " fed by an equal inverter\n")
                f.write("inverter,supply_v,tfall_s,trise_s\n")
                for kind in INVERTERS:
                    for row in inverter_jobs[(kind, corner)].result():
                        f.write("{},{:g},{:.4e},{:.4e}\n".format(*row))
    print(f"tables written to {out}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
