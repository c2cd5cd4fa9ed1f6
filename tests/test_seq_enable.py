import os
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = "tb/seq_enable_tb.sv"
RTL = ["rtl/caldac_seq.sv", "rtl/caldac_thermo.sv"]
GATES = "build/logic/caldac_seq.v"  # from 'make build', which 'make test' runs first
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
FAILURES = re.compile(r"^failures = (\d+)$", re.M)
FINISHED = re.compile(r"^finished at ", re.M)


def failures(log):
    """Failure count of a testbench log; a log that did not finish is an error."""
    counts = FAILURES.findall(log)
    if len(counts) != 1:
        raise ValueError(f"expected one 'failures = N' line, found {len(counts)}")
    if not FINISHED.search(log):
        raise ValueError("the testbench did not finish")
    return int(counts[0])


# LOG PARSING
def test_clean_log_counts_zero():
    assert failures("finished at 140302.6 ns\nfailures = 0\n") == 0


def test_failing_log_counts_each_failure():
    log = "FAIL at 1.0 ns: a\nFAIL at 2.0 ns: b\nfinished at 3.0 ns\nfailures = 2\n"
    assert failures(log) == 2


def test_missing_count_fails():
    with pytest.raises(ValueError, match="failures"):
        failures("finished at 3.0 ns\n")


def test_garbled_count_fails():
    with pytest.raises(ValueError, match="failures"):
        failures("finished at 3.0 ns\nfailures = none\n")


def test_time_out_fails():
    with pytest.raises(ValueError, match="did not finish"):
        failures("FAIL at 400000.0 ns: time-out\nfailures = 1\n")


# ENABLE TESTBENCH
def simulate(directory, sources, defines=()):
    image = directory / "seq_enable.vvp"
    command = ["iverilog", "-g2012", *(f"-D{name}" for name in defines), "-o", str(image), *sources]
    compile_run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert compile_run.returncode == 0, compile_run.stderr
    run = subprocess.run(["vvp", "-n", str(image)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    assert failures(run.stdout) == 0, run.stdout


def test_enable_and_power_down_rtl(tmp_path):
    simulate(tmp_path, [TESTBENCH, *RTL])


def test_enable_and_power_down_gates(tmp_path):
    assert (ROOT / GATES).is_file(), f"{GATES} missing; run 'make build' first"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    models = pathlib.Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    simulate(tmp_path, [TESTBENCH, GATES, str(models / "sg13g2_udp.v"), str(models / "sg13g2_stdcell.v")],
             defines=["GATES"])
