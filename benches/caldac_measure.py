import math
import pathlib

import numpy as np

CODE_OF_BITS = {(0, 0): 0, (1, 1): 4095, (0, 1): 2047, (1, 0): 2048}


class MeasureError(Exception):
    """A bench output that cannot be measured."""


# WAVEFORM FILES
def read_wrdata(path, names):
    """Read an ngspice wrdata file holding one (time, value) column pair per name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing waveform file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(
            f"{path}: expected {2 * len(names)} columns for {len(names)} vectors, "
            f"found {table.shape[1]} columns in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: waveform holds a value that is not a number")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    wave = {"time": time}
    for index, name in enumerate(names):
        wave[name] = table[:, 2 * index + 1]
    return wave


# EDGES AND AVERAGES
def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, interpolated."""
    above = value > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[hits], time[hits + 1]
    v0, v1 = value[hits], value[hits + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def mean_between(time, value, start, stop):
    """Time average of value over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"averaging window {start:.4g} to {stop:.4g} s lies outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


# CODE SEGMENTS
def loaded_codes(wave, threshold):
    """Code taken at every rising LOAD edge, read back from the CODE11 and CODE0 pins."""
    edges = crossings(wave["time"], wave["load"], threshold)
    if len(edges) == 0:
        raise MeasureError("no LOAD edge in the run")
    loads = []
    for edge in edges:
        bits = tuple(int(np.interp(edge, wave["time"], wave[name]) > threshold)
                     for name in ("code11", "code0"))
        loads.append((float(edge), CODE_OF_BITS[bits]))
    return loads


def segment_levels(time, out, loads, stop):
    """Mean output over the last load period of each run of equal codes.

    Returns (code, first load time, end time, level) for every run, in order.
    """
    segments = []
    index = 0
    while index < len(loads):
        code = loads[index][1]
        last = index
        while last + 1 < len(loads) and loads[last + 1][1] == code:
            last += 1
        end = loads[last + 1][0] if last + 1 < len(loads) else stop
        if last == index and index > 0:
            raise MeasureError(f"code {code} was held for one load period only")
        level = mean_between(time, out, loads[last][0], end)
        segments.append((code, loads[index][0], end, level))
        index = last + 1
    return segments


# WAKE-UP
def wake_time(time, out, enable, ready, stop, settled, band, period):
    """Time from enable until READY is high and every clock-period mean of OUT
    stays within band of the settled level, up to stop."""
    if not enable < ready < stop:
        raise MeasureError(f"READY at {ready * 1e6:.3f} us is not inside the first code segment")
    starts = np.arange(enable, stop - period, period)
    if len(starts) == 0:
        raise MeasureError("the first code segment is shorter than a clock period")
    means = np.array([mean_between(time, out, start, start + period) for start in starts])
    outside = np.nonzero(np.abs(means - settled) > band)[0]
    if len(outside) and outside[-1] == len(starts) - 1:
        raise MeasureError("OUT is still outside the band at the end of the first code segment")
    settled_from = starts[outside[-1]] + period if len(outside) else enable
    return max(settled_from, ready) - enable


# STATIC LINEARITY
def linearity(levels):
    """INL at codes 2047 and 2048 against the line through 0 and 4095, and DNL at the major carry, in LSB."""
    for code in (0, 2047, 2048, 4095):
        if code not in levels:
            raise MeasureError(f"no level for code {code}")
    lsb = (levels[4095] - levels[0]) / 4095
    if lsb == 0:
        raise MeasureError("codes 0 and 4095 give the same level")
    inl = {code: (levels[code] - levels[0]) / lsb - code for code in (2047, 2048)}
    dnl = (levels[2048] - levels[2047]) / lsb - 1
    worst = max(abs(inl[2047]), abs(inl[2048]), abs(dnl))
    return {"lsb_v": lsb, "inl_2047": inl[2047], "inl_2048": inl[2048], "dnl_carry": dnl, "worst": worst}


def full_scale_vpp(levels):
    """Full-scale span, (V(4095) - V(0)) * 4096 / 4095; negative if OUT falls with CODE."""
    return (levels[4095] - levels[0]) * 4096 / 4095


# POWER
def supply_power(time, start, stop, supplies):
    """Mean power drawn from voltage sources, given as (volts, branch current) pairs.

    ngspice gives a source's branch current flowing into its positive node, so a
    supply that delivers power shows a negative current.
    """
    return sum(-volts * mean_between(time, current, start, stop) for volts, current in supplies)


# CELL SPREAD
def spread_pct(errors_volts, r_cal, unit_current):
    """1-sigma spread of cell errors, read as volts across R_cal, in % of the unit current."""
    errors = np.asarray(errors_volts, dtype=float)
    if errors.size < 3:
        raise MeasureError(f"spread needs at least 3 cells, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a cell readout is not a number")
    if r_cal <= 0 or unit_current <= 0:
        raise MeasureError("R_cal and the unit current must be positive")
    return float(np.std(errors / r_cal, ddof=1) / unit_current * 100)


# NOISE
def band_rms(frequency, density, low, high):
    """RMS of a noise density (per root hertz) integrated from low to high."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the noise run has fewer than two points between {low} and {high} Hz")
    return math.sqrt(float(np.trapezoid(density[inside] ** 2, frequency[inside])))


def frozen_hold_term(current_density, crossover_hz, cells, r_f):
    """Output RMS of the loop noise frozen on the hold capacitors.

    Each refresh samples the loop's current noise through a first-order loop of
    the given crossover, sqrt(S_I * pi / 2 * f_c); the on-cells hold independent
    samples, so they add in power, and the error stays in band for a whole pass.
    """
    per_cell = math.sqrt(current_density ** 2 * math.pi / 2 * crossover_hz)
    return per_cell * math.sqrt(cells) * r_f


def rss(*terms):
    """Root sum of squares."""
    return math.sqrt(sum(term * term for term in terms))


def _slot_readouts(wave, cells, threshold, period, measure_clock):
    """V(CAL) - V(VCMC) in the clock next to every lone trk pulse, as (time, cell, volts).

    measure_clock picks the clock before trk rises; otherwise the clock after
    it falls. A pulse that other cells' trk share (PRESET) is left out. The
    reading is the mean over the second half of the clock, after the
    switching edge has settled.
    """
    time = wave["time"]
    tracking = np.array([wave[f"trk{cell}"] > threshold for cell in range(cells)])
    difference = wave["cal"] - wave["vcmc"]
    phase = "trk rose without a measure clock before it" if measure_clock else \
        "trk fell without a hold clock after it"
    readouts = []
    for cell in range(cells):
        for edge in crossings(time, wave[f"trk{cell}"], threshold, rising=measure_clock):
            if measure_clock:
                start, stop, inside = edge - 0.5 * period, edge - 0.05 * period, edge + 0.1 * period
            else:
                start, stop, inside = edge + 0.5 * period, edge + 0.95 * period, edge - 0.1 * period
            if start < time[0] or stop > time[-1]:
                continue
            index = np.searchsorted(time, inside)
            if index >= len(time) or np.count_nonzero(tracking[:, index]) != 1:
                continue
            middle = 0.5 * (start + stop)
            if (np.interp(middle, time, wave[f"cal{cell}"]) < threshold
                    or np.interp(middle, time, wave["preset"]) < threshold):
                raise MeasureError(f"cell {cell} at {edge * 1e6:.3f} us: {phase}")
            readouts.append((float(edge), cell, mean_between(time, difference, start, stop)))
    return sorted(readouts)


def measure_phase_readouts(wave, cells, threshold, period):
    """Readouts of every measure clock: the cell in CAL and preset high, before
    its trk rises, so each reads the trim that the cell brought into the slot."""
    return _slot_readouts(wave, cells, threshold, period, measure_clock=True)


def hold_phase_readouts(wave, cells, threshold, period):
    """Readouts of every hold clock: the cell still in CAL and preset high,
    after its trk falls, so each reads the trim just held."""
    return _slot_readouts(wave, cells, threshold, period, measure_clock=False)


def pass_readouts(readouts, first, cells):
    """The cells' readouts of one pass: the next `cells` readouts from index first, each cell once."""
    chosen = readouts[first:first + cells]
    if len(chosen) != cells or len({cell for _, cell, _ in chosen}) != cells:
        raise MeasureError(f"expected one readout of each of {cells} cells from readout {first}, "
                           f"found {len(chosen)} readouts")
    return [volts for _, _, volts in chosen]
