import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))
import caldac_measure as measure  # noqa: E402
import logic_spice  # noqa: E402
import pdown  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = pdown.CLOCK_PERIOD
WINDOW = pdown.PERIODS * PERIOD


# POWER-DOWN WAVEFORMS
def ripple(time):
    """A clock ripple that averages 0.4 uA over whole periods."""
    return 0.4e-6 * (1 + np.sin(2 * np.pi * time / PERIOD))


def converter_wave(en_rise=1e-6, en_fall=9e-6, burst=6.3e-6, stop=31.8e-6):
    """Active stretch with large currents, then power-down currents that still fall
    slowly, so a window in the wrong place reads another value."""
    time = np.linspace(0, stop, 60001)
    high = (time > en_rise) & (time < en_fall)
    follow = (time > en_rise + PERIOD) & (time < en_fall + PERIOD)
    tail = 1e-6 * (32e-6 - time) / 1e-6
    return {
        "time": time,
        "en": np.where(high, 1.2, 0.0),
        "pd_n": np.where(follow, 1.2, 0.0),
        "cal0": np.where(follow & (time > burst), 1.2, 0.0),
        "bias_ok": np.where(follow & (time > 3e-6), 1.2, 0.0),
        "i_avdd": -np.where(high, 500e-6, 1.5e-6 + tail),
        "i_dvdd": -np.where(high, 20e-6, 0.25e-6) - ripple(time),
    }


def logic_wave(en_rise=0.2e-6, en_fall=1e-6, stop=4.8e-6):
    time = np.linspace(0, stop, 60001)
    high = (time > en_rise) & (time < en_fall)
    follow = (time > en_rise + PERIOD) & (time < en_fall + PERIOD)
    return {
        "time": time,
        "en": np.where(high, 1.2, 0.0),
        "pd_n": np.where(follow, 1.2, 0.0),
        "i_dvdd": -np.where(high, 80e-6, 0.6e-6 + 1e-6 * (5e-6 - time) / 1e-6) - ripple(time),
    }


def tail_mean(fall, end, delay):
    """Mean of the 1 uA/us ramp that reaches zero at end, over the window after fall."""
    start = fall + delay
    return 1e-6 * (end - start - WINDOW / 2) / 1e-6


def test_converter_known_answer():
    current = pdown.converter_currents(converter_wave())
    assert current["avdd"] == pytest.approx(1.5e-6 + tail_mean(9e-6, 32e-6, pdown.CONVERTER_DELAY), rel=2e-3)
    assert current["dvdd"] == pytest.approx(0.25e-6 + 0.4e-6, rel=2e-3)


def test_logic_known_answer():
    current = pdown.logic_current(logic_wave())
    assert current == pytest.approx(0.6e-6 + tail_mean(1e-6, 5e-6, pdown.LOGIC_DELAY) + 0.4e-6, rel=2e-3)


def test_window_follows_the_falling_edge():
    early = pdown.logic_current(logic_wave(en_fall=0.8e-6))
    assert early == pytest.approx(0.6e-6 + tail_mean(0.8e-6, 5e-6, pdown.LOGIC_DELAY) + 0.4e-6, rel=2e-3)
    assert early - pdown.logic_current(logic_wave()) == pytest.approx(0.2e-6, rel=1e-2)


def test_converter_window_opens_twenty_us_after_the_falling_edge():
    assert pdown.CONVERTER_DELAY == pytest.approx(20e-6)
    late = pdown.converter_currents(converter_wave(en_fall=8e-6))
    assert late["avdd"] - pdown.converter_currents(converter_wave())["avdd"] == pytest.approx(1e-6, rel=1e-2)


def test_window_spans_one_load_period():
    assert WINDOW == pytest.approx(2.604e-6, rel=1e-3)
    start, stop = pdown.window(5e-6, 20e-6)
    assert (start, stop) == pytest.approx((25e-6, 25e-6 + WINDOW))


def test_figures_add_both_decks_and_both_supplies():
    result = pdown.figures({"avdd": 1.5e-6, "dvdd": 0.25e-6}, 0.8e-6)
    assert result == pytest.approx({"pd_avdd_ua": 1.5, "pd_dvdd_ua": 1.05, "pd_analog_ua": 1.75,
                                    "pd_logic_ua": 0.8, "pd_ua": 2.55})
    swapped = pdown.figures({"avdd": 0.25e-6, "dvdd": 1.5e-6}, 0.8e-6)
    assert swapped["pd_avdd_ua"] == pytest.approx(0.25)
    assert swapped["pd_dvdd_ua"] == pytest.approx(2.3)


def test_current_not_a_number_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        pdown.figures({"avdd": float("nan"), "dvdd": 0.0}, 0.8e-6)


# DEAD OR SHORT RUNS
def test_enable_that_never_falls_fails():
    with pytest.raises(measure.MeasureError, match="EN"):
        pdown.logic_current(logic_wave(en_fall=40e-6))


def test_logic_that_never_wakes_fails():
    wave = logic_wave()
    wave["pd_n"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="pd_n"):
        pdown.logic_current(wave)


def test_logic_that_stays_awake_fails():
    wave = logic_wave()
    wave["pd_n"] = np.where(wave["time"] > 0.5e-6 + PERIOD, 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="pd_n"):
        pdown.logic_current(wave)


def test_burst_not_reached_fails():
    with pytest.raises(measure.MeasureError, match="burst"):
        pdown.converter_currents(converter_wave(burst=9.5e-6))


def test_run_that_stops_early_fails():
    wave = logic_wave()
    short = {name: values[wave["time"] < 3.5e-6] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError, match="outside the run"):
        pdown.logic_current(short)


# DECK TEXT AND LOGS
def test_expand_substitutes_and_copies_variable_includes(tmp_path):
    (tmp_path / "plain.spice").write_text(".subckt plain a\n.ends\n")
    (tmp_path / "shell.spice").write_text('.model seq d_cosim sim_args=["$ROOT/seq.vvp"]\n')
    deck = ("title $ROOT stays\n.include $SIGNOFF_HEADER\n.include $ROOT/plain.spice\n"
            ".include $ROOT/shell.spice\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    text = pdown.expand(deck, {"SIGNOFF_HEADER": header, "ROOT": tmp_path})
    lines = text.splitlines()
    assert lines[0] == "title $ROOT stays"
    assert f".include {header}" in lines
    assert f".include {tmp_path}/plain.spice" in lines
    assert f'.model seq d_cosim sim_args=["{tmp_path}/seq.vvp"]' in lines


def test_expand_reaches_the_sequencer_image_through_the_run_folder_link(tmp_path):
    (tmp_path / "shell.spice").write_text(
        '.model seq d_cosim sim_args=["$ROOT/build/rtl/caldac_seq.vvp"]\n')
    text = pdown.expand("title\n.include $ROOT/shell.spice\n.end\n", {"ROOT": tmp_path})
    assert '.model seq d_cosim sim_args=["cosim_seq.vvp"]' in text.splitlines()


def test_missing_cosim_image_fails(tmp_path):
    log = tmp_path / "pdown_converter.log"
    log.write_text("/tmp/Run/cosim.vvp: Unable to open input file.\n"
                   "Note: Simulation executed from .control section\n")
    with pytest.raises(pdown.BenchError, match="nable to open"):
        pdown.check_log(log)


def test_expand_unknown_variable_fails(tmp_path):
    with pytest.raises(pdown.BenchError, match="unknown variable"):
        pdown.expand("title\n.include $OTHER/x.spice\n", {"ROOT": tmp_path})


def test_expand_missing_include_fails(tmp_path):
    with pytest.raises(pdown.BenchError, match="missing include"):
        pdown.expand("title\n.include $ROOT/none.spice\n", {"ROOT": tmp_path})


def test_clean_log_passes():
    pdown.check_log(CASES / "pdown_clean.log")


def test_singular_start_that_gmin_stepping_solves_passes():
    pdown.check_log(CASES / "pdown_singular_start.log")


def test_log_with_timestep_too_small_fails():
    with pytest.raises(pdown.BenchError, match="(?i)timestep too small"):
        pdown.check_log(CASES / "pdown_timestep.log")


def test_log_with_transient_operating_point_fails():
    with pytest.raises(pdown.BenchError, match="(?i)transient op started"):
        pdown.check_log(CASES / "pdown_transient_op.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(pdown.BenchError, match="missing"):
        pdown.check_log(tmp_path / "none.log")


# WHOLE COMMAND WITH A STAND-IN SIMULATOR
FAKE_NGSPICE = """#!/bin/sh
# called as: ngspice -b -o LOG DECK
deck=$(basename "$4" .sp)
cp "$FAKE_LOG" "$3"
[ -f "$FAKE_WAVES/$deck.txt" ] && cp "$FAKE_WAVES/$deck.txt" "$deck.txt"
exit "${FAKE_EXIT:-0}"
"""


def write_wave(path, wave, names):
    columns = []
    for name in names:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def run_command(tmp_path, log="pdown_clean.log", exit_code=0, skip=(), garbled=None):
    binary = tmp_path / "bin"
    binary.mkdir()
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    waves = tmp_path / "waves"
    waves.mkdir()
    if "converter" not in skip:
        write_wave(waves / "pdown_converter.txt", converter_wave(), pdown.CONVERTER_NAMES)
    if "logic" not in skip:
        write_wave(waves / "pdown_logic.txt", logic_wave(), pdown.LOGIC_NAMES)
    if garbled:
        (waves / f"pdown_{garbled}.txt").write_text((CASES / "garbled_pdown_wave.txt").read_text())
    run = tmp_path / "run"
    run.mkdir()
    header = tmp_path / "header.spice"
    header.write_text(".temp 85\n")
    environment = dict(os.environ, PATH=f"{binary}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(header),
                       FAKE_WAVES=str(waves), FAKE_LOG=str(CASES / log), FAKE_EXIT=str(exit_code))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pdown.py")],
                          env=environment, capture_output=True, text=True, cwd=ROOT)


def test_command_prints_figures(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    analog = 1.5 + tail_mean(9e-6, 32e-6, pdown.CONVERTER_DELAY) * 1e6 + 0.65
    logic = 0.6 + tail_mean(1e-6, 5e-6, pdown.LOGIC_DELAY) * 1e6 + 0.4
    assert float(figures["pd_analog_ua"]) == pytest.approx(analog, rel=2e-3)
    assert float(figures["pd_logic_ua"]) == pytest.approx(logic, rel=2e-3)
    assert float(figures["pd_ua"]) == pytest.approx(analog + logic, rel=2e-3)


@pytest.mark.parametrize("case", [
    {"skip": ("converter",)},
    {"skip": ("logic",)},
    {"log": "pdown_timestep.log"},
    {"exit_code": 1},
])
def test_command_without_a_whole_run_fails(tmp_path, case):
    result = run_command(tmp_path, **case)
    assert result.returncode != 0
    assert "pd_ua" not in result.stdout


def test_command_with_garbled_wave_fails(tmp_path):
    result = run_command(tmp_path, garbled="logic")
    assert result.returncode != 0
    assert "unreadable" in result.stderr
    assert "pd_ua" not in result.stdout


# GATE NETLIST TO SPICE
def toy_subcircuit():
    module, ports, instances, aliases = logic_spice.parse_verilog((CASES / "pdown_gates.v").read_text())
    cells = logic_spice.parse_cells((CASES / "pdown_cells.spice").read_text())
    return logic_spice.subcircuit(module, ports, instances, aliases, cells)


def test_ports_expand_buses_msb_first():
    _, ports, _, _ = logic_spice.parse_verilog((CASES / "pdown_gates.v").read_text())
    assert ports == ["clk", "en", "code1", "code0", "state1", "state0", "done", "mirror"]


def test_instances_follow_cell_pin_order():
    lines = toy_subcircuit().splitlines()
    assert ".subckt toy clk en code1 code0 state1 state0 done mirror VDD VSS" in lines
    assert "x_1_ gate_gclk clk en VDD VSS sg13g2_and2_1" in lines
    assert "x_2_ _0_ code1 code0 VDD VSS sg13g2_nand2_1" in lines
    assert "x_4_ state1 VDD VSS sg13g2_tielo" in lines


def test_merged_ports_are_joined():
    text = toy_subcircuit()
    flop = next(line for line in text.splitlines() if line.startswith("x_3_"))
    net = flop.split()[1]
    joined = {tuple(line.split()[1:3]) for line in text.splitlines() if line.startswith("ralias")}
    others = {"state0", "done", "mirror"} - {net}
    assert joined == {(net, port) for port in others}


def test_only_used_cells_are_copied():
    text = toy_subcircuit()
    assert ".subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS" in text
    assert "sg13g2_inv_1" not in text


def test_missing_cell_fails():
    module, ports, instances, aliases = logic_spice.parse_verilog((CASES / "pdown_gates.v").read_text())
    cells = logic_spice.parse_cells((CASES / "pdown_cells.spice").read_text())
    del cells["sg13g2_tielo"]
    with pytest.raises(logic_spice.NetlistError, match="sg13g2_tielo"):
        logic_spice.subcircuit(module, ports, instances, aliases, cells)


def test_constant_assign_fails():
    text = (CASES / "pdown_gates.v").read_text().replace("assign done = state[0];", "assign done = 1'b0;")
    with pytest.raises(logic_spice.NetlistError, match="constant"):
        logic_spice.parse_verilog(text)


def test_garbled_netlist_fails():
    with pytest.raises(logic_spice.NetlistError, match="one module"):
        logic_spice.parse_verilog("sg13g2_inv_1 _1_ (.A(a), .Y(b));")


def test_script_missing_input_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "logic_spice.py"), str(tmp_path / "none.v"),
         str(tmp_path / "out.spice"), "--cells", str(CASES / "pdown_cells.spice")],
        capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_heavy_clock_net_is_buffered():
    flops = [("sg13g2_dfrbpq_1", f"_{index}_", {"CLK": "gclk", "D": f"d{index}", "Q": f"q{index}",
                                                "RESET_B": "rst_n"}) for index in range(17)]
    light = [("sg13g2_dfrbpq_1", "_90_", {"CLK": "clk", "D": "d", "Q": "q", "RESET_B": "rst_n"})]
    buffered = logic_spice.buffer_clocks(flops + light)
    assert len(buffered) == 19
    assert all(pins["CLK"] == "gclk_buffered" for _, _, pins in buffered[:17])
    assert buffered[17][2]["CLK"] == "clk"
    assert buffered[18] == ("sg13g2_buf_16", "clock_buffer_gclk", {"A": "gclk", "X": "gclk_buffered"})


def test_clock_net_at_the_fanout_limit_is_not_buffered():
    flops = [("sg13g2_dfrbpq_1", f"_{index}_", {"CLK": "gclk", "D": "d", "Q": f"q{index}",
                                                "RESET_B": "rst_n"}) for index in range(16)]
    assert logic_spice.buffer_clocks(flops) == flops
