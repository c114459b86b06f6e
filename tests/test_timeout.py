import numpy as np
import pytest

import timeout
from waveform import BenchError

VDD = 1.8
STEP = 0.1e-9


def loop_record(tmp_path, tap, high, rest, cycles=10):
    """CLKC and TOUT of forced cycles from 55 ns, on a 10 ps grid."""
    time = np.arange(0, 202e-9, 10e-12)
    clkc = np.zeros_like(time)
    tout = np.zeros_like(time)
    for cycle in range(cycles):
        rise = 55e-9 + cycle * (high + rest)
        clkc[(time >= rise) & (time < rise + high + 0.3e-9)] = VDD
        tout[(time >= rise + high) & (time < rise + high + 1e-9)] = VDD
    np.savetxt(tmp_path / f"loop_tm{tap}.txt", np.column_stack([time, clkc, time, tout]))


def record(tmp_path, set_bit=None, clear_flag=None, moved_plate=None, eoc_missing=None, cycles=10,
           stopped=False, late_bit=None):
    """Four forced conversions, one file a tap, whose EOC comes 100, 90, 80 and 70 ns after CLK falls.

    A stopped record ends one step past EOC, as the deck's runs do, and a late bit is set from
    EOC on.
    """
    time = np.arange(0, 202e-9, STEP)
    phase = time - 1e-9
    converting = (phase > 50e-9) & (phase < 200e-9)
    for number, tap in enumerate(timeout.TAPS):
        columns = {"clk": np.where((time >= 1e-9) & ((phase < 50e-9) | (phase >= 200e-9)), VDD, 0.0),
                   "vcm": np.full_like(time, 0.9)}
        eoc = converting & (phase > 150e-9 - 10e-9 * number)
        if eoc_missing == number:
            eoc &= False
        columns["eoc"] = np.where(eoc, VDD, 0.0)
        for bit in timeout.BITS:
            written = converting & (bit == set_bit) | eoc & (bit == late_bit)
            columns[f"d{bit}"] = np.where(written, VDD, 0.0)
            columns[f"to{bit}"] = np.where(converting & (bit != clear_flag), VDD, 0.0)
        for name in timeout.COLUMNS:
            if name.startswith("bot"):
                columns[name] = np.where(converting & (name == moved_plate), 0.45, 0.9)
        data = np.column_stack([np.column_stack([time, columns[name]]) for name in timeout.COLUMNS])
        if stopped and eoc_missing != number:
            data = data[:np.argmax(eoc) + 1]
        np.savetxt(tmp_path / f"timeout_tm{tap}.txt", data)
        loop_record(tmp_path, tap, 4e-9 - 1e-9 * number, 4e-9, cycles)
    return tmp_path


def test_clean_forced_conversions(tmp_path):
    figures = timeout.analyse(record(tmp_path), VDD)
    assert figures["timeout_errors"] == 0
    assert figures["eoc_ns_tm00"] == pytest.approx(100.0, abs=0.2)
    assert figures["eoc_ns_tm11"] == pytest.approx(70.0, abs=0.2)
    assert figures["high_ns_tm00"] == pytest.approx(4.0, abs=0.02)
    assert figures["high_ns_tm11"] == pytest.approx(1.0, abs=0.02)
    assert figures["rest_ns_tm01"] == pytest.approx(4.0, abs=0.02)


def test_runs_stopped_at_eoc(tmp_path):
    figures = timeout.analyse(record(tmp_path, stopped=True), VDD)
    assert figures["timeout_errors"] == 0
    assert figures["eoc_ns_tm00"] == pytest.approx(100.0, abs=0.2)
    assert figures["eoc_ns_tm11"] == pytest.approx(70.0, abs=0.2)
    assert figures["high_ns_tm10"] == pytest.approx(2.0, abs=0.02)


def test_a_bit_set_at_eoc_of_a_stopped_run(tmp_path):
    figures = timeout.analyse(record(tmp_path, stopped=True, late_bit=0), VDD)
    assert figures["timeout_errors"] == 4


def test_a_missing_cycle_is_an_error(tmp_path):
    figures = timeout.analyse(record(tmp_path, cycles=9), VDD)
    assert figures["timeout_errors"] == 4
    assert "high_ns_tm00" not in figures


@pytest.mark.parametrize("bit", [9, 0])
def test_a_forced_bit_is_an_error(tmp_path, bit):
    assert timeout.analyse(record(tmp_path, set_bit=bit), VDD)["timeout_errors"] == 4


@pytest.mark.parametrize("bit", [9, 0])
def test_a_missing_flag_is_an_error(tmp_path, bit):
    assert timeout.analyse(record(tmp_path, clear_flag=bit), VDD)["timeout_errors"] == 4


@pytest.mark.parametrize("plate", ["botp8", "botn0"])
def test_a_moved_plate_is_an_error(tmp_path, plate):
    assert timeout.analyse(record(tmp_path, moved_plate=plate), VDD)["timeout_errors"] == 4


def test_missing_eoc_is_an_error(tmp_path):
    figures = timeout.analyse(record(tmp_path, eoc_missing=2), VDD)
    assert figures["timeout_errors"] == 1
    assert "eoc_ns_tm10" not in figures


def test_missing_and_garbled_files_fail(tmp_path):
    folder = record(tmp_path)
    (folder / "timeout_tm10.txt").unlink()
    with pytest.raises(BenchError, match="timeout_tm10"):
        timeout.analyse(folder, VDD)
    (folder / "timeout_tm10.txt").write_text("0 1 2 3\n")
    with pytest.raises(BenchError):
        timeout.analyse(folder, VDD)
    folder = record(tmp_path)
    (folder / "loop_tm01.txt").unlink()
    with pytest.raises(BenchError, match="loop_tm01"):
        timeout.analyse(folder, VDD)
