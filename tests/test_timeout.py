import numpy as np
import pytest

import timeout
from waveform import BenchError

VDD = 1.8
STEP = 0.1e-9


def record(tmp_path, set_bit=None, clear_flag=None, moved_plate=None, eoc_missing=None):
    """Four forced conversions whose EOC comes 100, 90, 80 and 70 ns after CLK falls."""
    time = np.arange(0, 802e-9, STEP)
    phase = (time - 1e-9) % 200e-9
    number = np.floor((time - 1e-9) / 200e-9).astype(int)
    columns = {"clk": np.where((time >= 1e-9) & (phase < 50e-9), VDD, 0.0), "vcm": np.full_like(time, 0.9)}
    eoc_at = np.array([150e-9, 140e-9, 130e-9, 120e-9])[np.clip(number, 0, 3)]
    eoc = (phase > eoc_at) & (number < 4)
    if eoc_missing is not None:
        eoc &= number != eoc_missing
    columns["eoc"] = np.where(eoc, VDD, 0.0)
    converting = (phase > 50e-9) & (number < 4)
    for bit in timeout.BITS:
        columns[f"d{bit}"] = np.where(converting & (bit == set_bit), VDD, 0.0)
        columns[f"to{bit}"] = np.where(converting & (bit != clear_flag), VDD, 0.0)
    for name in timeout.COLUMNS:
        if name.startswith("bot"):
            columns[name] = np.where(converting & (name == moved_plate), 0.45, 0.9)
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in timeout.COLUMNS])
    path = tmp_path / "timeout.txt"
    np.savetxt(path, data)
    return path


def test_clean_forced_conversions(tmp_path):
    figures = timeout.analyse(record(tmp_path), VDD)
    assert figures["timeout_errors"] == 0
    assert figures["eoc_ns_tm00"] == pytest.approx(100.0, abs=0.2)
    assert figures["eoc_ns_tm11"] == pytest.approx(70.0, abs=0.2)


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
    with pytest.raises(BenchError):
        timeout.analyse(tmp_path / "absent.txt", VDD)
    path = tmp_path / "timeout.txt"
    path.write_text("0 1 2 3\n")
    with pytest.raises(BenchError):
        timeout.analyse(path, VDD)
