import os
import pathlib
import sys

import numpy as np

import caldac_measure as measure

CELLS = 17
UNIT_CURRENT = 12.5e-6
CLOCK_PERIOD = 1 / 6.144e6
REPLICA_CURRENT = 1e-6
NAMES = (["rrep", "ready", "preset", "cal", "vcmc"] + [f"cal{cell}" for cell in range(CELLS)]
         + [f"trk{cell}" for cell in range(CELLS)])


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    wave = measure.read_wrdata(run / "spread_wave.txt", NAMES)
    threshold = dvdd / 2
    r_cal = float(np.mean(wave["rrep"])) / REPLICA_CURRENT

    # READOUTS
    # The burst's measure clocks read each cell with its trim still at VTRIM0,
    # and the rotation's hold clocks read each trim just held.
    ready = measure.crossings(wave["time"], wave["ready"], threshold)
    if len(ready) == 0:
        raise measure.MeasureError("READY never rose")
    measured = measure.measure_phase_readouts(wave, CELLS, threshold, CLOCK_PERIOD)
    held = measure.hold_phase_readouts(wave, CELLS, threshold, CLOCK_PERIOD)
    burst = [item for item in measured if item[0] < ready[0]]
    rotation = [item for item in held if item[0] >= ready[0]]
    uncal = measure.pass_readouts(burst, 0, CELLS)
    calibrated = measure.pass_readouts(rotation, 0, CELLS)

    print(f"r_cal_ohm = {r_cal:.2f}")
    print(f"uncal_spread_pct = {measure.spread_pct(uncal, r_cal, UNIT_CURRENT):.5f}")
    print(f"cal_spread_pct = {measure.spread_pct(calibrated, r_cal, UNIT_CURRENT):.5f}")
    worst = float(np.max(np.abs(np.array(calibrated) - np.mean(calibrated))))
    print(f"cal_worst_cell_pct = {worst / r_cal / UNIT_CURRENT * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"post_spread: {error}", file=sys.stderr)
        sys.exit(1)
