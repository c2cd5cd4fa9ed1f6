import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

import caldac_measure as measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
CLOCK_PERIOD = 1 / 6.144e6
PERIODS = 16  # one LOAD period, because LOAD keeps pulsing in power-down

# The logic's window opens 0.3 us after EN falls and not 20 us. Its current is
# flat from the first LOAD period after the clock gate closes, and each
# microsecond of the cell deck costs about 100 CPU seconds.
CONVERTER_DELAY = 20e-6
LOGIC_DELAY = 0.3e-6

CONVERTER_DECK = ROOT / "benches" / "pdown_converter.sp"
LOGIC_DECK = ROOT / "benches" / "pdown_logic.sp"
CONVERTER_NAMES = ["en", "pd_n", "cal0", "bias_ok", "i_avdd", "i_dvdd"]
LOGIC_NAMES = ["en", "pd_n", "i_dvdd"]

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I | re.M)
# ngspice lowercases a model's string parameters, so d_cosim would miss a path with capitals.
# The sequencer's image is reached through a link in the run folder instead.
COSIM = "$ROOT/build/rtl/caldac_seq.vvp"
COSIM_LINK = "cosim_seq.vvp"
# A failed operating point falls back to a transient one, which can leave latches
# metastable, so that counts as a failure too. A singular matrix on the first
# Newton attempt is not one: gmin stepping follows and reports its own failure.
FAILURES = re.compile(r"timestep too small|simulation\(s\) aborted|transient op started|"
                      r"unable to open|mismatched xspice/co-simulator|"
                      r"transient op failed|^\s*error\b|\berror:|no such vector", re.I | re.M)


class BenchError(Exception):
    """A deck that did not run to its end."""


# DECKS
def expand(text, variables):
    """Deck text with $NAME variables replaced. An included file that uses a
    variable itself is copied in, because ngspice reads it as it stands."""
    def substitute(value):
        value = value.replace(COSIM, COSIM_LINK)
        for name, path in variables.items():
            value = value.replace(f"${name}", str(path))
        return value

    def include(match):
        path = substitute(match.group(1))
        if "$" in path:
            raise BenchError(f"unknown variable in '.include {match.group(1)}'")
        path = pathlib.Path(path)
        if not path.is_file():
            raise BenchError(f"{path}: missing include")
        inner = path.read_text()
        if not any(f"${name}" in inner for name in variables):
            return f".include {path}"
        return f"* {path}\n" + substitute(inner)

    title, _, body = text.partition("\n")
    return title + "\n" + substitute(INCLUDE.sub(include, body))


def check_log(path):
    """Raise unless the ngspice log exists and reports no failure."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing simulation log")
    found = FAILURES.search(path.read_text(errors="replace"))
    if found:
        raise BenchError(f"{path.name}: '{found.group(0).strip()}'")


def simulate(deck, directory, variables):
    """Run one deck in directory with ngspice; return its CPU seconds."""
    name = deck.stem
    run = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    run.write_text(expand(deck.read_text(), variables))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "-o", log.name, run.name], cwd=directory,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    try:
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}")
        check_log(log)
    except BenchError as error:
        raise BenchError(f"{error} after {cpu:.0f} CPU seconds") from None
    return cpu


# EDGES
def edges(wave, name, threshold):
    time = wave["time"]
    return (measure.crossings(time, wave[name], threshold, rising=True),
            measure.crossings(time, wave[name], threshold, rising=False))


def enable_fall(wave):
    """Times at which EN rose, pd_n rose and EN fell, after checking that pd_n
    followed EN into the active state and back to power-down."""
    threshold = 0.5 * (wave["en"].max() + wave["en"].min())
    en_up, en_down = edges(wave, "en", threshold)
    if len(en_up) != 1 or len(en_down) != 1 or en_down[0] <= en_up[0]:
        raise measure.MeasureError(
            f"expected EN to rise once and then fall once, found {len(en_up)} rising "
            f"and {len(en_down)} falling edges")
    pd_up, pd_down = edges(wave, "pd_n", threshold)
    if len(pd_up) != 1 or len(pd_down) != 1 or not en_up[0] < pd_up[0] < en_down[0] < pd_down[0]:
        raise measure.MeasureError(
            f"pd_n did not follow EN into the active state and back to power-down "
            f"(EN {format_times(en_up)} up, {format_times(en_down)} down; "
            f"pd_n {format_times(pd_up)} up, {format_times(pd_down)} down)")
    return float(en_up[0]), float(pd_up[0]), float(en_down[0])


def format_times(times):
    return "at " + ", ".join(f"{time * 1e6:.3f}" for time in times) + " us" if len(times) else "never"


def window(fall, delay):
    start = fall + delay
    return start, start + PERIODS * CLOCK_PERIOD


def drawn(wave, name, start, stop):
    """Mean current drawn from a supply; ngspice gives a supplying source a negative current."""
    return -measure.mean_between(wave["time"], wave[name], start, stop)


# CURRENTS
def converter_currents(wave):
    """AVDD and DVDD currents of the converter, in amperes, after checking
    that the burst had begun (cal0 high) before EN fell."""
    _, pd_up, fall = enable_fall(wave)
    threshold = 0.5 * (wave["en"].max() + wave["en"].min())
    cal_up, _ = edges(wave, "cal0", threshold)
    if not np.any((cal_up > pd_up) & (cal_up < fall)):
        raise measure.MeasureError("the burst did not begin before EN fell (cal0 never rose)")
    start, stop = window(fall, CONVERTER_DELAY)
    return {"avdd": drawn(wave, "i_avdd", start, stop), "dvdd": drawn(wave, "i_dvdd", start, stop)}


def logic_current(wave):
    """DVDD current of the standard-cell sequencer, in amperes."""
    _, _, fall = enable_fall(wave)
    start, stop = window(fall, LOGIC_DELAY)
    return drawn(wave, "i_dvdd", start, stop)


def figures(converter, logic):
    analog = converter["avdd"] + converter["dvdd"]
    result = {
        "pd_avdd_ua": converter["avdd"],
        "pd_dvdd_ua": converter["dvdd"] + logic,
        "pd_analog_ua": analog,
        "pd_logic_ua": logic,
        "pd_ua": analog + logic,
    }
    if not np.all(np.isfinite(list(result.values()))):
        raise measure.MeasureError("a supply current is not a number")
    return {name: value * 1e6 for name, value in result.items()}


def main():
    directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    variables = {
        "SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
    }
    errors = []
    link = directory / COSIM_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM.replace("$ROOT", str(ROOT)))

    # DECK 1: CONVERTER
    converter = None
    try:
        cpu = simulate(CONVERTER_DECK, directory, variables)
        print(f"pd_converter_cpu_s = {cpu:.0f}")
        converter = converter_currents(
            measure.read_wrdata(directory / "pdown_converter.txt", CONVERTER_NAMES))
        print(f"pd_analog_ua = {(converter['avdd'] + converter['dvdd']) * 1e6:.4f}")
    except (BenchError, measure.MeasureError) as error:
        errors.append(f"converter deck: {error}")

    # DECK 2: SEQUENCER CELLS
    # Runs even when the first deck failed, so that one run shows both.
    logic = None
    try:
        cpu = simulate(LOGIC_DECK, directory, variables)
        print(f"pd_logic_cpu_s = {cpu:.0f}")
        logic = logic_current(measure.read_wrdata(directory / "pdown_logic.txt", LOGIC_NAMES))
        print(f"pd_logic_ua = {logic * 1e6:.4f}")
    except (BenchError, measure.MeasureError) as error:
        errors.append(f"logic deck: {error}")

    if errors:
        raise BenchError("; ".join(errors))
    for name, value in figures(converter, logic).items():
        if name not in ("pd_analog_ua", "pd_logic_ua"):
            print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, KeyError) as error:
        print(f"pdown: {error}", file=sys.stderr)
        sys.exit(1)
