import os
import pathlib
import sys

import numpy as np

import caldac_measure as measure

CLOCK_PERIOD = 1 / 6.144e6
DELAY = 20e-6
PERIODS = 16  # one LOAD period, because LOAD keeps pulsing in power-down
NAMES = ["en", "pd_n", "logic_pd_n", "i_avdd", "i_dvdd", "i_logic"]


def enable_fall(wave):
    """Time at which EN falls, after the one active stretch that both sequencers followed."""
    time = wave["time"]
    threshold = 0.5 * (wave["en"].max() + wave["en"].min())
    rises = measure.crossings(time, wave["en"], threshold, rising=True)
    falls = measure.crossings(time, wave["en"], threshold, rising=False)
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(
            f"expected EN to rise once and then fall once, found {len(rises)} rising and {len(falls)} falling edges")
    for name in ("pd_n", "logic_pd_n"):
        up = measure.crossings(time, wave[name], threshold, rising=True)
        down = measure.crossings(time, wave[name], threshold, rising=False)
        if len(up) != 1 or len(down) != 1 or not rises[0] < up[0] < falls[0] < down[0]:
            raise measure.MeasureError(f"{name} did not follow EN into the active state and back to power-down")
    return float(falls[0])


def shares(wave):
    """Currents drawn from AVDD, the converter's DVDD and the logic's DVDD, averaged in amperes."""
    stop = enable_fall(wave) + DELAY
    start = stop - PERIODS * CLOCK_PERIOD
    time = wave["time"]
    # ngspice gives a supplying source a negative current.
    drawn = {name: -measure.mean_between(time, wave[name], start, stop)
             for name in ("i_avdd", "i_dvdd", "i_logic")}
    analog = drawn["i_avdd"] + drawn["i_dvdd"]
    return {
        "avdd": drawn["i_avdd"],
        "dvdd": drawn["i_dvdd"] + drawn["i_logic"],
        "analog": analog,
        "logic": drawn["i_logic"],
        "total": analog + drawn["i_logic"],
    }


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    wave = measure.read_wrdata(run / "pdown_wave.txt", NAMES)
    current = shares(wave)
    if not np.isfinite(list(current.values())).all():
        raise measure.MeasureError("a supply current is not a number")

    print(f"pd_avdd_ua = {current['avdd'] * 1e6:.4f}")
    print(f"pd_dvdd_ua = {current['dvdd'] * 1e6:.4f}")
    print(f"pd_analog_ua = {current['analog'] * 1e6:.4f}")
    print(f"pd_logic_ua = {current['logic'] * 1e6:.4f}")
    print(f"pd_ua = {current['total'] * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"post_pdown: {error}", file=sys.stderr)
        sys.exit(1)
