"""Regeneration bench measurement against a behavioural latch of known time constant."""

import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "regen.sp"

# The clock buffer keeps the kit's device names, served here by level-1 models.
# The latch state x grows as exp(t/tau) from the input current while CLKC is high.
HEADER = """Regeneration bench on a behavioural latch
.param vdd=1.8 vcm=0.9
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b stubn w={{w*1u}} l={{l*1u}}
.model stubn nmos level=1 vto=0.45 kp=300u
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 as=0 pd=0 ps=0
M1 d g s b stubp w={{w*1u}} l={{l*1u}}
.model stubp pmos level=1 vto=-0.45 kp=150u
.ends
.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS
Cx x 0 1p
Bx 0 x I = V(clkc) > 0.9 ? {gain}*(V(inp)-V(inn)+{offset}) + 1e-12*max(min(V(x),1),-1)/(V(x) > 0 ? {taup} : {taun}) : -1e-3*V(x)
BOP {high} 0 V = V(vdd)*0.5*(1+tanh(40*(V(x)-0.5)))
BON {low} 0 V = V(vdd)*0.5*(1+tanh(40*(-V(x)-0.5)))
.ends
.subckt sar_ready OUTP OUTN BP BN RDY FORCE VDD VSS
BBP bp 0 V = V(outp)
BBN bn 0 V = V(outn)
BR rdy 0 V = max(V(outp), V(outn))
.ends
"""


def run_bench(tmp_path, taup=30e-12, taun=30e-12, offset=1e-9, gain=1e-6, swapped=False):
    """The bench's own deck on the behavioural latch; returns the log."""
    high, low = ("outn", "outp") if swapped else ("outp", "outn")
    body = DECK.read_text().split("\n", 1)[1]
    header = HEADER.format(taup=taup, taun=taun, offset=offset, gain=gain, high=high, low=low)
    path = tmp_path / "regen.sp"
    path.write_text(header + body)
    print(f"regen deck: tau {taup * 1e12:g} and {taun * 1e12:g} ps, offset {offset * 1e6:g} uV", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = (\S+)$", log, re.M)
    return float(found[-1]) if found else None


def test_known_time_constant_is_measured(tmp_path):
    log = run_bench(tmp_path)
    assert figure(log, "tau_ps") == pytest.approx(30, rel=0.05)
    assert figure(log, "line_error_pct") < 10


def test_twice_the_time_constant_reads_twice(tmp_path):
    log = run_bench(tmp_path, taup=60e-12, taun=60e-12)
    assert figure(log, "tau_ps") == pytest.approx(60, rel=0.05)


@pytest.mark.parametrize("taup, taun", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_the_slower_side_is_taken_in_either_order(tmp_path, taup, taun):
    log = run_bench(tmp_path, taup=taup, taun=taun)
    assert figure(log, "tau_ps") == pytest.approx(45, rel=0.05)


def test_an_offset_moves_the_balance_point_and_not_the_figure(tmp_path):
    log = run_bench(tmp_path, offset=20e-6)
    balance = re.search(r"balance point: (\S+) uV", log)
    assert balance and float(balance.group(1)) == pytest.approx(-20, abs=0.5)
    assert figure(log, "tau_ps") == pytest.approx(30, rel=0.05)


def test_swapped_outputs_give_no_figure(tmp_path):
    log = run_bench(tmp_path, swapped=True)
    assert "wrong polarity" in log
    assert figure(log, "tau_ps") is None


def test_a_latch_that_never_decides_gives_no_figure(tmp_path):
    log = run_bench(tmp_path, gain=0, offset=0)
    assert "no clean decision" in log
    assert figure(log, "tau_ps") is None
