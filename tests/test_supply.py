import re
from pathlib import Path

import numpy as np
import pytest

import supply
from waveform import BenchError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
STEP = 0.05e-9


def record(tmp_path, currents, end=260e-9, eoc_at=130e-9, vdd_extra=0.0):
    """A wrdata file with CLK falling at 51.1 ns, EOC rising at eoc_at, and a constant current in each block."""
    time = np.arange(0, end, STEP)
    columns = {"clk": np.where((time < 51.1e-9) | (time > 251.1e-9), VDD, 0.0),
               "eoc": np.where(time > eoc_at, VDD, 0.0)}
    # each block's source carries its current from VDD, and the supply's own current is negative
    for block in supply.BLOCKS:
        columns[block] = np.full_like(time, currents.get(block, 0.0))
    columns["vdd"] = -sum(columns[block] for block in supply.BLOCKS) - vdd_extra
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in supply.COLUMNS])
    path = tmp_path / "supply.txt"
    np.savetxt(path, data)
    return path


def test_constant_currents_give_their_charge(tmp_path):
    print("supply: 10 uA in the timer and 5 uA of bias over 200 ns")
    figures = supply.analyse(record(tmp_path, {"timer": 10e-6, "bias": 5e-6}), VDD)
    assert figures["charge_timer_pc"] == pytest.approx(2.0, rel=1e-3)
    assert figures["charge_bias_pc"] == pytest.approx(1.0, rel=1e-3)
    assert figures["charge_drivers_pc"] == pytest.approx(0.0, abs=1e-9)
    assert figures["charge_total_pc"] == pytest.approx(3.0, rel=1e-3)
    assert figures["power_uw"] == pytest.approx(15e-6 * VDD * 1e6, rel=1e-3)
    assert figures["eoc_ns"] == pytest.approx(130 - 51.1, abs=0.1)


def test_pulse_between_samples_is_counted(tmp_path):
    print("supply: a 1 pC pulse in the drivers")
    path = record(tmp_path, {})
    data = np.loadtxt(path)
    index = supply.COLUMNS.index("drivers")
    total = supply.COLUMNS.index("vdd")
    pulse = (data[:, 0] > 100e-9) & (data[:, 0] < 110e-9)
    data[pulse, 2 * index + 1] = 0.1e-3
    data[pulse, 2 * total + 1] = -0.1e-3
    np.savetxt(path, data)
    assert supply.analyse(path, VDD)["charge_drivers_pc"] == pytest.approx(1.0, rel=0.02)


def test_block_left_on_the_main_supply_fails(tmp_path):
    print("supply: the main supply draws more than the blocks")
    with pytest.raises(BenchError):
        supply.analyse(record(tmp_path, {"timer": 10e-6}, vdd_extra=1e-6), VDD)


def test_short_record_fails(tmp_path):
    print("supply: a record that stops before the period ends")
    with pytest.raises(BenchError):
        supply.analyse(record(tmp_path, {"timer": 10e-6}, end=200e-9), VDD)


def test_missing_eoc_fails(tmp_path):
    print("supply: no EOC within the period")
    with pytest.raises(BenchError):
        supply.analyse(record(tmp_path, {"timer": 10e-6}, eoc_at=300e-9), VDD)


def test_failed_operating_point_fails(tmp_path):
    print("supply: a run whose operating point fell back to a transient one")
    path = record(tmp_path, {"timer": 10e-6})
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    with pytest.raises(BenchError):
        supply.analyse(path, VDD)


def test_missing_and_garbled_records_fail(tmp_path):
    print("supply: missing and garbled records")
    with pytest.raises(BenchError):
        supply.analyse(tmp_path / "none.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\nx y z\n")
    with pytest.raises(BenchError):
        supply.analyse(garbled, VDD)


def elements(path, subckt=None):
    """Element lines of a netlist, or of one subcircuit in it, continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    if subckt is not None:
        start = next(k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt}"))
        end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
        ports = lines[start].split()[2:]
        lines = lines[start + 1:end]
    else:
        ports = None
    parsed = {}
    for line in lines:
        words = line.lower().split()
        if words[0][0] in "xc":
            parsed[words[0]] = words[1:]
    return ports, parsed


def test_bench_wires_the_top_level_as_sar_adc():
    print("supply: the bench's instances against sar_adc and sar_core")
    _, adc = elements(ROOT / "cells" / "sar_adc.spice", "sar_adc")
    core_ports, core = elements(ROOT / "cells" / "sar_core.spice", "sar_core")
    _, bench = elements(ROOT / "benches" / "supply.sp")
    # the core's blocks stand at the top level with the core's nets renamed to the top level's
    core_line = adc.pop("xcore")
    rename = dict(zip([port.lower() for port in core_ports], core_line[:-1]))
    for name, words in core.items():
        adc[name] = [rename.get(word, word) for word in words]
    for name, words in adc.items():
        assert name in bench, f"{name} of sar_adc is missing from the supply bench"
        expected = ["0" if word == "vss" else word for word in words]
        actual = [re.sub(r"^vdd_\w+$", "vdd", word) for word in bench[name]]
        assert actual == expected, f"{name} is wired differently from sar_adc"
