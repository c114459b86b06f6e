import re

import numpy as np
import pytest

import linearity
from waveform import BenchError

UNITS = 556


def write_log(tmp_path, errors=None, drop=None, garble=None, extra=""):
    """A bench log with ideal weights, less the given unit errors per (array, bit)."""
    errors = errors or {}
    lines = ["Measuring the weight of each capacitor of both arrays"]
    for array in ("p", "n"):
        for bit in range(8, -1, -1):
            if (array, bit) == drop:
                continue
            ratio = (2 ** bit + errors.get((array, bit), 0.0)) / UNITS
            value = "1.2.3" if (array, bit) == garble else f"{ratio:.9g}"
            lines.append(f"array {array} bit {bit}: weight ratio {value}")
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def major_dnl(error):
    """DNL of code 511 when the 256-unit differential weight is off by error units."""
    return (1 + error) * 1022 / (1022 + 2 * error) - 1


def test_ideal_weights_are_linear(tmp_path):
    figures = linearity.analyse(write_log(tmp_path))
    assert figures["dnl_min_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["dnl_max_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_large_major_weight_widens_code_511(tmp_path):
    # one array's 256 units one unit high moves the differential weight by half a unit
    figures = linearity.analyse(write_log(tmp_path, {("p", 8): 1.0}))
    assert figures["dnl_max_lsb"] == pytest.approx(major_dnl(0.5), abs=1e-4)
    assert figures["dnl_min_lsb"] > -0.01
    # transition 511 lies at -1.5 units, and the endpoints at -511.5 and +511.5 set the line
    lsb = 1023 / 1022
    assert figures["inl_lsb"] == pytest.approx(abs(-1.5 - (-511.5 + 510 * lsb)) / lsb, abs=1e-4)


def test_small_major_weight_narrows_code_511(tmp_path):
    figures = linearity.analyse(write_log(tmp_path, {("n", 8): -1.0}))
    assert figures["dnl_min_lsb"] == pytest.approx(major_dnl(-0.5), abs=1e-4)
    assert figures["dnl_max_lsb"] < 0.01


def test_missing_code_reads_below_minus_one(tmp_path):
    figures = linearity.analyse(write_log(tmp_path, {("p", 8): -2.4, ("n", 8): -2.4}))
    assert figures["dnl_min_lsb"] == pytest.approx(major_dnl(-2.4), abs=1e-4)
    assert figures["dnl_min_lsb"] < -1


@pytest.mark.parametrize("minor_error, major_worst", [(-0.3, True), (-0.6, False)])
def test_worst_dnl_is_found_in_either_place(tmp_path, minor_error, major_worst, capsys):
    # 0.9 units short at 256 and the minor error at 16 leave 1 - 0.9 - minor_error at code 511
    errors = {("p", 8): -0.9, ("n", 8): -0.9, ("p", 4): minor_error, ("n", 4): minor_error}
    figures = linearity.analyse(write_log(tmp_path, errors))
    assert figures["dnl_min_lsb"] == pytest.approx(-0.6, abs=0.01)
    worst = int(re.search(r"at code (\d+)", capsys.readouterr().out).group(1))
    # the 16-unit weight decides the codes just below each multiple of 32
    assert (worst == 511) == major_worst
    assert (worst + 1) % 32 == 0


def test_transitions_are_sorted_and_centred():
    weights = np.array([2.0 ** bit for bit in range(9)])
    levels = linearity.transitions(weights)
    assert levels[0] == pytest.approx(-511)
    assert levels[511] == pytest.approx(0)
    assert levels[-1] == pytest.approx(511)
    assert np.all(np.diff(levels) > 0)


def test_missing_weight_fails(tmp_path):
    with pytest.raises(BenchError, match="no weight for n3"):
        linearity.analyse(write_log(tmp_path, drop=("n", 3)))


def test_garbled_weight_fails(tmp_path):
    with pytest.raises(BenchError, match="unreadable"):
        linearity.analyse(write_log(tmp_path, garble=("p", 5)))


def test_repeated_weight_fails(tmp_path):
    with pytest.raises(BenchError, match="twice"):
        linearity.analyse(write_log(tmp_path, extra="array p bit 2: weight ratio 0.0069\n"))


def test_weight_that_never_moved_fails(tmp_path):
    with pytest.raises(BenchError, match="array p bit 6"):
        linearity.analyse(write_log(tmp_path, {("p", 6): -64.0}))


def test_missing_log_fails_the_script(tmp_path, capsys):
    assert linearity.main(["linearity.py", str(tmp_path / "absent.log")]) == 1
    assert "no log" in capsys.readouterr().err


def test_script_prints_the_figures(tmp_path, capsys):
    assert linearity.main(["linearity.py", str(write_log(tmp_path, {("p", 8): 1.0}))]) == 0
    output = capsys.readouterr().out
    assert f"dnl_max_lsb = {major_dnl(0.5):.4f}"[:-1] in output
