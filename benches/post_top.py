import os
import pathlib
import sys

import caldac_measure as measure

R_F = 10.25e3
I_LSB = 12.5e-6 / 256
CLOCK_PERIOD = 1 / 6.144e6
NAMES = ["out", "ready", "en", "load", "code11", "code0", "i_avdd", "i_dvdd"]


def logic_power_mw():
    """Sequencer power from OpenSTA at the typical Liberty, written by 'make logic-power'."""
    path = pathlib.Path("build/logic/power.txt")
    if not path.is_file():
        raise measure.MeasureError(f"{path}: missing; run 'make logic-power' first")
    for line in path.read_text().splitlines():
        if line.startswith("logic_power_mw ="):
            return float(line.split("=")[1])
    raise measure.MeasureError(f"{path}: no logic_power_mw line")


def main():
    run = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    wave = measure.read_wrdata(run / "top_wave.txt", NAMES)
    time, out = wave["time"], wave["out"]
    threshold = dvdd / 2

    # SEGMENTS AND LEVELS
    enable = measure.crossings(time, wave["en"], threshold)
    ready = measure.crossings(time, wave["ready"], threshold)
    if len(enable) != 1 or len(ready) < 1:
        raise measure.MeasureError("expected one EN edge and a READY edge")
    loads = measure.loaded_codes(wave, threshold)
    segments = measure.segment_levels(time, out, loads, time[-1])
    codes = [segment[0] for segment in segments]
    if codes != [0, 4095, 2047, 2048, 0]:
        raise measure.MeasureError(f"unexpected code sequence {codes}")
    levels = {code: level for code, _, _, level in segments[1:]}

    # WAKE-UP
    # An output that has not settled by the end of the first code-0 segment
    # gives no wake figure, so the wake rows fail, and the offset is printed.
    band = 0.5 * I_LSB * R_F
    try:
        wake = measure.wake_time(time, out, enable[0], ready[0], segments[1][1],
                                 levels[0], band, CLOCK_PERIOD)
    except measure.MeasureError as error:
        print(f"post_top: no wake figure: {error}", file=sys.stderr)
        wake = None
    last_period = measure.mean_between(time, out, segments[1][1] - CLOCK_PERIOD, segments[1][1])

    # LINEARITY AND SWING
    line = measure.linearity(levels)

    # ACTIVE POWER
    start, stop = segments[1][1], time[-1]
    analog = measure.supply_power(time, start, stop, [(vdd, wave["i_avdd"]), (dvdd, wave["i_dvdd"])])
    logic = logic_power_mw()

    print(f"ready_us = {(ready[0] - enable[0]) * 1e6:.4f}")
    if wake is not None:
        print(f"wake_us = {wake * 1e6:.4f}")
    print(f"wake_offset_lsb = {(last_period - levels[0]) / (I_LSB * R_F):.4f}")
    for code in (0, 2047, 2048, 4095):
        print(f"level_{code}_v = {levels[code]:.7f}")
    print(f"inl_2047_lsb = {line['inl_2047']:.4f}")
    print(f"inl_2048_lsb = {line['inl_2048']:.4f}")
    print(f"dnl_carry_lsb = {line['dnl_carry']:.4f}")
    print(f"linearity_lsb = {line['worst']:.4f}")
    print(f"fs_vpp = {measure.full_scale_vpp(levels):.5f}")
    print(f"analog_mw = {analog * 1e3:.4f}")
    print(f"logic_mw = {logic:.4f}")
    print(f"active_mw = {analog * 1e3 + logic:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError) as error:
        print(f"post_top: {error}", file=sys.stderr)
        sys.exit(1)
