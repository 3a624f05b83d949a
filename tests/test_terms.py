import itertools

import numpy as np
import pytest

from bandtrim import loop, measure, terms

VCLK = 1.2
V_HIGH, V_LOW = 0.70, 0.50
OVER, UNDER = 0.04, 0.03
PERIOD, T2 = 80e-9, 20e-9


def waves(path, period=PERIOD, t2=T2, over=OVER, under=UNDER, swap=False):
    """A running clock and a held copy with known terms, on a 0.25 ns grid."""
    time = np.linspace(0, 8e-6, 32001)
    top, bottom = V_HIGH + over, V_LOW - under
    phase = np.mod(time, period)
    falling = phase < t2
    run_chg = np.where(falling, top - (top - bottom) * phase / t2,
                       bottom + (top - bottom) * (phase - t2) / (period - t2))
    run_ph = np.where(falling, VCLK, 0.0)
    if swap:
        run_ph = VCLK - run_ph

    # held copy: 0.35 V until 4 us, up to 1.1 V at 6 us, down to 0.3 V at 8 us
    held_chg = np.interp(time, [0, 4e-6, 6e-6, 8e-6], [0.35, 0.35, 1.1, 0.3])
    up_cross = 4e-6 + (V_HIGH - 0.35) / 0.75 * 2e-6
    down_cross = 6e-6 + (1.1 - V_LOW) / 0.8 * 2e-6
    held_out = np.where((time > up_cross) & (time < down_cross), 0.0, VCLK)
    columns = {
        "time": time, "run_ph": run_ph, "run_chg": run_chg, "run_vclk": np.full_like(time, VCLK),
        "held_chg": held_chg, "held_source": held_chg - 0.45e-6 * terms.SENSE, "held_out": held_out,
        "held_vclk": np.full_like(time, VCLK), "ib_held": np.full_like(time, 150e-9),
        "idac_held": np.full_like(time, 257e-9),
    }
    names = ["time", *terms.COLUMNS]
    np.savetxt(path, np.column_stack([columns[name] for name in names]), header=" ".join(names), comments="")


def test_terms_of_a_known_clock(tmp_path):
    waves(tmp_path / "terms_27")
    result = terms.one_temperature(tmp_path / "terms_27")
    slope_up = (OVER + UNDER + V_HIGH - V_LOW) / (PERIOD - T2)
    slope_down = (OVER + UNDER + V_HIGH - V_LOW) / T2
    assert result["f_mhz"] == pytest.approx(12.5, rel=1e-3)
    assert result["t2_ns"] == pytest.approx(20, abs=0.1)
    assert result["t1_ns"] == pytest.approx(60, abs=0.1)
    assert result["v_high_v"] == pytest.approx(V_HIGH, abs=1e-3)
    assert result["v_low_v"] == pytest.approx(V_LOW, abs=1e-3)
    assert result["delay_high_ns"] == pytest.approx(OVER / slope_up * 1e9, abs=0.2)
    assert result["delay_low_ns"] == pytest.approx(UNDER / slope_down * 1e9, abs=0.2)
    assert result["overshoot_mv"] == pytest.approx(OVER * 1e3, abs=2)
    assert result["undershoot_mv"] == pytest.approx(UNDER * 1e3, abs=2)
    assert result["charge_na"] == pytest.approx(450, rel=1e-3)
    assert result["ib_na"] == pytest.approx(150, rel=1e-3)
    assert result["idac_na"] == pytest.approx(257, rel=1e-3)


def test_the_two_decisions_are_told_apart(tmp_path):
    # unequal overshoot and undershoot, each way round, land on their own figures
    for over, under in itertools.permutations([0.02, 0.06]):
        waves(tmp_path / "terms_27", over=over, under=under)
        result = terms.one_temperature(tmp_path / "terms_27")
        assert result["overshoot_mv"] == pytest.approx(over * 1e3, abs=2)
        assert result["undershoot_mv"] == pytest.approx(under * 1e3, abs=2)


def test_a_swapped_phase_fails(tmp_path):
    # with PH inverted, CHG never falls through V_L while PH is high
    waves(tmp_path / "terms_27", swap=True)
    with pytest.raises(measure.MeasurementError, match="never crosses both"):
        terms.one_temperature(tmp_path / "terms_27")


def test_too_few_cycles_fail(tmp_path):
    waves(tmp_path / "terms_27", period=400e-9, t2=100e-9)
    with pytest.raises(measure.MeasurementError, match="whole cycles"):
        terms.one_temperature(tmp_path / "terms_27")


def test_every_temperature_must_be_there(tmp_path, capsys):
    # the two missing temperatures fail the bench; the one that ran is still printed
    waves(tmp_path / "terms_27")
    with pytest.raises(measure.MeasurementError, match="no such") as error:
        terms.figures(tmp_path, 1.8)
    assert "-20 C" in str(error.value) and "110 C" in str(error.value)
    printed = capsys.readouterr().out
    assert "f_mhz_27 = 12.5" in printed
    assert "m20" not in printed and "_110" not in printed


# LOOP BENCH FILES
def test_loop_values_need_every_name(tmp_path):
    (tmp_path / "ac.txt").write_text("margin1 = 61.2\nmargin2 = 48.5\n")
    assert measure.values(tmp_path / "ac.txt", ["margin1", "margin2"]) == {"margin1": 61.2, "margin2": 48.5}
    with pytest.raises(measure.MeasurementError, match="no value for state1"):
        measure.values(tmp_path / "ac.txt", ["state1"])


@pytest.mark.parametrize("text, message", [("margin1 = 6x1\n", "not a number"), ("", "no value"),
                                           ("margin1 = nan\n", "no value")])
def test_garbled_loop_values_fail(tmp_path, text, message):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(measure.MeasurementError, match=message):
        measure.values(tmp_path / "ac.txt", ["margin1"])


def test_missing_loop_values_fail(tmp_path):
    with pytest.raises(measure.MeasurementError, match="not written"):
        measure.values(tmp_path / "ac.txt", ["margin1"])


RAW = """Title: states
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vclk1)\tvoltage
\t2\tv(xcore1.xrelax.y)\tvoltage
\t3\ti(vsup)\tcurrent
Values:
 0\t1.0e-06
\t1.10
\t0.20
\t-1e-06
 1\t2.0e-06
\t1.21
\t0.95
\t-2e-06
"""


def test_last_point_of_a_raw_file(tmp_path):
    (tmp_path / "state.raw").write_text(RAW)
    assert loop.last_point(tmp_path / "state.raw") == {"vclk1": 1.21, "xcore1.xrelax.y": 0.95}


def test_a_cut_raw_file_fails(tmp_path):
    (tmp_path / "state.raw").write_text(RAW.split("Values:")[0] + "Values:\n 0\t1.0e-06\n")
    with pytest.raises(measure.MeasurementError, match="no usable data"):
        loop.last_point(tmp_path / "state.raw")
