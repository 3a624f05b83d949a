import itertools
from pathlib import Path

import numpy as np
import pytest

from bandtrim import clock, measure

CASES = Path(__file__).parent / "cases"
VDD = 1.8


def square(frequency, stop, duty=0.5, delay=0.0, points_per_period=40, edge=0.5e-9, seed=1):
    """A square wave with straight edges of the given length, sampled on an uneven time grid."""
    rng = np.random.default_rng(seed)
    period = 1 / frequency
    steps = rng.uniform(0.5, 1.5, int(stop / period * points_per_period)) * period / points_per_period
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    rises = np.arange(delay, stop + period, period)
    corners_t = np.sort(np.concatenate((rises - edge / 2, rises + edge / 2,
                                        rises + duty * period - edge / 2, rises + duty * period + edge / 2)))
    corners_v = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    return time, np.interp(time, corners_t, corners_v, left=0.0)


def write_waves(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


# FREQUENCY
def test_square_wave_of_known_frequency():
    time, wave = square(12e6, 5e-6)
    f = measure.frequency(time, wave, VDD / 2)
    assert f == pytest.approx(12e6, rel=2e-3)


@pytest.mark.parametrize("frequency", [1.5e6, 9e6, 16.5e6])
def test_frequency_is_neither_halved_nor_doubled(frequency):
    time, wave = square(frequency, 20 / frequency, duty=0.3)
    for rising in (True, False):
        f = measure.frequency(time, wave, VDD / 2, rising=rising)
        assert f == pytest.approx(frequency, rel=5e-3)


def test_swapped_edges_are_told_apart():
    # duty 25 %: the first rise at 10 ns, the first fall a quarter period later
    period = 1 / 12e6
    time, wave = square(12e6, 2e-6, duty=0.25, delay=10e-9, points_per_period=200)
    rises = measure.crossings(time, wave, VDD / 2, rising=True)
    falls = measure.crossings(time, wave, VDD / 2, rising=False)
    assert rises[0] == pytest.approx(10e-9, abs=period / 100)
    assert falls[0] == pytest.approx(10e-9 + period / 4, abs=period / 100)
    assert np.all(falls[: len(rises)] > rises[: len(falls)])


def test_too_few_edges_fail():
    time, wave = square(12e6, 0.1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, wave, VDD / 2, least_edges=3)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasurementError):
        measure.frequency(time, flat, VDD / 2)


def test_error_is_unsigned():
    assert measure.error_pct(11.64e6) == pytest.approx(3.0)
    assert measure.error_pct(12.36e6) == pytest.approx(3.0)


# CODE
def test_code_reads_most_significant_bit_first():
    time = np.array([0.0, 1.0])
    high, low = np.full(2, VDD), np.zeros(2)
    bits = [high, low, low, high, high]  # 10011
    assert measure.code_at(time, bits, 0.5, VDD / 2) == 19
    assert measure.code_at(time, bits[::-1], 0.5, VDD / 2) == 25


def test_code_outside_the_waveform_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        measure.code_at(time, [np.zeros(2)], 2.0, VDD / 2)


# SETTLING AND CURRENT
def test_settle_time_is_the_later_of_done_and_the_last_period_out_of_band():
    target = 1 / 12e6
    periods = [1.5 * target, 1.2 * target] + [1.01 * target] * 50 + [1.1 * target] + [0.99 * target] * 100
    edges = np.concatenate(([1e-6], 1e-6 + np.cumsum(periods)))
    last_out = edges[53]  # the edge that ends the 1.1 period
    assert measure.settle_time(edges, 0.0, done=2e-6) == pytest.approx(last_out)
    assert measure.settle_time(edges, 0.0, done=20e-6) == pytest.approx(20e-6)


def test_a_clock_that_ends_out_of_band_never_settled():
    target = 1 / 12e6
    edges = np.cumsum([target] * 20 + [1.2 * target])
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(edges, 0.0, done=0.0)


def test_average_on_an_uneven_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    current = np.array([1.0, 3.0, 2.0, 2.0])
    assert measure.average(time, current, 1.0, 4.0) == pytest.approx((2.5 * 0.5 + 2.0 * 2.5) / 3)
    with pytest.raises(measure.MeasurementError):
        measure.average(time, current, 1.0, 5.0)


# CORNERS
def test_worst_corner_whatever_the_order():
    results = [("tt", 0.4), ("ss", -2.6), ("ff", 2.1), ("sf", 0.9)]
    for order in itertools.permutations(results):
        assert measure.worst(order) == ("ss", -2.6)
    margins = [("below", 61.0), ("above", 48.0), ("near", 52.0)]
    for order in itertools.permutations(margins):
        assert measure.worst(order, key=lambda margin: -margin) == ("above", 48.0)


def test_spread_whatever_the_order():
    values = [12.0, 11.7, 12.3]
    for order in itertools.permutations(values):
        assert measure.spread_pct(order) == pytest.approx(0.6 / 12.0 * 100)


# FILES
def clock_waves(path, frequency=12.1e6, code=19, stop=30e-6):
    time, clk = square(frequency, stop, points_per_period=60)
    en = np.where(time > 1e-6, VDD, 0.0)
    done = np.where(time > 20e-6, VDD, 0.0)
    bits = [np.full_like(time, VDD * ((code >> k) & 1)) for k in (4, 3, 2, 1, 0)]
    idd = np.where(time > 20e-6, 2.5e-6, 6e-6)
    columns = {"time": time, "clk_out": clk, "en": en, "done": done}
    columns.update({f"code{k}": bit for k, bit in zip((4, 3, 2, 1, 0), bits)})
    columns["idd"] = idd
    write_waves(path, columns)


def test_clock_figures_on_a_known_waveform(tmp_path):
    clock_waves(tmp_path / "clock.dat")
    result = clock.figures(tmp_path / "clock.dat", VDD)
    assert result["f_cal_mhz"] == pytest.approx(12.1, rel=2e-3)
    assert result["cal_error_pct"] == pytest.approx(0.1 / 12 * 100, abs=0.05)
    assert result["code"] == 19
    assert result["t_settle_us"] == pytest.approx(19.0, abs=0.01)
    assert result["idd_ua"] == pytest.approx(2.5, rel=1e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such"):
        clock.figures(tmp_path / "clock.dat", VDD)


def test_empty_file_fails(tmp_path):
    (tmp_path / "clock.dat").write_text("")
    with pytest.raises(measure.MeasurementError, match="empty"):
        clock.figures(tmp_path / "clock.dat", VDD)


@pytest.mark.parametrize("case, message", [("garbled.dat", "non-finite"), ("ragged.dat", "fields"),
                                           ("text.dat", "not a number")])
def test_garbled_files_fail(case, message):
    with pytest.raises(measure.MeasurementError, match=message):
        clock.figures(CASES / case, VDD)


def test_missing_column_fails(tmp_path):
    write_waves(tmp_path / "clock.dat", {"time": np.arange(5.0), "clk_out": np.zeros(5)})
    with pytest.raises(measure.MeasurementError, match="no column"):
        clock.figures(tmp_path / "clock.dat", VDD)


def test_post_script_exits_non_zero_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock.main() == 1
    assert "no such" in capsys.readouterr().err


def test_a_clock_that_never_settles_still_prints_its_other_figures(tmp_path, monkeypatch, capsys):
    clock_waves(tmp_path / "clock.dat", frequency=9e6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert clock.main() == 0
    output = capsys.readouterr()
    assert "cal_error_pct = 25" in output.out
    assert "t_settle_us =" not in output.out
    assert "t_settle_us not measured" in output.err
