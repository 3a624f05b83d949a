"""Each block's shortest bench at the crossings of process, temperature, supply and passives.

Sign-off stacks slow passives on ss and fast passives on ff. The crossings swap them, and put ff at
110 C on the lowest supply. The figures go to a table in doc/, failures included.
"""

import argparse
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from bandtrim import measure

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# name: process, temperature, supply, res and cap
POINTS = {
    "ss, -20 C, 1.6 V, passives high": ("ss", -20, 1.6, "high"),
    "ff, 110 C, 1.6 V, passives low": ("ff", 110, 1.6, "low"),
    "ss, -20 C, 1.6 V, passives low": ("ss", -20, 1.6, "low"),
    "ff, 110 C, 1.95 V, passives high": ("ff", 110, 1.95, "high"),
}

# block: deck, post script or None
DECKS = {
    "bias_ref": ("benches/blocks/bias_ref.sp", None),
    "trim_dac": ("benches/blocks/trim_dac.sp", None),
    "level_shifter": ("benches/blocks/level_shifter.sp", None),
    "core": ("benches/untrimmed.sp", "bandtrim.oscillator"),
}
CELLS = ["bias_ref", "core", "trim_dac", "level_shifter"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def header(process, temp, vdd, passives):
    parameters = {"high": "high", "low": "low", "typical": "nom"}[passives]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in (f"parameters_fet_{process}", f"parameters_res_{parameters}", f"parameters_cap_{parameters}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"):
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice", f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}.spice",
              f".include {KIT}/rescap/res_{passives}__cap_{passives}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def netlist():
    files = [ROOT / "spice" / f"{cell}.spice" for cell in CELLS] + [ROOT / "build/kit/sky130_fd_sc_hd__dlclkp_1.spice"]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        sys.exit(f"crossings: missing {', '.join(missing)} (run make kit)")
    return "".join(f".include {path}\n" for path in files)


def environment(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n")
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "PYTHONPATH": str(ROOT)}


def run_deck(folder, deck, post, point):
    process, temp, vdd, passives = point
    title, _, body = (ROOT / deck).read_text().partition("\n")
    text = f"{title}\n{header(process, temp, vdd, passives)}{netlist()}{body.replace('$ROOT', str(ROOT))}"
    env = environment(folder)
    try:
        log = measure.ngspice(text, folder, "run", timeout=3600, env=env)
    except (measure.MeasurementError, subprocess.TimeoutExpired) as error:
        return {"failed": str(error)}
    figures = dict(FIGURE.findall(log))
    if post:
        env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
        done = subprocess.run([sys.executable, "-m", post], cwd=ROOT, env=env, capture_output=True, text=True)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            return {**figures, "failed": done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "post"}
        figures.update(FIGURE.findall(done.stdout))
    return figures


def run_loop(folder, point):
    process, temp, vdd, passives = point
    (folder / "header.spice").write_text(header(process, temp, vdd, passives))
    (folder / "cells.spice").write_text(netlist())
    env = environment(folder)
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(folder / "header.spice"),
               SIGNOFF_NETLIST=str(folder / "cells.spice"), SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temp))
    done = subprocess.run([sys.executable, "-m", "bandtrim.loop"], cwd=ROOT, env=env, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        return {"failed": done.stderr.strip().splitlines()[-1] if done.stderr.strip() else "loop"}
    return dict(FIGURE.findall(done.stdout))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--build", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side, one thread each")
    arguments = parser.parse_args()

    def run(job):
        name, block, deck, leaf, simulate = job
        folder = ROOT / arguments.build / re.sub(r"\W+", "_", name).strip("_") / leaf
        folder.mkdir(parents=True, exist_ok=True)
        print(f"crossings: {block} {deck} at {name}", flush=True)
        return name, block, deck, simulate(folder, POINTS[name])

    jobs = []
    for name in POINTS:
        for block, (deck, post) in DECKS.items():
            jobs.append((name, block, deck, block,
                         lambda folder, point, deck=deck, post=post: run_deck(folder, deck, post, point)))
        jobs.append((name, "core", "bandtrim/loop.py", "loop", run_loop))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rows = list(pool.map(run, jobs))

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip():
        commit += " with uncommitted changes"
    lines = ["Crossings", "=========", "",
             f"Generated by tools/crossings.py (make crossings) on {datetime.date.today()} from commit "
             f"{commit or 'unknown'}, schematics with estimated wire loads. Each block's shortest bench ran once "
             "at each point; a bench that failed is listed as failed.", ""]
    for name in POINTS:
        lines += [name, "-" * len(name), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Block", "     - Bench", "     - Figures"]
        for point, block, deck, figures in rows:
            if point == name:
                text = ", ".join(f"{key} {value}" for key, value in figures.items())
                lines += [f"   * - {block}", f"     - {deck}", f"     - {text or 'no figure printed'}"]
        lines.append("")
    Path(ROOT / arguments.out).write_text("\n".join(lines))
    print(f"crossings: wrote {arguments.out}")


if __name__ == "__main__":
    main()
