import pytest

import weights
from waveform import BenchError

UNITS = 556


def write_log(tmp_path, errors=None, drop=None, garble=None, extra=""):
    """A bench log with ideal weights, plus the given unit errors per bit."""
    errors = errors or {}
    lines = ["Measuring each weight's top-plate ratio"]
    for bit in range(9):
        if bit == drop:
            continue
        ratio = (2 ** bit + errors.get(bit, 0.0)) / UNITS
        value = "1.2.3" if bit == garble else f"{ratio:.9g}"
        lines.append(f"array a bit {bit}: weight ratio {value}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_ideal_weights_have_no_error(tmp_path):
    figures = weights.analyse(write_log(tmp_path))
    assert figures["weight_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_high_major_weight(tmp_path):
    # 256 one unit high moves the LSB by 1/511, so 256 reads 1 - 256/512 high
    figures = weights.analyse(write_log(tmp_path, {8: 1.0}))
    lsb = 512 / 511
    assert figures["weight_error_lsb"] == pytest.approx(257 / lsb - 256, abs=1e-6)


def test_low_lsb_weight(tmp_path):
    errors = weights.weight_errors(weights.read_ratios(write_log(tmp_path, {0: -0.2})))
    lsb = 510.8 / 511
    assert errors[0] == pytest.approx(0.8 / lsb - 1, abs=1e-6)
    assert errors[8] == pytest.approx(256 / lsb - 256, abs=1e-6)


def test_missing_weight_fails(tmp_path):
    with pytest.raises(BenchError, match="no weight for a3"):
        weights.read_ratios(write_log(tmp_path, drop=3))


def test_garbled_weight_fails(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        weights.read_ratios(write_log(tmp_path, garble=5))


def test_repeated_weight_fails(tmp_path):
    with pytest.raises(BenchError, match="printed twice"):
        weights.read_ratios(write_log(tmp_path, extra="array a bit 2: weight ratio 0.007\n"))


def test_weight_far_from_its_size_fails(tmp_path):
    with pytest.raises(BenchError, match="bit 0 has ratio"):
        weights.read_ratios(write_log(tmp_path, {0: -0.5}))


def test_plate_that_never_moved_fails(tmp_path):
    with pytest.raises(BenchError, match="bit 4 has ratio 0"):
        weights.read_ratios(write_log(tmp_path, errors={4: -16.0}))


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchError, match="no log"):
        weights.read_ratios(tmp_path / "absent.log")


def test_post_exits_non_zero_on_a_failed_bench(tmp_path):
    assert weights.main(["weights.py", str(write_log(tmp_path, drop=0))]) == 1


def test_post_prints_the_figure(tmp_path, capsys):
    assert weights.main(["weights.py", str(write_log(tmp_path, {8: -0.5}))]) == 0
    assert "weight_error_lsb = " in capsys.readouterr().out
