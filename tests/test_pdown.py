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
import post_pdown  # noqa: E402

CASES = ROOT / "tests" / "cases"
PERIOD = post_pdown.CLOCK_PERIOD


# POWER-DOWN WAVEFORMS
def pdown_wave(en_rise=1e-6, en_fall=9e-6, stop=29.2e-6):
    """Active stretch with large currents, then power-down currents with a clock ripple."""
    time = np.linspace(0, stop, 400001)
    high = (time > en_rise) & (time < en_fall)
    follow = (time > en_rise + PERIOD) & (time < en_fall + PERIOD)
    ripple = np.where((time % PERIOD) < PERIOD / 4, 1.6e-6, 0.0)  # averages 0.4 uA
    return {
        "time": time,
        "en": np.where(high, 1.2, 0.0),
        "pd_n": np.where(follow, 1.2, 0.0),
        "logic_pd_n": np.where(follow, 1.2, 0.0),
        "i_avdd": -np.where(high, 500e-6, 1.5e-6),
        "i_dvdd": -np.where(high, 20e-6, 0.25e-6),
        # decays after EN falls, so a window in the wrong place reads another value
        "i_logic": -np.where(high, 80e-6, 0.6e-6 + 1e-6 * (29e-6 - time) / 1e-6) - ripple,
    }


def write_wave(path, wave):
    columns = []
    for name in post_pdown.NAMES:
        columns += [wave["time"], wave[name]]
    np.savetxt(path, np.column_stack(columns))


def test_shares_known_answer():
    current = post_pdown.shares(pdown_wave())
    window = post_pdown.PERIODS * PERIOD
    logic = 0.6e-6 + 1e-6 * (window / 2) / 1e-6 + 0.4e-6
    assert current["avdd"] == pytest.approx(1.5e-6, rel=1e-3)
    assert current["analog"] == pytest.approx(1.75e-6, rel=1e-3)
    assert current["logic"] == pytest.approx(logic, rel=2e-3)
    assert current["dvdd"] == pytest.approx(0.25e-6 + logic, rel=2e-3)
    assert current["total"] == pytest.approx(1.75e-6 + logic, rel=2e-3)


def test_window_spans_one_load_period():
    assert post_pdown.PERIODS * PERIOD == pytest.approx(2.604e-6, rel=1e-3)


def test_window_follows_the_falling_edge():
    early = post_pdown.shares(pdown_wave(en_fall=8.8e-6))
    assert early["logic"] == pytest.approx(0.6e-6 + 0.2e-6 + 8 * PERIOD + 0.4e-6, rel=5e-3)


def test_enable_that_never_falls_fails():
    wave = pdown_wave(en_fall=40e-6)
    with pytest.raises(measure.MeasureError, match="EN"):
        post_pdown.shares(wave)


def test_logic_that_never_wakes_fails():
    wave = pdown_wave()
    wave["logic_pd_n"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError, match="logic_pd_n"):
        post_pdown.shares(wave)


def run_post(directory):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / "post_pdown.py")],
        env={"SIGNOFF_DIR": str(directory), "PYTHONPATH": str(ROOT / "benches")},
        capture_output=True, text=True, cwd=ROOT)


def test_post_prints_figures(tmp_path):
    write_wave(tmp_path / "pdown_wave.txt", pdown_wave())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pd_avdd_ua"]) == pytest.approx(1.5, rel=1e-3)
    assert float(figures["pd_analog_ua"]) == pytest.approx(1.75, rel=1e-3)
    assert float(figures["pd_ua"]) == pytest.approx(
        float(figures["pd_analog_ua"]) + float(figures["pd_logic_ua"]), abs=2e-4)


def test_post_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert "pd_ua" not in result.stdout


def test_post_garbled_file_fails(tmp_path):
    (tmp_path / "pdown_wave.txt").write_text((CASES / "garbled_pdown_wave.txt").read_text())
    result = run_post(tmp_path)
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
