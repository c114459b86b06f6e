import numpy as np
import pytest

import budget
from waveform import BenchError

VDD = 1.8
STEP = 0.01e-9
HALF_LSB = 1.6 / 1024 / 2


def pulse(time, start, width):
    return np.where((time >= start) & (time < start + width), VDD, 0.0)


def record(tmp_path, tau=0.3e-9, slow_bit=None, dead_bit=None, delay=0.2e-9, scaled_bit=None, scale=1.0):
    """A budget record with a 6 ns time-out, a 4 ns settle window and exponential DAC steps."""
    time = np.arange(0, 170e-9, STEP)
    columns = {"clk": np.where(time < 10e-9, VDD, 0.0), "eoc": np.where(time > 120e-9, VDD, 0.0)}
    columns["clkc"] = pulse(time, 11e-9, 6e-9) + pulse(time, 21e-9, 6e-9)
    columns["tout"] = pulse(time, 17e-9, 0.5e-9)
    difference = np.zeros_like(time)
    for k, bit in enumerate(budget.BITS):
        start = 5e-9 + 12e-9 * k
        columns[f"rdy{bit}"] = pulse(time, start, 0.5e-9)
        size = -((-1) ** k) * 0.9 * 2 ** (bit - 1) / 576
        if bit == dead_bit:
            size = 0.0
        if bit == scaled_bit:
            size *= scale
        constant = 3 * tau if bit == slow_bit else tau
        moving = np.clip(time - start - delay, 0, None)
        difference += np.where(time > start + delay, size * (1 - np.exp(-moving / constant)), 0.0)
    columns["topp"] = 0.9 + difference / 2
    columns["topn"] = 0.9 - difference / 2
    data = np.column_stack([np.column_stack([time, columns[name]]) for name in budget.COLUMNS])
    path = tmp_path / "budget.txt"
    np.savetxt(path, data)
    return path


def expected_step(bit, tau, delay=0.2e-9):
    size = 0.9 * 2 ** (bit - 1) / 576
    return delay + tau * np.log(size / HALF_LSB)


def test_loop_and_steps_have_known_values(tmp_path):
    figures = budget.analyse(record(tmp_path), VDD)
    assert figures["timeout_ns"] == pytest.approx(6.0, abs=0.02)
    assert figures["settle_ns"] == pytest.approx(4.0, abs=0.02)
    assert figures["forced_conversion_ns"] == pytest.approx(110.0, abs=0.02)
    assert figures["dac_step_ns"] == pytest.approx(1e9 * expected_step(9, 0.3e-9), abs=0.03)
    assert figures["settle_margin_ns"] == pytest.approx(4.0 - figures["dac_step_ns"], abs=0.01)


@pytest.mark.parametrize("slow_bit", [9, 1])
def test_slowest_step_is_found_in_either_place(tmp_path, slow_bit):
    figures = budget.analyse(record(tmp_path, slow_bit=slow_bit), VDD)
    slowest = max(expected_step(bit, 0.9e-9 if bit == slow_bit else 0.3e-9) for bit in budget.BITS)
    assert figures["dac_step_ns"] == pytest.approx(1e9 * slowest, abs=0.05)


def test_margin_counts_the_longest_sampling_phase(tmp_path):
    figures = budget.analyse(record(tmp_path), VDD)
    counted = 1.0 + 10 * (6.0 + figures["dac_step_ns"])
    assert figures["conversion_ns"] == pytest.approx(max(110.0, counted), abs=0.1)
    assert figures["margin_ns"] == pytest.approx(200 - 70 - figures["conversion_ns"], abs=0.01)


def test_step_slower_than_settle_window_adds_time(tmp_path):
    loop = {"start": 1e-9, "forced_conversion": 110e-9, "timeout": 6e-9, "settle": 4e-9}
    conversion, margin = budget.budget(loop, 5e-9)
    assert conversion == pytest.approx(max(110 + 10 * 1.0, 1 + 10 * 11.0))
    assert margin == pytest.approx(130 - conversion)


def test_step_still_moving_at_the_next_pulse_fails(tmp_path):
    with pytest.raises(BenchError, match="still moving"):
        budget.analyse(record(tmp_path, tau=1.5e-9, slow_bit=7), VDD)


def test_weight_that_never_switches_fails(tmp_path):
    with pytest.raises(BenchError):
        budget.analyse(record(tmp_path, dead_bit=5), VDD)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(BenchError):
        budget.analyse(tmp_path / "absent.txt", VDD)
    path = tmp_path / "budget.txt"
    path.write_text("0 1\n")
    with pytest.raises(BenchError):
        budget.analyse(path, VDD)


@pytest.mark.parametrize("scale", [0.5, -1.0], ids=["half size", "wrong sign"])
@pytest.mark.parametrize("bit", [9, 2])
def test_half_size_or_wrong_sign_step_fails(tmp_path, bit, scale):
    with pytest.raises(BenchError, match=f"bit {bit} stepped"):
        budget.analyse(record(tmp_path, scaled_bit=bit, scale=scale), VDD)


def test_counted_cycles_win_over_a_short_forced_conversion():
    loop = {"start": 1e-9, "forced_conversion": 60e-9, "timeout": 6e-9, "settle": 4e-9}
    conversion, margin = budget.budget(loop, 3e-9)
    assert conversion == pytest.approx(1 + 10 * (6 + 3))
    assert margin == pytest.approx(130 - 91)


def test_forced_conversion_wins_over_short_counted_cycles():
    loop = {"start": 1e-9, "forced_conversion": 110e-9, "timeout": 6e-9, "settle": 4e-9}
    conversion, margin = budget.budget(loop, 3e-9)
    assert conversion == pytest.approx(110)
    assert margin == pytest.approx(20)


def test_conversion_that_outlasts_the_run_fails_the_margin(tmp_path):
    path = record(tmp_path)
    data = np.loadtxt(path)
    data[:, 2 * budget.COLUMNS.index("eoc") + 1] = 0.0
    np.savetxt(path, data)
    figures = budget.analyse(path, VDD)
    assert figures["forced_conversion_ns"] == pytest.approx(160.0, abs=0.02)
    assert figures["margin_ns"] < budget.MARGIN_LIMIT_NS


def test_short_run_without_eoc_gives_no_value(tmp_path):
    path = record(tmp_path)
    data = np.loadtxt(path)
    data = data[data[:, 0] < 100e-9]
    data[:, 2 * budget.COLUMNS.index("eoc") + 1] = 0.0
    np.savetxt(path, data)
    with pytest.raises(BenchError, match="EOC did not rise"):
        budget.analyse(path, VDD)


def test_raw_points_are_put_on_the_deck_grid():
    time = np.array([0.0, 0.03e-9, 0.2e-9, 0.21e-9, 0.33e-9])
    grid, signals = budget.on_grid(time, {"ramp": 2e9 * time})
    assert np.allclose(np.diff(grid[:-1]), budget.GRID)
    assert grid[-1] == time[-1]
    assert np.allclose(signals["ramp"], 2e9 * grid)


def test_run_stopped_just_after_eoc_reads_like_a_whole_run(tmp_path):
    whole = budget.analyse(record(tmp_path), VDD)
    data = np.loadtxt(tmp_path / "budget.txt")
    # uneven raw points, ending at the first point past EOC's crossing
    keep = np.cumsum(np.tile([1, 4, 2, 7, 3], len(data)))
    keep = keep[keep < len(data)]
    data = data[keep]
    eoc = data[:, 2 * budget.COLUMNS.index("eoc") + 1]
    data = data[:np.argmax(eoc > VDD / 2) + 1]
    np.savetxt(tmp_path / "budget.txt", data)
    stopped = budget.analyse(tmp_path / "budget.txt", VDD)
    for figure in ("timeout_ns", "settle_ns", "forced_conversion_ns", "margin_ns"):
        assert stopped[figure] == pytest.approx(whole[figure], abs=0.05)
    assert stopped["dac_step_ns"] == pytest.approx(whole["dac_step_ns"], abs=1e9 * budget.GRID)
