import math
import os
import pathlib
import re
import sys

import numpy as np

import caldac_measure as measure

BAND = (20.0, 20e3)
ON_CELLS = 8              # cells on S at code 2047
REFRESH_HZ = 1 / 43e-6    # longest refresh interval of the rotation
CROSSOVER_HZ = 1.92e6     # wide loop, which the rotation uses too; highest of the three corners
RF_AT_HZ = 1e3
BLOCKS = ("xbias", "xarray", "xdiv", "xota", "xiv")
CONTRIBUTION = re.compile(r"onoise_total_(.+?) = (\S+)$")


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


# DEVICE CONTRIBUTIONS
def device_contributions(path):
    """Integrated output noise of each device, from the summary that .noise writes.

    ngspice lists every device's total and then its parts under the device's
    name plus a suffix, so a name that extends another listed name is a part.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing noise summary")
    values = {}
    for line in path.read_text().splitlines():
        if not line.startswith("onoise_total_"):
            continue
        match = CONTRIBUTION.match(line.strip())
        try:
            values[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise measure.MeasureError(f"{path}: unreadable line '{line.strip()}'") from None
    if not values:
        raise measure.MeasureError(f"{path}: no device in the noise summary")
    devices = {}
    for name, value in values.items():
        prefixes = (name[:index] for index, char in enumerate(name) if char == "_")
        if not any(prefix in values for prefix in prefixes):
            devices[name] = value
    return devices


def block_terms(devices):
    """Output noise of each block, adding its devices' contributions in power."""
    power = {block: 0.0 for block in BLOCKS + ("bench",)}
    for name, value in devices.items():
        parts = name.split(".")
        block = parts[1] if len(parts) > 2 and parts[1] in BLOCKS else "bench"
        power[block] += value * value
    return {block: math.sqrt(total) for block, total in power.items()}


# NOISE ESTIMATE
def noise_terms(folder):
    """Each term of the output noise in Vrms, from the three .noise runs of the deck."""
    folder = pathlib.Path(folder)
    out = measure.read_wrdata(folder / "noise_out.txt", ["onoise", "inoise"])
    vcm = measure.read_wrdata(folder / "noise_vcm.txt", ["onoise", "inoise"])
    cal = measure.read_wrdata(folder / "noise_cal.txt", ["onoise", "inoise"])
    blocks = block_terms(device_contributions(folder / "noise_devices.txt"))

    # transimpedance from S to OUT
    r_f = value_at(out["time"], out["onoise"] / out["inoise"], RF_AT_HZ)

    # VCM reaches OUT one to one, and the other bias lines make up the rest of the bias's share
    vcm_term = measure.band_rms(vcm["time"], vcm["onoise"], *BAND)
    lines = math.sqrt(max(blocks["xbias"] ** 2 - vcm_term ** 2, 0.0))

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
        "vcm": vcm_term,
        "lines": lines,
        "blocks": blocks,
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
    print(f"vcm_uvrms = {terms['vcm'] * 1e6:.4g}")
    print(f"lines_uvrms = {terms['lines'] * 1e6:.4g}")
    for block in BLOCKS:
        print(f"{block[1:]}_uvrms = {terms['blocks'][block] * 1e6:.4g}")
    print(f"tracked_uvrms = {terms['tracked'] * 1e6:.4g}")
    print(f"hold_uvrms = {terms['hold'] * 1e6:.4g}")
    print(f"hold_crossover_mhz = {CROSSOVER_HZ / 1e6:.4g}")
    print(f"r_f_kohm = {terms['r_f'] / 1e3:.5g}")
    print(f"cal_density_pa = {terms['density'] * 1e12:.4g}")
    print(f"noise_uvrms = {terms['total'] * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
