import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import caldac_measure as measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# WAVEFORM FILES
def test_read_wrdata_pairs_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 -2\n1e-9 1.5 1e-9 -3\n2e-9 2 2e-9 -4\n")
    wave = measure.read_wrdata(path, ["a", "b"])
    assert wave["time"][-1] == pytest.approx(2e-9)
    assert wave["a"][1] == pytest.approx(1.5)
    assert wave["b"][2] == pytest.approx(-4)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "none.txt", ["a"])


def test_read_wrdata_garbled_file_fails():
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(CASES / "garbled_wave.txt", ["a"])


def test_read_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_not_a_number_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1\n1 nan\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.read_wrdata(path, ["a"])


# EDGES AND AVERAGES
def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1e-3, 10001)
    value = np.sin(2 * math.pi * 1e3 * time)
    rising = measure.crossings(time, value, 0.5, rising=True)
    falling = measure.crossings(time, value, 0.5, rising=False)
    assert rising[0] == pytest.approx(1e-3 / 12, rel=1e-3)
    assert falling[0] == pytest.approx(5e-3 / 12, rel=1e-3)


def test_mean_of_ramp_is_its_midpoint():
    time = np.linspace(0, 1, 101)
    assert measure.mean_between(time, 4 * time, 0.25, 0.75) == pytest.approx(2.0)


def test_mean_outside_run_fails():
    time = np.linspace(0, 1, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_between(time, time, 0.5, 1.5)


# CODE SEGMENTS
def _load_wave(codes, period=1.0, step=0.01):
    time = np.arange(0, period * (len(codes) + 1), step)
    load = np.zeros_like(time)
    high = np.zeros_like(time)
    low = np.zeros_like(time)
    bits = {0: (0, 0), 4095: (1, 1), 2047: (0, 1), 2048: (1, 0)}
    for index, code in enumerate(codes):
        edge = (index + 1) * period
        load[(time > edge - 0.1) & (time < edge + 0.1)] = 1
        window = (time > edge - 0.5) & (time <= edge + 0.5)
        high[window], low[window] = bits[code]
    return {"time": time, "load": load, "code11": high, "code0": low}


def test_loaded_codes_read_back_the_bits():
    wave = _load_wave([0, 4095, 2047, 2048])
    codes = [code for _, code in measure.loaded_codes(wave, 0.5)]
    assert codes == [0, 4095, 2047, 2048]


def test_segment_levels_average_the_last_period():
    time = np.linspace(0, 6, 6001)
    out = np.where(time < 3, 1.0, 2.0)
    out = out + np.where((time >= 1) & (time < 2), 0.5, 0.0)
    loads = [(1.0, 0), (2.0, 0), (3.0, 4095), (4.0, 4095)]
    segments = measure.segment_levels(time, out, loads, 5.0)
    assert [segment[0] for segment in segments] == [0, 4095]
    assert segments[0][3] == pytest.approx(1.0, abs=1e-3)
    assert segments[1][3] == pytest.approx(2.0, abs=1e-3)


# WAKE-UP
def _settling(time, start, tau, step):
    return 1.0 + step * np.exp(-(time - start) / tau) * (time >= start) + step * (time < start)


def test_wake_follows_the_settling():
    time = np.linspace(0, 30e-6, 30001)
    out = _settling(time, 2e-6, 1e-6, 0.1)
    wake = measure.wake_time(time, out, 1e-6, 3e-6, 29e-6, 1.0, 1e-4, 0.1e-6)
    # exp(-t/tau) * 0.1 = 1e-4 at t = 6.9 tau after 2 us
    assert wake == pytest.approx(2e-6 + 6.91e-6 - 1e-6, abs=0.15e-6)


def test_wake_waits_for_ready():
    time = np.linspace(0, 30e-6, 30001)
    out = _settling(time, 2e-6, 1e-6, 0.1)
    wake = measure.wake_time(time, out, 1e-6, 20e-6, 29e-6, 1.0, 1e-4, 0.1e-6)
    assert wake == pytest.approx(19e-6)


def test_wake_never_settled_fails():
    time = np.linspace(0, 30e-6, 3001)
    out = np.ones_like(time) * 1.1
    with pytest.raises(measure.MeasureError, match="outside the band"):
        measure.wake_time(time, out, 1e-6, 3e-6, 29e-6, 1.0, 1e-4, 0.1e-6)


def test_wake_without_ready_fails():
    time = np.linspace(0, 30e-6, 3001)
    with pytest.raises(measure.MeasureError, match="READY"):
        measure.wake_time(time, np.ones_like(time), 1e-6, 31e-6, 29e-6, 1.0, 1e-4, 0.1e-6)


# STATIC LINEARITY
def _levels(inl_2047=0.0, inl_2048=0.0, lsb=0.5e-3, offset=0.5):
    return {0: offset, 4095: offset + 4095 * lsb,
            2047: offset + (2047 + inl_2047) * lsb, 2048: offset + (2048 + inl_2048) * lsb}


def test_linearity_known_answer():
    result = measure.linearity(_levels(inl_2047=0.3, inl_2048=-0.1))
    assert result["lsb_v"] == pytest.approx(0.5e-3)
    assert result["inl_2047"] == pytest.approx(0.3)
    assert result["inl_2048"] == pytest.approx(-0.1)
    assert result["dnl_carry"] == pytest.approx(-0.4)
    assert result["worst"] == pytest.approx(0.4)


def test_linearity_worst_in_both_orders():
    assert measure.linearity(_levels(inl_2047=0.45, inl_2048=0.4))["worst"] == pytest.approx(0.45)
    assert measure.linearity(_levels(inl_2047=0.4, inl_2048=0.45))["worst"] == pytest.approx(0.45)


def test_linearity_missing_code_fails():
    levels = _levels()
    del levels[2048]
    with pytest.raises(measure.MeasureError, match="2048"):
        measure.linearity(levels)


def test_full_scale_sign_follows_polarity():
    rising = _levels(lsb=0.5e-3)
    assert measure.full_scale_vpp(rising) == pytest.approx(2.048)
    falling = _levels(lsb=-0.5e-3)
    assert measure.full_scale_vpp(falling) == pytest.approx(-2.048)


# POWER
def test_supply_power_counts_delivered_current():
    time = np.linspace(0, 1, 11)
    supplies = [(3.3, -1e-3 * np.ones_like(time)), (1.2, -0.5e-3 * np.ones_like(time))]
    assert measure.supply_power(time, 0, 1, supplies) == pytest.approx(3.9e-3)


# CELL SPREAD
def test_spread_known_sigma():
    errors = np.array([-1, 0, 1, 0, 0]) * 1e-3
    # sample sigma 0.7071 mV over 100 kOhm is 7.071 nA, 0.0566 % of 12.5 uA
    assert measure.spread_pct(errors, 100e3, 12.5e-6) == pytest.approx(0.05657, rel=1e-3)


def test_spread_too_few_cells_fails():
    with pytest.raises(measure.MeasureError, match="at least 3"):
        measure.spread_pct([1e-3, 2e-3], 100e3, 12.5e-6)


def test_spread_not_a_number_fails():
    with pytest.raises(measure.MeasureError):
        measure.spread_pct([1e-3, float("nan"), 2e-3], 100e3, 12.5e-6)


# NOISE
def test_band_rms_of_white_noise():
    frequency = np.linspace(10, 30e3, 30000)
    density = np.full_like(frequency, 100e-9)
    expected = 100e-9 * math.sqrt(20e3 - 20)
    assert measure.band_rms(frequency, density, 20, 20e3) == pytest.approx(expected, rel=1e-3)


def test_band_rms_empty_band_fails():
    with pytest.raises(measure.MeasureError):
        measure.band_rms(np.array([1.0, 2.0]), np.array([1.0, 1.0]), 20, 20e3)


def test_frozen_hold_term_known_answer():
    # 1 pA/rtHz at 0.5 MHz: 0.8862 nA per cell, times sqrt(8) and 10.25 kOhm
    assert measure.frozen_hold_term(1e-12, 0.5e6, 8, 10.25e3) == pytest.approx(25.69e-6, rel=1e-3)


def test_rss():
    assert measure.rss(3, 4) == pytest.approx(5)


# MEASURE-PHASE READOUTS
def _slot_wave(errors, order, period=1.0, slot=4, step=0.01):
    """Cells enter CAL in the given order, after a preset that raises every trk.

    A slot is a measure clock, two tracking clocks and a hold clock.
    """
    count = len(errors)
    time = np.arange(0, period * slot * (len(order) + 2), step)
    wave = {"time": time, "preset": np.zeros_like(time), "vcmc": np.full_like(time, 1.5)}
    wave["cal"] = np.full_like(time, 1.5)
    for cell in range(count):
        wave[f"cal{cell}"] = np.zeros_like(time)
        wave[f"trk{cell}"] = ((time >= 0.5 * period) & (time < 2.5 * period)).astype(float)
    wave["preset"][time < 2.5 * period] = 1
    for index, cell in enumerate(order):
        start = (index + 1) * slot * period
        inside = (time >= start) & (time < start + slot * period)
        wave[f"cal{cell}"][inside] = 1
        measure_clock = (time >= start) & (time < start + period)
        tracking = (time >= start + period) & (time < start + (slot - 1) * period)
        hold_clock = (time >= start + (slot - 1) * period) & (time < start + slot * period)
        wave[f"trk{cell}"][tracking] = 1
        wave["preset"][measure_clock | hold_clock] = 1
        wave["cal"][measure_clock] = 1.5 + errors[cell]
        wave["cal"][hold_clock] = 1.5 - 10 * errors[cell]
    return wave


def test_readouts_take_the_measure_clock_only():
    errors = [1e-3, -2e-3, 0.5e-3]
    readouts = measure.measure_phase_readouts(_slot_wave(errors, [0, 1, 2]), 3, 0.5, 1.0)
    assert [cell for _, cell, _ in readouts] == [0, 1, 2]
    assert [volts for _, _, volts in readouts] == pytest.approx(errors, rel=1e-3)


def test_readouts_of_a_cell_in_two_slots_in_a_row():
    errors = [1e-3, -2e-3]
    readouts = measure.measure_phase_readouts(_slot_wave(errors, [0, 1, 1, 0]), 2, 0.5, 1.0)
    assert [cell for _, cell, _ in readouts] == [0, 1, 1, 0]
    assert readouts[2][2] == pytest.approx(-2e-3, rel=1e-3)


def test_readouts_without_a_measure_clock_fail():
    wave = _slot_wave([1e-3, 2e-3], [0, 1])
    wave["preset"][:] = 0
    with pytest.raises(measure.MeasureError, match="without a measure clock"):
        measure.measure_phase_readouts(wave, 2, 0.5, 1.0)


def test_hold_readouts_take_the_hold_clock_only():
    errors = [1e-3, -2e-3, 0.5e-3]
    readouts = measure.hold_phase_readouts(_slot_wave(errors, [2, 0, 1]), 3, 0.5, 1.0)
    assert [cell for _, cell, _ in readouts] == [2, 0, 1]
    assert [volts for _, _, volts in readouts] == pytest.approx(
        [-10 * errors[2], -10 * errors[0], -10 * errors[1]], rel=1e-3)


def test_hold_readouts_leave_out_the_preset():
    readouts = measure.hold_phase_readouts(_slot_wave([1e-3, 2e-3], [1]), 2, 0.5, 1.0)
    assert [cell for _, cell, _ in readouts] == [1]


def test_hold_readouts_without_a_hold_clock_fail():
    wave = _slot_wave([1e-3, 2e-3], [0, 1])
    wave["cal0"][:] = 0
    with pytest.raises(measure.MeasureError, match="without a hold clock"):
        measure.hold_phase_readouts(wave, 2, 0.5, 1.0)


def test_pass_readouts_need_every_cell_once():
    readouts = [(0.0, 0, 1.0), (1.0, 1, 2.0), (2.0, 1, 3.0)]
    with pytest.raises(measure.MeasureError, match="one readout of each"):
        measure.pass_readouts(readouts, 0, 3)
    assert measure.pass_readouts(readouts[:2], 0, 2) == [1.0, 2.0]
