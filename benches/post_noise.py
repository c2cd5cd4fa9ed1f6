import math
import os
import pathlib
import sys

import numpy as np

import caldac_measure as measure

BAND = (20.0, 20e3)
ON_CELLS = 8              # cells on S at code 2047
REFRESH_HZ = 1 / 43e-6    # longest refresh interval of the rotation
CROSSOVER_HZ = 1.92e6     # wide loop, which the rotation uses too; highest of the three corners
RF_AT_HZ = 1e3


# SPECTRA
def band_density(frequency, density, low, high):
    """Mean-square average of a noise density over the points from low to high."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise measure.MeasureError(f"the noise run has fewer than two points between {low} and {high} Hz")
    band = frequency[inside]
    power = np.trapezoid(density[inside] ** 2, band)
    return math.sqrt(float(power) / (band[-1] - band[0]))


def value_at(frequency, values, at):
    """Value of a spectrum at one frequency, interpolated on a log axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at} Hz lies outside the noise run")
    return float(np.interp(math.log(at), np.log(frequency), values))


# NOISE ESTIMATE
def noise_terms(folder):
    """Each term of the output noise in Vrms, from the two .noise runs of the deck."""
    folder = pathlib.Path(folder)
    out = measure.read_wrdata(folder / "noise_out.txt", ["onoise", "inoise"])
    cal = measure.read_wrdata(folder / "noise_cal.txt", ["onoise", "inoise"])

    # transimpedance from S to OUT
    r_f = value_at(out["time"], out["onoise"] / out["inoise"], RF_AT_HZ)

    # tracked by every on-cell at once
    # The density at CAL holds cell 0's own noise as well as IREF's and R_cal's, which
    # overstates this term, because calibration removes a cell's own noise below the refresh rate.
    tracked = ON_CELLS * measure.band_rms(cal["time"], cal["inoise"], *BAND) * r_f

    # frozen at each refresh, independent per cell
    density = band_density(cal["time"], cal["inoise"], REFRESH_HZ, CROSSOVER_HZ)
    hold = measure.frozen_hold_term(density, CROSSOVER_HZ, ON_CELLS, r_f)

    transistors = measure.band_rms(out["time"], out["onoise"], *BAND)
    return {
        "transistors": transistors,
        "tracked": tracked,
        "hold": hold,
        "total": measure.rss(transistors, tracked, hold),
        "r_f": r_f,
        "density": density,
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
    print(f"noise_uvrms = {terms['total'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
