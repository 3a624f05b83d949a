import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
VVP = ROOT / "build" / "rtl" / "bandtrim_cal.vvp"
ENABLE_US = 0.2
EXPECTED_CODE = 21


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))


def test_cosim_smoke(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert VVP.is_file(), f"{VVP} is missing (make rtl)"

    # ngspice folds the deck to lower case, so the project is reached through a link in the run folder
    (tmp_path / "root").symlink_to(ROOT)
    deck = tmp_path / DECK.name
    deck.write_text(DECK.read_text().replace("$ROOT", "root"))
    run = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300, env={**os.environ, "ROOT": str(ROOT)})
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert "Unable to open" not in log and "mismatched" not in log, log[-2000:]

    values = figures(run.stdout)
    assert values.get("t_done_us") not in (None, "failed"), "done never rose"
    assert 43 < float(values["t_done_us"]) - ENABLE_US < 50
    assert round(float(values["code"])) == EXPECTED_CODE
