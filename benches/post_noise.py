"""Idle output noise of caldac at code 2047, as an estimate.

.noise sees the transistors at OUT, but not the calibration terms, because the held gates are
open in the operating point. This script adds the noise that calibration tracks below the
refresh rate and the loop noise frozen at each refresh, and prints the RSS of the three.
"""
import math
import os
import pathlib
import sys

import numpy as np

import caldac_measure as measure

BAND = (20.0, 20e3)
ON_CELLS = 8          # cells on S at code 2047
REFRESH_HZ = 1 / 43e-6  # longest refresh interval of the rotation
RF_AT_HZ = 1e3


# LOOP BANDWIDTH
def closed_loop_bandwidth(frequency, gain):
    """Frequency where a closed-loop gain first falls 3 dB below its low-frequency value."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if frequency.size < 2 or frequency.size != gain.size:
        raise measure.MeasureError("the loop gain needs matching frequency and gain vectors")
    level = gain[0] / math.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if gain[0] <= 0 or len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the loop gain never falls 3 dB inside the run")
    index = below[0]
    f0, f1 = math.log(frequency[index - 1]), math.log(frequency[index])
    g0, g1 = gain[index - 1], gain[index]
    return math.exp(f0 + (level - g0) * (f1 - f0) / (g1 - g0))


def band_density(frequency, density, low, high):
    """Mean-square average of a noise density over low to high, in the density's unit."""
    if not 0 < low < high:
        raise measure.MeasureError(f"band {low} to {high} Hz is empty")
    return measure.band_rms(frequency, density, low, high) / math.sqrt(high - low)


def value_at(frequency, values, at):
    """Value of a spectrum at one frequency, interpolated on a log axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at} Hz lies outside the noise run")
    return float(np.interp(math.log(at), np.log(frequency), values))


# NOISE ESTIMATE
def noise_terms(folder):
    """Each term of the output noise in Vrms, from the three .noise runs of the deck."""
    folder = pathlib.Path(folder)
    out = measure.read_wrdata(folder / "noise_out.txt", ["onoise", "inoise"])
    cal = measure.read_wrdata(folder / "noise_cal.txt", ["onoise", "inoise"])
    track = measure.read_wrdata(folder / "noise_track.txt", ["onoise", "inoise"])

    # transimpedance from S to OUT
    r_f = value_at(out["time"], out["onoise"] / out["inoise"], RF_AT_HZ)

    # tracked by all on-cells at once
    tracked_current = measure.band_rms(track["time"], track["onoise"], *BAND)
    tracked = ON_CELLS * tracked_current * r_f

    # frozen at each refresh, independent per cell
    crossover = closed_loop_bandwidth(track["time"], track["onoise"] / track["inoise"])
    if crossover <= REFRESH_HZ:
        raise measure.MeasureError(f"loop bandwidth {crossover:.4g} Hz is below the refresh rate")
    density = band_density(cal["time"], cal["inoise"], REFRESH_HZ, crossover)
    hold = measure.frozen_hold_term(density, crossover, ON_CELLS, r_f)

    transistors = measure.band_rms(out["time"], out["onoise"], *BAND)
    return {
        "transistors": transistors,
        "tracked": tracked,
        "hold": hold,
        "total": measure.rss(transistors, tracked, hold),
        "r_f": r_f,
        "density": density,
        "crossover": crossover,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        terms = noise_terms(folder)
    except measure.MeasureError as error:
        print(f"post_noise: {error}", file=sys.stderr)
        return 1
    print("noise_uvrms is an estimate: .noise at OUT plus the tracked and frozen calibration terms")
    print(f"transistor_band_uvrms = {terms['transistors'] * 1e6:.4g}")
    print(f"tracked_uvrms = {terms['tracked'] * 1e6:.4g}")
    print(f"hold_uvrms = {terms['hold'] * 1e6:.4g}")
    print(f"r_f_kohm = {terms['r_f'] / 1e3:.5g}")
    print(f"cal_density_pa = {terms['density'] * 1e12:.4g}")
    print(f"loop_bandwidth_hz = {terms['crossover']:.4g}")
    print(f"noise_uvrms = {terms['total'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
