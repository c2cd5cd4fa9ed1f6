import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import caldac_measure as measure  # noqa: E402
import post_noise  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def _run_folder(tmp_path):
    shutil.copy(CASES / "noise_out_white.txt", tmp_path / "noise_out.txt")
    shutil.copy(CASES / "noise_cal_white.txt", tmp_path / "noise_cal.txt")
    shutil.copy(CASES / "noise_devices.txt", tmp_path / "noise_devices.txt")
    # VCM white at 20 nV/rtHz on the output run's frequencies
    frequency = np.loadtxt(CASES / "noise_out_white.txt")[:, 0]
    density = np.full_like(frequency, 2e-8)
    np.savetxt(tmp_path / "noise_vcm.txt", np.column_stack([frequency, density, frequency, density]))
    return tmp_path


# SPECTRA
def test_band_density_of_white_noise():
    frequency = np.logspace(1, 6, 101)
    density = np.full_like(frequency, 2e-12)
    assert post_noise.band_density(frequency, density, 1e3, 1e5) == pytest.approx(2e-12, rel=1e-9)


def test_band_density_weights_by_bandwidth():
    frequency = np.linspace(0, 4e3, 4001)
    density = np.where(frequency < 1e3, 1.0, 3.0)
    # one quarter of the band at 1, three quarters at 3
    assert post_noise.band_density(frequency, density, 0, 4e3) == pytest.approx(
        math.sqrt((1 + 3 * 9) / 4), rel=1e-3)


def test_band_density_outside_run_fails():
    frequency = np.logspace(1, 3, 21)
    with pytest.raises(measure.MeasureError, match="fewer than two points"):
        post_noise.band_density(frequency, np.ones_like(frequency), 1e4, 1e5)


def test_value_at_interpolates_on_log_axis():
    frequency = np.array([10.0, 1e3])
    assert post_noise.value_at(frequency, np.array([1.0, 3.0]), 100.0) == pytest.approx(2.0)


def test_value_at_outside_run_fails():
    with pytest.raises(measure.MeasureError, match="outside"):
        post_noise.value_at(np.array([10.0, 1e3]), np.array([1.0, 3.0]), 1e4)


# NOISE ESTIMATE
def test_noise_terms_of_white_spectra(tmp_path):
    terms = post_noise.noise_terms(_run_folder(tmp_path))
    band = 20e3 - 20
    assert terms["r_f"] == pytest.approx(10e3, rel=1e-6)
    assert terms["transistors"] == pytest.approx(1e-6 * math.sqrt(band), rel=1e-6)
    assert terms["density"] == pytest.approx(2e-12, rel=1e-6)
    # eight cells coherent, from the CAL density over 22.4 Hz to 19.95 kHz
    assert terms["tracked"] == pytest.approx(8 * 2e-12 * math.sqrt(19952.6 - 22.39) * 10e3, rel=1e-3)
    # eight cells independent
    hold = 2e-12 * math.sqrt(math.pi / 2 * post_noise.CROSSOVER_HZ) * math.sqrt(8) * 10e3
    assert terms["hold"] == pytest.approx(hold, rel=1e-6)
    assert terms["total"] == pytest.approx(
        math.sqrt(terms["transistors"] ** 2 + terms["tracked"] ** 2 + hold ** 2), rel=1e-9)
    # VCM at 20 nV/rtHz over the band, and the rest of the bias's 5 uV
    assert terms["vcm"] == pytest.approx(2e-8 * math.sqrt(band), rel=1e-6)
    assert terms["lines"] == pytest.approx(math.sqrt(25e-12 - terms["vcm"] ** 2), rel=1e-6)


# DEVICE CONTRIBUTIONS
def test_device_contributions_leave_out_the_parts():
    devices = post_noise.device_contributions(CASES / "noise_devices.txt")
    assert sorted(devices) == ["n.xarray.xcell0.xmain.nsg13_hv_pmos", "n.xbias.xcore.nsg13_hv_pmos",
                               "n.xbias.xline.nr1", "n.xiv.xcore.xrf.nr1", "rload"]
    assert devices["n.xbias.xline.nr1"] == pytest.approx(4e-6)


def test_block_terms_add_in_power():
    blocks = post_noise.block_terms(post_noise.device_contributions(CASES / "noise_devices.txt"))
    assert blocks["xbias"] == pytest.approx(5e-6)
    assert blocks["xarray"] == pytest.approx(1e-6)
    assert blocks["xiv"] == pytest.approx(2e-6)
    assert blocks["bench"] == pytest.approx(1e-6)
    assert blocks["xdiv"] == 0


def test_device_contributions_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        post_noise.device_contributions(tmp_path / "noise_devices.txt")


def test_device_contributions_garbled_line_fails(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text("onoise_total_rload = 1.0e-06\nonoise_total_rtie = nan3\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        post_noise.device_contributions(path)


def test_device_contributions_without_devices_fail(tmp_path):
    path = tmp_path / "noise_devices.txt"
    path.write_text("onoise_total = 1.0e-06\n")
    with pytest.raises(measure.MeasureError, match="no device"):
        post_noise.device_contributions(path)


def test_noise_terms_missing_run_fails(tmp_path):
    shutil.copy(CASES / "noise_out_white.txt", tmp_path / "noise_out.txt")
    with pytest.raises(measure.MeasureError, match="missing"):
        post_noise.noise_terms(tmp_path)


def test_noise_terms_garbled_run_fails(tmp_path):
    folder = _run_folder(tmp_path)
    shutil.copy(CASES / "garbled_wave.txt", folder / "noise_cal.txt")
    with pytest.raises(measure.MeasureError):
        post_noise.noise_terms(folder)


def test_main_reports_failure_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post_noise.main() == 1
    captured = capsys.readouterr()
    assert "noise_uvrms =" not in captured.out
    assert "missing" in captured.err


def test_main_prints_total(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(_run_folder(tmp_path)))
    assert post_noise.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert any("estimate" in line for line in lines)
    total = [line for line in lines if line.startswith("noise_uvrms =")]
    assert len(total) == 1
    # hold term: 2 pA/rtHz at 1.92 MHz, eight cells, 10 kOhm
    assert float(total[0].split("=")[1]) == pytest.approx(
        math.sqrt(141.35 ** 2 + 22.61 ** 2 + 98.24 ** 2), rel=2e-3)
