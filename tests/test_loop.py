"""Known-answer tests of the loop bench's figures."""

import numpy as np
import pytest

import loop
import measure
import spice

VDD = 1.2
FREF = 600e6
PERIOD = 1 / FREF


def clock(t, delays, duty=0.5):
    """A clock whose rising edge n is delayed by delays[n] (seconds), with 20 ps ramps."""
    v = np.zeros_like(t)
    for n, d in enumerate(delays):
        start = n * PERIOD + d
        ramp_up = np.clip((t - start) / 20e-12, 0, 1)
        ramp_down = np.clip((t - start - duty * PERIOD) / 20e-12, 0, 1)
        v = np.maximum(v, (ramp_up - ramp_down) * VDD)
    return v


def synthetic(errors_ps, tap3_share=0.375, spacing_ps=(0, 0, 0, 0), current=5e-3):
    cycles = len(errors_ps)
    t = np.arange(0, (cycles + 1) * PERIOD, 2e-12)
    start = 2 * PERIOD
    wave = {"time": t}
    wave["v(ref)"] = clock(t, [start] * cycles)
    wave["v(tap8)"] = clock(t, [start + e * 1e-12 for e in errors_ps])
    wave["v(tap3)"] = clock(t, [start + tap3_share * PERIOD] * cycles)
    offsets = np.cumsum([0] + list(spacing_ps[:3])) * 1e-12
    for p, off in zip((0, 90, 180, 270), offsets):
        wave[f"v(out{p})"] = clock(t, [start + p / 360 * PERIOD + off] * cycles)
    wave["i(VDD)"] = -np.full_like(t, current)
    return wave


def test_lock_spe_and_power_from_a_known_settling():
    errors = [200, 150, 100, 60, 30, 20, 10, 5] + [10] * 60
    fig = loop.loop_figures(synthetic(errors), FREF, VDD, t_enable=PERIOD)
    assert fig["no_lock"] is None
    assert fig["offset_ps"] == pytest.approx(10, abs=0.5)
    assert fig["lock_cycles"] == 4
    assert fig["spe_ps"] == pytest.approx(10.25, abs=0.5)
    assert fig["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_sign_of_the_error_does_not_change_lock():
    errors = [-200, -150, -100, -60, -30] + [-10] * 60
    fig = loop.loop_figures(synthetic(errors), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] == 4
    assert fig["spe_ps"] == pytest.approx(10.0, abs=0.5)


def test_spacing_error_lands_on_the_right_pair():
    wave = synthetic([5] * 60, spacing_ps=(12, -7, 0, 0))
    fig = loop.loop_figures(wave, FREF, VDD, t_enable=PERIOD)
    assert fig["spacing_ps"] == pytest.approx([12, 7, 0, 5], abs=0.5)
    assert fig["duty_pct"] == pytest.approx([50] * 4, abs=0.1)


def test_harmonic_lock_gives_no_lock_figure():
    fig = loop.loop_figures(synthetic([5] * 60, tap3_share=0.75), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] is None and fig["spe_ps"] is None
    assert "harmonic" in fig["no_lock"]


def test_no_lock_and_short_lock_give_no_lock_figure():
    fig = loop.loop_figures(synthetic([-60] * 60), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] is None and "no lock" in fig["no_lock"]
    assert fig["offset_ps"] == pytest.approx(-60, abs=0.5)
    fig = loop.loop_figures(synthetic([100] * 40 + [0] * 20), FREF, VDD, t_enable=PERIOD)
    assert fig["lock_cycles"] is None and "fewer than 32" in fig["no_lock"]
    assert fig["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_too_short_a_run_fails():
    with pytest.raises(measure.MeasureError, match="reference edges"):
        loop.loop_figures(synthetic([5] * 30), FREF, VDD, t_enable=PERIOD)


def test_missing_waveform_fails():
    wave = synthetic([5] * 60)
    del wave["v(tap3)"]
    with pytest.raises(KeyError):
        loop.loop_figures(wave, FREF, VDD, t_enable=PERIOD)


# ---- two-run form

def line_wave(delay, period=PERIOD, cycles=8, duty=0.5, step=2e-12):
    """ref and taps 3, 5 and 8 of a line whose rising and falling edges take DELAY to tap 8."""
    t = np.arange(0, (cycles + 3) * period, step)
    wave = {"time": t, "v(ref)": clock(t, [0.0] * cycles, duty)}
    for tap in (3, 5, 8):
        wave[f"v(tap{tap})"] = clock(t, [tap * delay / 8] * cycles, duty)
    return wave


@pytest.mark.parametrize("delay", [0.8 * PERIOD, 1.5 * PERIOD, 2.2 * PERIOD])
def test_line_delay_pairs_edges_beyond_a_period(delay):
    wave = line_wave(delay)
    for edge in ("rise", "fall"):
        d = loop.line_delays(wave["time"], wave["v(ref)"], wave["v(tap3)"], wave["v(tap5)"], wave["v(tap8)"],
                             VDD / 2, edge, 3 * PERIOD, 7 * PERIOD)
        assert d == pytest.approx(delay, abs=1e-12)


def test_line_delay_without_edges_fails():
    wave = line_wave(PERIOD)
    with pytest.raises(measure.MeasureError):
        loop.line_delays(wave["time"], wave["v(ref)"], wave["v(tap3)"], wave["v(tap5)"], wave["v(tap8)"],
                         VDD / 2, "rise", 20 * PERIOD, 21 * PERIOD)


def test_band_follows_the_table_at_each_threshold():
    table = [16, 18, 20, 24, 28, 33, 40]
    assert loop.phase.band_pick(15, table) == 0
    assert loop.phase.band_pick(16, table) == 1
    assert loop.phase.band_pick(32, table) == 5
    assert loop.phase.band_pick(33, table) == 6
    assert loop.phase.band_pick(63, table) == 7


def test_shipped_table_is_read_from_the_controller():
    table = loop.band_thresholds()
    assert len(table) == 7 and table == sorted(table)


def test_transistor_rows_give_the_correction_of_a_known_pump():
    # tap 8 late by 20 ps, then each cycle vctrl rises by 1 mV; the line loses 5 ps per mV
    cycles = 8
    t = np.arange(0, (cycles + 1) * PERIOD, 2e-12)
    ref_delays = [0.0] * cycles
    wave = {"time": t, "v(ref)": clock(t, ref_delays), "v(tap8)": clock(t, [20e-12] * cycles)}
    wave["v(vctrl)"] = 0.6 + 1e-3 * np.floor(t / PERIOD + 0.05)
    fit = {"vctrl": [0.5, 0.6, 0.7], "rise_s": np.array([2.5e-9, 2.0e-9, 1.5e-9])}
    rows = loop.transistor_figures(wave, FREF, VDD, fit)
    assert rows[:, 0] == pytest.approx(20e-12, abs=0.5e-12)
    assert rows[:, 1] == pytest.approx(1e-3, abs=1e-6)
    assert rows[:, 2] == pytest.approx(-5e-12, abs=0.1e-12)


def test_node_values_leave_out_source_driven_nodes(tmp_path):
    path = tmp_path / "preset.txt"
    path.write_text("time v(vctrl) v(xcp.vr) v(q12) v(run_a) vdd#branch\n0 0.6 0.5 1.2 0 1e-3\n1e-9 0.62 0.51 1.2 1.2 1e-3\n")
    values = loop.last_node_values(path)
    assert values == {"vctrl": 0.62, "xcp.vr": 0.51}


def test_node_values_without_vctrl_fail(tmp_path):
    path = tmp_path / "preset.txt"
    path.write_text("time v(xcp.vr)\n0 0.5\n")
    with pytest.raises(spice.SpiceError):
        loop.last_node_values(path)
