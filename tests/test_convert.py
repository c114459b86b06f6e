import numpy as np
import pytest

import convert
from waveform import BenchError

VDD = 1.8
LSB = 1.6 / 1024
STEP = 0.1e-9


def ideal_code(volts, lsb=LSB):
    return int(np.clip(np.floor((volts + 512 * lsb) / lsb), 0, 1023))


def record(tmp_path, inputs, codes, droop=None, eoc=True):
    """A wrdata file of a bench that converts each input to its code."""
    periods = len(inputs) + 1
    time = np.arange(0, periods * 200e-9, STEP)
    phase = (time - 1e-9) % 200e-9
    number = np.floor((time - 1e-9) / 200e-9).astype(int)
    clk = np.where((time >= 1e-9) & (phase < 50e-9), VDD, 0.0)
    difference = np.array([inputs[n] if 0 <= n < len(inputs) else 0.0 for n in number])
    columns = {"clk": clk, "srcp": 0.9 + difference / 2, "srcn": 0.9 - difference / 2,
               "eoc": np.where(eoc & (phase > 150e-9) & (number < len(inputs)), VDD, 0.0)}
    # the code of sample n is held from its EOC to the next sampling edge
    held = [codes[n - 0] if 0 <= n < len(codes) else 0 for n in number]
    residue = np.zeros_like(time)
    if droop is not None:
        residue = np.where(phase > 150e-9, droop * (phase - 150e-9) / 50e-9, 0.0)
    columns["topp"] = 0.9 + residue / 2
    columns["topn"] = 0.9 - residue / 2
    for bit in range(9, -1, -1):
        columns[f"d{bit}"] = np.array([VDD if (code >> bit) & 1 else 0.0 for code in held])
    for bit in range(9, -1, -1):
        columns[f"to{bit}"] = np.zeros_like(time)
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in convert.COLUMNS])
    path = tmp_path / "convert.txt"
    np.savetxt(path, data)
    return path


INPUTS = [0.7898438, -0.7898438, 0.4007813, -0.4007813, 0.0007813, -0.0007813, 0.6007813, -0.6007813]


def test_ideal_converter_has_no_error(tmp_path):
    path = record(tmp_path, INPUTS, [ideal_code(v) for v in INPUTS])
    figures = convert.analyse(path, VDD)
    assert figures["code_error_lsb"] < 0.05
    assert figures["raw_code_error_lsb"] == 0
    assert figures["full_scale_v"] == pytest.approx(1.6, rel=0.002)
    assert figures["timeouts"] == 0


def test_gain_error_shows_in_full_scale(tmp_path):
    codes = [ideal_code(v, lsb=LSB * 1.25) for v in INPUTS]
    figures = convert.analyse(record(tmp_path, INPUTS, codes), VDD)
    assert figures["full_scale_v"] == pytest.approx(2.0, rel=0.01)
    assert figures["code_error_lsb"] < 1.0


def test_stuck_converter_fails_before_the_fit(tmp_path):
    codes = [512 if k % 2 == 0 else 511 for k in range(len(INPUTS))]
    figures = convert.analyse(record(tmp_path, INPUTS, codes), VDD)
    assert figures["raw_code_error_lsb"] > 400
    assert figures["full_scale_v"] > 100 or figures["full_scale_v"] < 0


def test_half_gain_converter_fails_before_the_fit(tmp_path):
    codes = [ideal_code(v / 2) for v in INPUTS]
    figures = convert.analyse(record(tmp_path, INPUTS, codes), VDD)
    assert figures["code_error_lsb"] < 1.0
    assert figures["full_scale_v"] == pytest.approx(3.2, rel=0.01)
    assert figures["raw_code_error_lsb"] == pytest.approx(252, abs=2)


def test_offset_converter_shows_only_before_the_fit(tmp_path):
    codes = [ideal_code(v + 5 * LSB) for v in INPUTS]
    figures = convert.analyse(record(tmp_path, INPUTS, codes), VDD)
    assert figures["code_error_lsb"] < 0.05
    assert figures["raw_code_error_lsb"] == 5


def test_missing_conversion_fails(tmp_path):
    path = record(tmp_path, INPUTS[:-1], [ideal_code(v) for v in INPUTS[:-1]])
    figures = convert.analyse(path, VDD)
    assert figures["code_error_lsb"] == 1024
    assert figures["raw_code_error_lsb"] == 1024


@pytest.mark.parametrize("wrong", [0, 5])
def test_one_wrong_code_is_found_in_either_place(tmp_path, wrong):
    codes = [ideal_code(v) for v in INPUTS]
    codes[wrong] += 4
    figures = convert.analyse(record(tmp_path, INPUTS, codes), VDD)
    assert 1.5 < figures["code_error_lsb"] < 4.0


def test_swapped_sign_is_a_large_error(tmp_path):
    codes = [ideal_code(-v) for v in INPUTS]
    figures = convert.analyse(record(tmp_path, INPUTS, codes), VDD)
    assert figures["full_scale_v"] < 0


def test_droop_is_read_at_the_range_ends(tmp_path):
    path = record(tmp_path, INPUTS, [ideal_code(v) for v in INPUTS], droop=0.002)
    figures = convert.analyse(path, VDD)
    assert figures["hold_droop_mv"] == pytest.approx(2.0, rel=0.05)


def test_missing_eoc_fails_the_code(tmp_path):
    path = record(tmp_path, INPUTS, [ideal_code(v) for v in INPUTS], eoc=False)
    figures = convert.analyse(path, VDD)
    assert figures["code_error_lsb"] == 1024


def test_missing_file_fails(tmp_path):
    with pytest.raises(BenchError):
        convert.analyse(tmp_path / "absent.txt", VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "convert.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(BenchError):
        convert.analyse(path, VDD)
    path.write_text("0 1 x 3\n")
    with pytest.raises(BenchError):
        convert.analyse(path, VDD)


def test_main_exits_non_zero_without_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert convert.main(["convert.py", str(tmp_path / "absent.txt")]) == 1
    monkeypatch.delenv("SIGNOFF_VDD")
    assert convert.main(["convert.py", str(tmp_path / "absent.txt")]) == 1
