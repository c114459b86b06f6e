import pytest

import flow
from flow import FlowError

CLEAN_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 838.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 4.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

VIOLATION = """violation type: Short
	srcs: net:_0214_ net:counts\\[65\\]
	bbox = (96.7600, 159.3450) - (96.9000, 159.3600) on Layer met1
"""

TIMING = """sta: corner {corner}
sta: check_setup begin
{check}sta: check_setup end
Startpoint: RST_N (input port clocked by CLK)
             0.6757   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""


def timing(corner="slow", check="", setup="15.3963", hold="0.6757"):
    return TIMING.format(corner=corner, check=check, setup=setup, hold=hold)


def test_a_clean_route_has_no_violation():
    assert flow.count_route_violations("", CLEAN_LOG) == 0


def test_violations_left_are_counted():
    log = CLEAN_LOG.replace("= 0.", "= 2.")
    assert flow.count_route_violations(VIOLATION * 2, log) == 2


def test_a_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="ends with 0"):
        flow.count_route_violations(VIOLATION, CLEAN_LOG)


def test_a_garbled_report_fails():
    with pytest.raises(FlowError, match="not empty"):
        flow.count_route_violations("bbox = (1, 2) on Layer met1\n", CLEAN_LOG)


def test_a_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        flow.count_route_violations("", "[INFO DRT-0198] Complete detail routing.\n")


def test_an_unfinished_route_fails():
    with pytest.raises(FlowError, match="completed"):
        flow.count_route_violations("", CLEAN_LOG.replace("Complete detail routing", "Start detail routing"))


def test_slacks_are_read():
    assert flow.read_slacks(timing(), "slow") == (15.3963, 0.6757)
    assert flow.read_slacks(timing(setup="-0.0120", hold="-1.5"), "slow") == (-0.012, -1.5)


@pytest.mark.parametrize("setup, hold", [("abc", "0.5"), ("15.0", "INF"), ("1e30", "0.2"), ("15.0", "nan")])
def test_a_garbled_or_untimed_slack_fails(setup, hold):
    with pytest.raises(FlowError):
        flow.read_slacks(timing(setup=setup, hold=hold), "slow")


def test_a_missing_slack_fails():
    with pytest.raises(FlowError, match="0 worst min"):
        flow.read_slacks(timing().replace("worst slack min 0.6757\n", ""), "slow")


def test_a_slack_printed_twice_fails():
    with pytest.raises(FlowError, match="2 worst max"):
        flow.read_slacks(timing() + "worst slack max 1.0\n", "slow")


def test_an_unconstrained_endpoint_fails():
    check = "Warning: There are 2 unconstrained endpoints.\n  DOUT[3]\n  SDO\n"
    with pytest.raises(FlowError, match="unconstrained"):
        flow.read_slacks(timing(check=check), "fast")


def test_output_without_the_constraint_check_fails():
    with pytest.raises(FlowError, match="no constraint check"):
        flow.read_slacks("worst slack max 15.0\nworst slack min 0.2\n", "fast")


def test_an_empty_output_fails():
    with pytest.raises(FlowError):
        flow.read_slacks("", "slow")


@pytest.mark.parametrize("slacks", [
    {"slow": (15.3963, 0.6757), "fast": (18.1668, 0.2211)},
    {"fast": (18.1668, 0.2211), "slow": (15.3963, 0.6757)},
])
def test_the_worst_is_taken_over_both_corners(slacks):
    assert flow.worst(slacks) == (15.3963, 0.2211)


@pytest.mark.parametrize("slacks", [
    {"slow": (-0.3, 0.1), "fast": (2.0, -0.05)},
    {"fast": (2.0, -0.05), "slow": (-0.3, 0.1)},
])
def test_the_worst_of_negative_slacks(slacks):
    assert flow.worst(slacks) == (-0.3, -0.05)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        flow.worst({})


def test_a_missing_database_fails(tmp_path):
    liberty = tmp_path / "slow.lib"
    liberty.write_text("library (slow) { }\n")
    with pytest.raises(FlowError, match="6_final.odb is missing"):
        flow.time_corner(tmp_path, tmp_path / "results", "slow", liberty)


def test_a_missing_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(FlowError, match="no Makefile"):
        flow.run_flow(tmp_path)


def test_no_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow.main() == 1


def test_a_flow_python_without_yaml_fails(tmp_path, monkeypatch):
    (tmp_path / "Makefile").write_text("all:\n")
    python = tmp_path / "python"
    python.write_text("#!/bin/sh\nexit 1\n")
    python.chmod(0o755)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PYTHON_EXE", str(python))
    with pytest.raises(FlowError, match="cannot import yaml"):
        flow.run_flow(tmp_path)


def test_the_corner_libraries_come_from_the_configuration():
    config = ("export CORNERS = slow fast\n"
              "export SLOW_LIB_FILES = $(PDK_ROOT)/lib/ss.lib\n"
              "export FAST_LIB_FILES = $(PDK_ROOT)/lib/ff.lib\n")
    libraries = flow.corner_libraries(config, "/pdk")
    assert {corner: str(path) for corner, path in libraries.items()} == {"slow": "/pdk/lib/ss.lib",
                                                                         "fast": "/pdk/lib/ff.lib"}


def test_a_configuration_without_a_fast_library_fails():
    with pytest.raises(FlowError, match="fast"):
        flow.corner_libraries("export SLOW_LIB_FILES = $(PDK_ROOT)/lib/ss.lib\n", "/pdk")


def test_the_committed_configuration_names_both_corners():
    libraries = flow.corner_libraries(flow.CONFIG.read_text(), "/pdk")
    assert "ss_" in libraries["slow"].name and "ff_" in libraries["fast"].name
