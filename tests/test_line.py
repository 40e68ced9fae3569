"""Line bench measurements."""

from pathlib import Path

import numpy as np
import pytest

import line

CASES = Path(__file__).resolve().parent / "cases"


def clock(t, period, delay, duty=0.5, edge=30e-12, vdd=1.2):
    """Trapezoid clock whose first rising edge starts at DELAY; low before it."""
    phase = np.mod(t - delay, period)
    v = np.clip(np.minimum(phase / edge, (duty * period - phase) / edge + 1), 0, 1) * vdd
    v[t < delay] = 0.0
    return v


def test_edge_delays_known_answer():
    t = np.linspace(0, 12e-9, 24001)
    period = 2e-9
    ref = clock(t, period, 0.5e-9)
    tap1 = clock(t, period, 0.5e-9 + 0.2e-9)
    tap8 = clock(t, period, 0.5e-9 + 1.6e-9)
    got = line.edge_delays(t, ref, tap1, tap8, 0.6)
    assert got.size >= 4
    assert got == pytest.approx(1.6e-9, abs=2e-12)


def test_edge_delays_when_the_line_is_longer_than_the_period():
    t = np.linspace(0, 12e-9, 24001)
    period = 2e-9
    ref = clock(t, period, 0.5e-9)
    tap1 = clock(t, period, 0.5e-9 + 0.3e-9)
    tap8 = clock(t, period, 0.5e-9 + 2.6e-9)
    got = line.edge_delays(t, ref, tap1, tap8, 0.6)
    assert got == pytest.approx(2.6e-9, abs=2e-12)


def test_edge_delays_reject_swapped_or_missing_taps():
    t = np.linspace(0, 12e-9, 24001)
    period = 2e-9
    ref = clock(t, period, 0.5e-9)
    tap1 = clock(t, period, 0.7e-9)
    tap8 = clock(t, period, 1.6e-9)
    with pytest.raises(line.LineError):
        line.edge_delays(t, ref, tap8, tap1, 0.6)
    with pytest.raises(line.LineError):
        line.edge_delays(t, ref, tap1, np.zeros_like(t), 0.6)
    with pytest.raises(line.LineError):
        line.edge_delays(t, np.zeros_like(t), tap1, tap8, 0.6)


def test_window_scales_with_supply():
    low, *_, high = line.window_points(1.14)
    assert low == pytest.approx(0.513)
    assert high == pytest.approx(0.7068)
    assert line.window_points(1.26)[0] == pytest.approx(0.567)
    with pytest.raises(line.LineError):
        line.window_points(1.2, points=1)


def test_band_ranges_and_span_from_a_table():
    rows = line.read_band_table(CASES / "line_bands_overlap.csv")
    ranges = line.band_ranges(rows)
    assert ranges[0] == pytest.approx((500e6, 1000e6))
    assert ranges[2] == pytest.approx((1 / 3e-9, 625e6))
    assert line.span(ranges) == pytest.approx((1 / 3e-9, 1000e6))


def test_overlap_known_answer():
    ranges = line.band_ranges(line.read_band_table(CASES / "line_bands_overlap.csv"))
    # band 1 reaches 800 MHz, band 0 starts at 500 MHz: 60 %; band 2 reaches 625, band 1 starts at 400: 56.25 %
    assert line.overlap_pct(ranges) == pytest.approx(56.25)


def test_overlap_takes_the_worst_pair_in_either_order():
    wide_first = {0: (500e6, 1000e6), 1: (300e6, 600e6), 2: (250e6, 320e6)}
    wide_last = {0: (500e6, 1000e6), 1: (300e6, 520e6), 2: (250e6, 450e6)}
    assert line.overlap_pct(wide_first) == pytest.approx(100 * (320 - 300) / 300)
    assert line.overlap_pct(wide_last) == pytest.approx(100 * (520 - 500) / 500)


def test_overlap_is_negative_for_a_gap():
    ranges = line.band_ranges(line.read_band_table(CASES / "line_bands_gap.csv"))
    # band 1 tops out at 400 MHz, band 0 starts at 500 MHz
    assert line.overlap_pct(ranges) == pytest.approx(-20.0)


def test_overlap_rejects_too_few_or_missing_bands():
    with pytest.raises(line.LineError):
        line.overlap_pct({0: (500e6, 1000e6)})
    with pytest.raises(line.LineError):
        line.overlap_pct({0: (500e6, 1000e6), 2: (300e6, 600e6)})


def test_band_ranges_reject_bad_rows():
    with pytest.raises(line.LineError):
        line.band_ranges([(0, 0.54, 1e-9)])
    with pytest.raises(line.LineError):
        line.band_ranges([(0, 0.54, 1e-9), (0, 0.74, -1e-9)])
    with pytest.raises(line.LineError):
        line.band_ranges([])


def test_band_table_reader_rejects_missing_and_garbled_files(tmp_path):
    with pytest.raises(line.LineError):
        line.read_band_table(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("band,vctrl,delay_ps\n0,0.54,abc\n")
    with pytest.raises(line.LineError):
        line.read_band_table(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("0,0.54,2000\n0,0.74,1000\n")
    with pytest.raises(line.LineError):
        line.read_band_table(headless)


def test_spacings_known_answer_and_sign():
    import dline_taps

    period = 1.6667e-9
    quarter = period / 4
    base = np.arange(6) * period + 1e-9
    early_ph90 = [base, base + quarter - 10e-12, base + 2 * quarter, base + 3 * quarter]
    got = dline_taps.spacings(early_ph90, period)
    assert got == pytest.approx([-10e-12, 10e-12, 0.0, 0.0], abs=1e-15)
    late_ph180 = [base, base + quarter, base + 2 * quarter + 4e-12, base + 3 * quarter]
    got = dline_taps.spacings(late_ph180, period)
    assert got == pytest.approx([0.0, 4e-12, -4e-12, 0.0], abs=1e-15)


def test_spacings_reject_swapped_or_missing_phases():
    import dline_taps

    period = 1.6667e-9
    quarter = period / 4
    base = np.arange(6) * period + 1e-9
    swapped = [base, base + 2 * quarter, base + quarter, base + 3 * quarter]
    with pytest.raises(dline_taps.TapsError):
        dline_taps.spacings(swapped, period)
    with pytest.raises(dline_taps.TapsError):
        dline_taps.spacings([base, base + quarter, np.array([]), base + 3 * quarter], period)
    with pytest.raises(dline_taps.TapsError):
        dline_taps.spacings([base, base + quarter, base + 2 * quarter, base + 3 * quarter], -period)


def test_lock_search_steps_by_the_delay_gain(monkeypatch):
    import dline_taps

    period = 1 / 600e6
    lock = 0.61

    # a band whose delay falls a little faster than the assumed gain, and bends
    def fake_delay(vctrl):
        return period - 6.2e-9 * (vctrl - lock) + 40e-9 * (vctrl - lock) ** 2

    tried = []

    def measured_delay(vctrl, signals, level):
        tried.append(vctrl)
        return fake_delay(vctrl)

    monkeypatch.setattr(dline_taps, "simulate", lambda band, vctrl, *args, **kwargs: (vctrl, None, None))
    monkeypatch.setattr(dline_taps, "line_delay", measured_delay)

    got = dline_taps.find_lock(1, period, 0.4, 1.2, 0.615)
    assert abs(fake_delay(got) - period) < 0.5e-12
    assert len(tried) <= 3
    assert tried[1] == pytest.approx(0.615 + (period - fake_delay(0.615)) / dline_taps.DELAY_GAIN)

    # far from lock, the first step stops at its limit
    tried.clear()
    dline_taps.find_lock(1, period, 0.4, 1.2, 0.70)
    assert tried[1] == pytest.approx(0.70 - dline_taps.FIRST_STEP_MAX)


# ---- run lengths sized from the last measurement

def fake_line(delays, runs):
    """run_band stand-in for a line of DELAYS (s) at the three vctrl points. The edge entering at
    0.5, 1.5 and 2.5 periods counts if it leaves tap 8 before the run stops at 2.6 periods."""
    def run_band(band, vdd, folder, periods, start=None):
        runs.append(list(periods))
        rows = []
        for vc, d, p in zip(line.window_points(vdd), delays, periods):
            edges = sum(1 for enters in (0.5, 1.5, 2.5) if enters * p + d < 2.6 * p)
            rows.append((vc, d if edges else float("nan"), 1e-4, p, edges))
        return rows
    return run_band


def test_rerun_periods_from_the_measured_and_the_lost_points():
    rows = [(0.513, 2.0e-9, 0, 1.6e-9, 1), (0.61, float("nan"), 0, 1.5e-9, 0), (0.707, 1.0e-9, 0, 2.5e-9, 2)]
    assert line.next_periods(rows) == pytest.approx([2.5e-9, 4.5e-9, 1.25e-9])


@pytest.mark.parametrize("scale, runs_expected", [(1.0, 1), (0.5, 2), (1.47, 2), (3.0, 2), (9.0, 3)])
def test_band_settles_from_the_typical_guess_at_any_corner(monkeypatch, scale, runs_expected):
    # scale 3: the first run at 2.14 ns loses the 5.13 ns edge, the second at 6.41 ns holds two
    guess = [1.71e-9, 1.21e-9, 1.03e-9]
    delays = [scale * d for d in guess]
    runs = []
    monkeypatch.setattr(line, "run_band", fake_line(delays, runs))
    rows = line.measure_band(0, 1.14, None, guess)
    print(f"line {scale} times the typical delay: periods of each run (ns) "
          + "; ".join(", ".join(f"{p * 1e9:.2f}" for p in run) for run in runs))
    assert [row[1] for row in rows] == pytest.approx(delays)
    assert len(runs) == runs_expected
    assert line.settled(rows)


def test_band_that_never_settles_fails(monkeypatch):
    runs = []
    monkeypatch.setattr(line, "run_band", fake_line([1e-3] * 3, runs))
    with pytest.raises(line.LineError, match="no steady edge pair"):
        line.measure_band(0, 1.14, None, [1.71e-9, 1.21e-9, 1.03e-9])
    assert len(runs) == line.RERUNS + 1
