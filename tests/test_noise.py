"""Comparator noise estimate tests."""

import importlib.util
import math
import os
import stat
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "noise.py"
spec = importlib.util.spec_from_file_location("noise", SCRIPT)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)


def log_grid(lowest, highest, per_decade=40):
    count = int(round(math.log10(highest / lowest) * per_decade))
    return [lowest * 10 ** (i / per_decade) for i in range(count + 1)]


def write_spectrum(path, frequency, density):
    path.write_text("".join(f" {f:.10e}  {d:.10e} \n" for f, d in zip(frequency, density)))
    return path


# Integrator weighting
def test_white_density_gives_known_answer():
    t_int = 0.4e-9
    frequency = log_grid(1e5, 20 / t_int)
    density = [8e-9] * len(frequency)
    rms = noise.integrator_rms(frequency, density, t_int)
    expected = 8e-9 * math.sqrt(1 / (2 * t_int))
    print(f"white 8 nV/rtHz over 0.4 ns: {rms * 1e6:.2f} uV, expected {expected * 1e6:.2f} uV")
    assert rms == pytest.approx(expected, rel=0.01)


def test_doubled_time_and_density_scale_as_expected():
    t_int = 0.3e-9
    frequency = log_grid(1e5, 40 / t_int)
    density = [5e-9] * len(frequency)
    base = noise.integrator_rms(frequency, density, t_int)
    longer = noise.integrator_rms(frequency, density, 2 * t_int)
    louder = noise.integrator_rms(frequency, [2 * d for d in density], t_int)
    print(f"base {base * 1e6:.1f} uV, twice the time {longer * 1e6:.1f} uV, twice the density {louder * 1e6:.1f} uV")
    assert longer == pytest.approx(base / math.sqrt(2), rel=0.01)
    assert louder == pytest.approx(2 * base, rel=1e-9)


def test_noise_far_above_the_band_is_suppressed():
    t_int = 0.4e-9
    frequency = log_grid(1e5, 20 / t_int)
    quiet = [1e-9] * len(frequency)
    loud_high = [1e-9 if f < 5 / t_int else 1e-8 for f in frequency]
    low_part = noise.integrator_rms(frequency, quiet, t_int)
    with_high = noise.integrator_rms(frequency, loud_high, t_int)
    print(f"with 10x density above 5/T: {with_high / low_part:.2f} times the white figure")
    assert with_high < 3 * low_part


def test_bad_integration_time_or_short_spectrum_fails():
    frequency = log_grid(1e5, 1e11)
    density = [1e-9] * len(frequency)
    with pytest.raises(noise.NoiseError):
        noise.integrator_rms(frequency, density, 0)
    with pytest.raises(noise.NoiseError):
        noise.integrator_rms(frequency, density, -1e-9)
    with pytest.raises(noise.NoiseError):
        noise.integrator_rms(log_grid(1e5, 1e9), [1e-9] * len(log_grid(1e5, 1e9)), 0.4e-9)


# Spectrum file
def test_spectrum_is_read(tmp_path):
    frequency = log_grid(1e6, 1e10, 10)
    density = [3e-9 + i * 1e-12 for i in range(len(frequency))]
    read_f, read_d = noise.read_spectrum(write_spectrum(tmp_path / "inoise.txt", frequency, density))
    print(f"read {len(read_f)} points")
    assert read_f[0] == pytest.approx(1e6) and read_f[-1] == pytest.approx(1e10)
    assert read_d[5] == pytest.approx(density[5])


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("damage", ["garbled", "one_column", "falling", "short", "negative", "nan"])
def test_damaged_spectrum_fails(tmp_path, damage):
    frequency = log_grid(1e6, 1e10, 10)
    lines = [f"{f:.6e} 3e-9" for f in frequency]
    if damage == "garbled":
        lines[7] = "1.0e8 three"
    elif damage == "one_column":
        lines[7] = "1.0e8"
    elif damage == "falling":
        lines[7], lines[8] = lines[8], lines[7]
    elif damage == "short":
        lines = lines[:5]
    elif damage == "negative":
        lines[7] = f"{frequency[7]:.6e} -3e-9"
    elif damage == "nan":
        lines[7] = f"{frequency[7]:.6e} nan"
    path = tmp_path / "inoise.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


# Log figures
def test_figures_are_read_and_bad_ones_fail():
    log = "tclk = 1e-9\ntint_s = 3.46262E-10\nvmid_v = 1.47878\n"
    figures = noise.read_figures(log, ["tint_s", "vmid_v"])
    assert figures["tint_s"] == pytest.approx(3.46262e-10)
    assert figures["vmid_v"] == pytest.approx(1.47878)
    with pytest.raises(noise.NoiseError):
        noise.read_figures("vmid_v = 1.4\n", ["tint_s", "vmid_v"])
    with pytest.raises(noise.NoiseError):
        noise.read_figures("tint_s = abc\nvmid_v = 1.4\n", ["tint_s", "vmid_v"])
    with pytest.raises(noise.NoiseError):
        noise.read_figures("tint_s = inf\nvmid_v = 1.4\n", ["tint_s", "vmid_v"])


# Whole script
def test_missing_environment_fails(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.delenv(name, raising=False)
    assert noise.main() != 0


@pytest.mark.parametrize("script", [
    "echo 'Error: no such file'\nexit 1\n",
    "echo 'noise: integration did not end'\nexit 0\n",
], ids=["simulation error", "no figures"])
def test_failed_simulation_fails(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1


# Spot density
def test_spot_density_takes_the_nearest_point_on_a_log_scale():
    frequency = [1e6, 1e7, 1e8, 1e9]
    density = [4e-9, 3e-9, 2e-9, 1e-9]
    assert noise.spot_density(frequency, density, 1.2e7) == 3e-9
    assert noise.spot_density(frequency, density, 8e7) == 2e-9
    # 2.5e8 is nearer to 1e8 than to 1e9 on a log scale, though not on a linear one
    assert noise.spot_density(frequency, density, 2.5e8) == 2e-9
    assert noise.spot_density(frequency, density, 5e8) == 1e-9


def test_spot_density_does_not_depend_on_the_order_of_values():
    frequency = [1e6, 1e7, 1e8]
    assert noise.spot_density(frequency, [1e-9, 5e-9, 9e-9], 1e7) == 5e-9
    assert noise.spot_density(frequency, [9e-9, 5e-9, 1e-9], 1e7) == 5e-9


# Simulator log check
def fake_ngspice(tmp_path, monkeypatch, script):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir(exist_ok=True)
    fake.write_text("#!/bin/sh\n" + script)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")


def test_clean_log_is_returned(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'tint_s = 3e-10'\nexit 0\n")
    log = noise.run_ngspice("* deck\n", tmp_path, "clean")
    assert "tint_s = 3e-10" in log
    assert (tmp_path / "clean.log").read_text() == log


@pytest.mark.parametrize("script", [
    "echo 'doAnalyses: TRAN:  Timestep too small'\nexit 0\n",
    "echo 'tran simulation(s) aborted'\nexit 0\n",
    "echo 'Error: unknown subckt: sar_comparator'\nexit 0\n",
    "echo 'tint_s = 3e-10'\nexit 1\n",
], ids=["timestep", "aborted", "error line", "exit status"])
def test_failed_log_raises(tmp_path, monkeypatch, script):
    fake_ngspice(tmp_path, monkeypatch, script)
    with pytest.raises(noise.NoiseError):
        noise.run_ngspice("* deck\n", tmp_path, "failed")
