import numpy as np
import pytest

import missing_codes
from test_linearity import major_dnl, write_log
from waveform import BenchError


def write_samples(tmp_path, errors):
    """One linearity run folder a sample, each with its 256-unit error on both arrays."""
    for index, error in enumerate(errors, start=1):
        folder = tmp_path / "spec" / "linearity" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        write_log(folder, {("p", 8): error, ("n", 8): error})
    return tmp_path


def test_union_bound_of_one_gaussian_code():
    # code 1 has mean -0.5 and sigma 0.5/sqrt(2), so it misses with 0.5 erfc(1), 7.865%
    # code 2 has sigma 0.14 about 0 and adds under 1e-12
    dnl = np.array([[-0.25, 0.1], [-0.75, -0.1]])
    assert missing_codes.missing_code_fraction(dnl) == pytest.approx(0.078650, rel=1e-4)


def test_wider_spread_gives_more_missing_codes():
    narrow = np.array([[-0.1, 0.0], [0.1, 0.02]])
    wide = np.array([[-0.4, 0.0], [0.4, 0.02]])
    assert missing_codes.missing_code_fraction(wide) > 100 * missing_codes.missing_code_fraction(narrow)


def test_samples_read_from_the_run_folders(tmp_path, capsys):
    folder = write_samples(tmp_path, [-2.4, 0.4, -0.4])
    figures = missing_codes.summary(str(folder))
    assert figures["samples"] == 3
    assert figures["dnl_min_lsb"] == pytest.approx(major_dnl(-2.4), abs=1e-4)
    assert figures["missing_samples"] == 1
    spread = np.std([major_dnl(-2.4), major_dnl(0.4), major_dnl(-0.4)], ddof=1)
    assert figures["dnl_sigma_511_lsb"] == pytest.approx(spread, rel=1e-3)
    assert "reading" in capsys.readouterr().out


def test_no_runs_fail(tmp_path):
    assert missing_codes.main(["missing_codes.py", str(tmp_path)]) == 1


def test_one_sample_fails(tmp_path):
    with pytest.raises(BenchError, match="two samples"):
        missing_codes.summary(str(write_samples(tmp_path, [0.2])))


def test_identical_samples_fail():
    with pytest.raises(BenchError, match="spread"):
        missing_codes.missing_code_fraction(np.zeros((3, 4)))


def test_garbled_sample_fails(tmp_path):
    folder = write_samples(tmp_path, [0.2, -0.2])
    log = folder / "spec" / "linearity" / "tt_sample_2" / "run.log"
    log.write_text(log.read_text().replace("bit 5: weight ratio", "bit 5: weight ratio x"))
    assert missing_codes.main(["missing_codes.py", str(folder)]) == 1
