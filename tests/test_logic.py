import pytest

import logic
from logic import LogicError

FINISHED = "bench: seed 1\n{figure}\nsar_test_bench.sv:207: $finish called at 144718751000 (1ps)\n"


def test_a_count_is_read():
    assert logic.read_count(FINISHED.format(figure="failures = 0"), "failures") == 0
    assert logic.read_count(FINISHED.format(figure="unknown_outputs = 17"), "unknown_outputs") == 17


def test_a_missing_figure_fails():
    with pytest.raises(LogicError, match="no failures"):
        logic.read_count(FINISHED.format(figure="bench: 0 failures"), "failures")


def test_a_figure_printed_twice_fails():
    with pytest.raises(LogicError, match="2 times"):
        logic.read_count("failures = 0\nfailures = 3\n", "failures")


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "0 0", "nan"])
def test_a_garbled_figure_fails(value):
    with pytest.raises(LogicError, match="not a count"):
        logic.read_count(f"failures = {value}\n", "failures")


def test_a_finished_run_passes():
    logic.check_finished(FINISHED.format(figure="failures = 0"), 0, "bench")


def test_a_run_without_finish_fails():
    with pytest.raises(LogicError, match="did not reach"):
        logic.check_finished("bench: seed 1\nfailures = 0\n", 0, "bench")


def test_a_run_with_an_error_code_fails():
    with pytest.raises(LogicError, match="exited with 1"):
        logic.check_finished(FINISHED.format(figure="failures = 0"), 1, "bench")


def test_a_fatal_message_fails():
    text = FINISHED.format(figure="failures = 0") + "ERROR: bench.sv:3: $fatal\n"
    with pytest.raises(LogicError):
        logic.check_finished(text, 0, "bench")


def test_a_missing_design_fails_to_compile(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "DESIGN", tmp_path / "missing.sv")
    with pytest.raises(LogicError, match="iverilog failed"):
        logic.simulate(tmp_path, "reset", "sar_test_reset.sv", "unknown_outputs", "reset:")


def test_a_design_with_a_latch_fails(tmp_path, monkeypatch):
    design = tmp_path / "latch.sv"
    design.write_text("module sar_test(input logic G, input logic A, output logic Q);\n"
                      "  always_latch if (G) Q = A;\nendmodule\n")
    monkeypatch.setattr(logic, "DESIGN", design)
    with pytest.raises(LogicError, match="latch"):
        logic.check_latches(tmp_path)


def test_the_design_has_no_latch(tmp_path):
    logic.check_latches(tmp_path)


def test_the_reset_test_runs(tmp_path):
    assert logic.simulate(tmp_path, "reset", "sar_test_reset.sv", "unknown_outputs", "reset:") == 0


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() == 1
