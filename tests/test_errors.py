"""Errors bench measurement tests"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "errors.py"
spec = importlib.util.spec_from_file_location("errors", SCRIPT)
errors = importlib.util.module_from_spec(spec)
spec.loader.exec_module(errors)
BenchError = errors.BenchError

VDD = 1.8
HALF = VDD / 2


def edge(time, at, rise=True, width=20e-12):
    """A rail-to-rail edge at time at."""
    level = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (level if rise else 1 - level)


def pulse(time, up, down):
    return edge(time, up) * (1 - edge(time, down) / VDD)


# Logs
def test_clean_log_passes_and_failures_fail():
    print("checking logs: clean, failed measure, aborted run, exit code")
    errors.check_log("tap_tout = 3.6e-09\n", "clean.sp")
    for log in ["meas tran trdy failed!\n", "Error: no such vector v(rdy)\n", "tran simulation(s) aborted\n",
                "doAnalyses: Timestep too small\n"]:
        with pytest.raises(BenchError):
            errors.check_log(log, "bad.sp")
    with pytest.raises(BenchError):
        errors.check_log("", "crashed.sp", returncode=1)


def test_read_value_takes_the_last_and_refuses_missing_or_garbled():
    log = "balance_base_v = 1e-05\nbalance_base_v = 6.13e-05\n"
    print(f"read {errors.read_value(log, 'balance_base_v')}")
    assert errors.read_value(log, "balance_base_v") == pytest.approx(6.13e-05)
    with pytest.raises(BenchError):
        errors.read_value(log, "bisection_failed")
    with pytest.raises(BenchError):
        errors.read_value("balance_fine_v = 5.8E-0x9\n", "balance_fine_v")
    with pytest.raises(BenchError):
        errors.read_value("balance_fine_v = nan\n", "balance_fine_v")


# Timer and decisions
def test_timer_times_known_answer():
    time = np.linspace(0, 12e-9, 12001)
    clkc = pulse(time, 1e-9, 5e-9) + edge(time, 9e-9)
    tout = pulse(time, 4.5e-9, 5.2e-9)
    timeout, settle = errors.timer_times(time, {"clkc": clkc, "tout": tout}, HALF)
    print(f"time-out {timeout * 1e9:.3f} ns, settle {settle * 1e9:.3f} ns, expected 3.5 and 4.5")
    assert timeout == pytest.approx(3.5e-9, abs=2e-12)
    assert settle == pytest.approx(4.5e-9, abs=2e-12)


def test_timer_without_time_out_fails():
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(BenchError):
        errors.timer_times(time, {"clkc": edge(time, 1e-9), "tout": np.zeros_like(time)}, HALF)


def decision_signals(time, ready, expire=None, bp_set=True):
    signals = {"clkc": edge(time, 1e-9), "rdy": edge(time, ready),
               "bp": edge(time, ready - 50e-12) if bp_set else np.zeros_like(time),
               "bn": np.zeros_like(time) if bp_set else edge(time, ready - 50e-12),
               "tout": np.zeros_like(time) if expire is None else edge(time, expire)}
    return signals


def test_decision_time_known_answer_and_refusals():
    time = np.linspace(0, 5e-9, 5001)
    measured = errors.decision_time(time, decision_signals(time, 2.4e-9, expire=3e-9), HALF)
    print(f"decision {measured * 1e9:.3f} ns, expected 1.4")
    assert measured == pytest.approx(1.4e-9, abs=2e-12)
    with pytest.raises(BenchError):
        errors.decision_time(time, decision_signals(time, 2.4e-9, expire=2.0e-9), HALF)
    with pytest.raises(BenchError):
        errors.decision_time(time, decision_signals(time, 2.4e-9, bp_set=False), HALF)
    no_ready = decision_signals(time, 2.4e-9)
    no_ready["rdy"] = np.zeros_like(time)
    with pytest.raises(BenchError):
        errors.decision_time(time, no_ready, HALF)


def test_balance_run_must_reach_the_time_out_before_ready():
    time = np.linspace(0, 5e-9, 5001)
    timed_out = {"clkc": edge(time, 1e-9), "rdy": np.zeros_like(time), "tout": edge(time, 2.7e-9)}
    decided = dict(timed_out, rdy=edge(time, 2.6e-9))
    followed = dict(timed_out, rdy=edge(time, 2.8e-9))
    never = dict(timed_out, tout=np.zeros_like(time))
    print("balance run: timed out, decided first, RDY after TOUT, no time-out")
    assert errors.balance_timed_out(time, timed_out, HALF)
    assert not errors.balance_timed_out(time, decided, HALF)
    assert errors.balance_timed_out(time, followed, HALF)
    assert not errors.balance_timed_out(time, never, HALF)


# Polarity about the balance point
def test_polarity_decision_known_answers():
    time = np.linspace(0, 5e-9, 5001)
    above = errors.polarity_decision(time, decision_signals(time, 2.4e-9), HALF)
    below = errors.polarity_decision(time, decision_signals(time, 2.6e-9, bp_set=False), HALF)
    print(f"BP after {above[1] * 1e9:.3f} ns, BN after {below[1] * 1e9:.3f} ns, expected 1.4 and 1.6")
    assert above[0] == 1 and above[1] == pytest.approx(1.4e-9, abs=2e-12)
    assert below[0] == -1 and below[1] == pytest.approx(1.6e-9, abs=2e-12)
    assert above[2] == pytest.approx(4e-9, abs=2e-12)
    both = decision_signals(time, 2.4e-9)
    both["bn"] = both["bp"]
    assert errors.polarity_decision(time, both, HALF)[0] == 0
    never = decision_signals(time, 2.4e-9)
    never["rdy"] = np.zeros_like(time)
    side, decided, length = errors.polarity_decision(time, never, HALF)
    assert (side, decided) == (0, None) and length == pytest.approx(4e-9, abs=2e-12)


MODEL = {"t_pre": 1.7e-9, "tau_reg": 50e-12, "a_total": 20.0, "v_ready": 1.6}


def test_balance_checks_pass_and_fail():
    # model at 10 nV: 1.7 ns + 50 ps ln(1.6 / (20 x 1e-8)) = 1.7 ns + 50 ps x 15.895 = 2.4947 ns
    latest = errors.sar_errors.decision_time(MODEL, 10e-9)
    print(f"model at 10 nV {latest * 1e9:.4f} ns, by hand 2.4947")
    assert latest == pytest.approx(2.4947e-9, abs=1e-13)
    assert errors.balance_checks(MODEL, (1, 2.49e-9, 2.5e-9), (-1, 2.50e-9, 2.5e-9), (0, None, 15e-9)) == []
    assert errors.balance_checks(MODEL, (1, 2.49e-9, 2.5e-9), (-1, 2.50e-9, 2.5e-9), (1, 2.60e-9, 2.6e-9)) == []
    # a balance point that decides before the model's 10 nV or stops short, or a polarity on the wrong side or none
    early = errors.balance_checks(MODEL, (1, 2.49e-9, 2.5e-9), (-1, 2.50e-9, 2.5e-9), (1, 2.40e-9, 2.4e-9))
    short = errors.balance_checks(MODEL, (1, 2.49e-9, 2.5e-9), (-1, 2.50e-9, 2.5e-9), (0, None, 2.0e-9))
    swapped = errors.balance_checks(MODEL, (-1, 2.49e-9, 2.5e-9), (1, 2.50e-9, 2.5e-9), (0, None, 15e-9))
    missing = errors.balance_checks(MODEL, (0, None, 15e-9), (0, None, 15e-9), (0, None, 15e-9))
    print(f"early: {early}; short: {short}; swapped: {swapped}; missing: {missing}")
    assert len(early) == 1 and len(short) == 1 and len(swapped) == 2 and len(missing) == 2


# Regeneration against the model
def test_regeneration_fast_known_answer_in_both_orders():
    differences = [1e-5, 1e-3, 1e-8]
    exact = [errors.sar_errors.decision_time(MODEL, dv) for dv in differences]
    # the transistors 10% slower in regeneration at 1 mV and 20% slower at 10 nV, the model faster there
    slower = [exact[0], MODEL["t_pre"] + 1.1 * (exact[1] - MODEL["t_pre"]), MODEL["t_pre"] + 1.2 * (exact[2] - MODEL["t_pre"])]
    worst = errors.regeneration_fast_pct(MODEL, differences, slower)
    reverse = errors.regeneration_fast_pct(MODEL, differences[::-1], slower[::-1])
    # the transistors faster everywhere: the model errs slow and counts nothing
    faster = [MODEL["t_pre"] + 0.5 * (t - MODEL["t_pre"]) for t in exact]
    print(f"model 1/1.2 short at 10 nV reads {worst:.3f}%, reversed {reverse:.3f}%, by hand 16.667%;"
          f" model slow reads {errors.regeneration_fast_pct(MODEL, differences, faster):g}%")
    assert worst == pytest.approx(100 * 0.2 / 1.2, rel=1e-6)
    assert reverse == worst
    assert errors.regeneration_fast_pct(MODEL, differences, faster) == 0
    # a negative difference is judged by its size
    assert errors.regeneration_fast_pct(MODEL, [-1e-8], [slower[2]]) == pytest.approx(worst, rel=1e-9)


def test_regeneration_fast_before_t_pre():
    # At 0.1 V the model decides 1.7 ns + 50 ps ln(1.6 / 2) = 1.6888 ns, before t_pre itself.
    print("transistors before t_pre: the model later counts 0, the model sooner 100%")
    assert errors.regeneration_fast_pct(MODEL, [1e-3], [1.69e-9]) == 0
    assert errors.regeneration_fast_pct(MODEL, [0.1], [1.695e-9]) == 100
    assert errors.regeneration_fast_pct(MODEL, [0.1], [1.685e-9]) == 0


def test_regeneration_fast_refuses_missing_times():
    with pytest.raises(BenchError):
        errors.regeneration_fast_pct(MODEL, [1e-8], [None])
    with pytest.raises(BenchError):
        errors.regeneration_fast_pct(MODEL, [1e-8], [float("nan")])
    with pytest.raises(BenchError):
        errors.regeneration_fast_pct(MODEL, [1e-8], [-1.0e-9])
    with pytest.raises(BenchError):
        errors.regeneration_fast_pct(MODEL, [], [])
    with pytest.raises(BenchError):
        errors.regeneration_fast_pct(MODEL, [1e-8, 1e-5], [2.5e-9])


# Regeneration
def latch_run(tau, gain, difference, start=1e-9, integration=0.45e-9, ready_delay=60e-12):
    """Latch nodes growing as gain * difference * exp(t / tau) from the end of integration."""
    time = np.linspace(0, 4e-9, 40001)
    integrated = start + integration
    latch = np.where(time > integrated, gain * difference * np.exp((time - integrated) / tau), 0.0)
    latch = np.minimum(latch, VDD)
    ready_at = integrated + tau * math.log(1.2 / (gain * difference)) + ready_delay
    common = VDD * np.clip(1 - (time - start) / (2 * integration), 0, 1)
    signals = {"clkc": edge(time, start), "rdy": edge(time, ready_at), "outp": latch, "outn": np.zeros_like(time),
               "fp": common, "fn": common}
    return time, signals, ready_at - start


@pytest.mark.parametrize("tau", [30e-12, 60e-12])
def test_latch_fit_reads_back_its_latch(tau):
    time, signals, decision = latch_run(tau, 25.0, 3e-6)
    fit = errors.latch_fit(time, signals, HALF, 3e-6)
    predicted = fit["t_pre"] + fit["tau_reg"] * math.log(fit["v_ready"] / (fit["a_total"] * 3e-6))
    print(f"tau {tau * 1e12:.0f} ps read {fit['tau_reg'] * 1e12:.2f} ps, a_total {fit['a_total']:.2f},"
          f" decision {decision * 1e9:.4f} ns, formula {predicted * 1e9:.4f} ns")
    assert fit["tau_reg"] == pytest.approx(tau, rel=0.01)
    assert fit["a_total"] == pytest.approx(25.0, rel=0.03)
    assert predicted == pytest.approx(decision, abs=2e-12)


def test_latch_fit_of_a_starved_latch_ends_at_ready():
    time, signals, _ = latch_run(60e-12, 25.0, 3e-6)
    # the last stage snaps to the rail once the nodes pass 40 mV, and RDY follows 60 ps later
    snap = 1e-9 + 0.45e-9 + 60e-12 * math.log(40e-3 / (25.0 * 3e-6))
    signals["outp"] = np.where(time > snap, VDD, signals["outp"])
    signals["rdy"] = edge(time, snap + 60e-12)
    decision = snap + 60e-12 - 1e-9
    fit = errors.latch_fit(time, signals, HALF, 3e-6)
    predicted = fit["t_pre"] + fit["tau_reg"] * math.log(fit["v_ready"] / (fit["a_total"] * 3e-6))
    print(f"starved latch: T_pre {fit['t_pre'] * 1e9:.4f} ns, v_ready {fit['v_ready'] * 1e3:.1f} mV,"
          f" decision {decision * 1e9:.4f} ns, formula {predicted * 1e9:.4f} ns")
    assert fit["t_pre"] == pytest.approx(0.45e-9, abs=1e-12)
    assert fit["v_ready"] < VDD
    assert predicted == pytest.approx(decision, abs=2e-12)


def test_slower_fit_in_both_orders():
    # the same latch, one side 42 ps later through its ready path
    quick = {"tau_reg": 50e-12, "a_total": 20.0, "t_pre": 1.70e-9, "v_ready": 1.6}
    slow = dict(quick, t_pre=1.742e-9)
    # 1.742 ns + 50 ps ln(1.6 / (20 x 3e-6)) = 1.742 ns + 50 ps x 10.191 = 2.2515 ns
    print(f"slower side decides after {errors.fit_decision(slow, 3e-6) * 1e9:.4f} ns, by hand 2.2515")
    assert errors.fit_decision(slow, -3e-6) == pytest.approx(2.2515e-9, abs=1e-13)
    assert errors.slower_fit([quick, slow], 3e-6) is slow
    assert errors.slower_fit([slow, quick], 3e-6) is slow
    with pytest.raises(BenchError):
        errors.slower_fit([], 3e-6)


def test_latch_fit_refuses_a_ready_inside_the_window():
    time, signals, _ = latch_run(30e-12, 25.0, 3e-6)
    signals["rdy"] = edge(time, 1.6e-9)
    with pytest.raises(BenchError):
        errors.latch_fit(time, signals, HALF, 3e-6)
    with pytest.raises(BenchError):
        errors.latch_fit(time, signals, HALF, 0.0)


def test_regeneration_error_known_answer():
    parameters = {"t_pre": 1e-9, "tau_reg": 30e-12, "a_total": 20.0, "v_ready": 1.8}
    exact = [errors.sar_errors.decision_time(parameters, dv) for dv in [1e-5, 1e-3]]
    measured = [exact[0] + 0.1 * (exact[0] - 1e-9), exact[1]]
    worst = errors.regeneration_error_pct(parameters, [1e-5, 1e-3], measured)
    print(f"regeneration 10% slow at 10 uV reads {worst:.2f}%")
    assert worst == pytest.approx(100 * 0.1 / 1.1, rel=1e-6)
    with pytest.raises(BenchError):
        errors.regeneration_error_pct(parameters, [1e-5], [0.5e-9])
    with pytest.raises(BenchError):
        errors.regeneration_error_pct(parameters, [], [])


# Driver levels
def driver_sweep(start, full, current=1.5e-3):
    level = np.arange(0, VDD + 1e-9, 1e-3)
    share = np.clip((level - start) / (full - start), 0, 1)
    return level, -current * share


def test_conduction_levels_known_answer():
    level, current = driver_sweep(0.70, 0.80)
    start, full = errors.conduction_levels(level, current)
    print(f"linear turn-on from 0.70 to 0.80 V reads {start:.4f} to {full:.4f} V")
    assert start == pytest.approx(0.701, abs=1e-4)
    assert full == pytest.approx(0.799, abs=1e-4)


def test_conduction_levels_refuse_bad_sweeps():
    level, current = driver_sweep(0.70, 0.80)
    with pytest.raises(BenchError):
        errors.conduction_levels(level, np.zeros_like(current))
    with pytest.raises(BenchError):
        errors.conduction_levels(level, current + 1e-3)
    with pytest.raises(BenchError):
        errors.conduction_levels(level[::-1], current)
    with pytest.raises(BenchError):
        errors.conduction_levels(level[:5], current[:5])


def test_worse_levels_in_both_orders():
    down, up = (0.760, 0.779), (0.759, 0.761)
    print(f"down {down}, up {up}: {errors.worse_levels([down, up])}")
    assert errors.worse_levels([down, up]) == (0.759, 0.779)
    assert errors.worse_levels([up, down]) == (0.759, 0.779)
    with pytest.raises(BenchError):
        errors.worse_levels([(0.77, 0.77)])
    with pytest.raises(BenchError):
        errors.worse_levels([])


# DAC steps
def dac_run(tau, delay=0.0, step=-0.41, start=3.05e-9, stop=12e-9):
    time = np.linspace(0, stop, 12001)
    elapsed = np.maximum(time - start - delay, 0)
    difference = np.where(time > start, step * (1 - np.exp(-elapsed / tau)), 0.0)
    return time, difference


@pytest.mark.parametrize("tau", [0.3e-9, 0.6e-9])
def test_dac_time_constant_reads_back_its_step(tau):
    time, difference = dac_run(tau)
    fitted, step, bounded = errors.dac_time_constant(time, difference, 3.05e-9)
    print(f"tau {tau * 1e9:.2f} ns reads {fitted * 1e9:.4f} ns, step {step * 1e3:.1f} mV")
    assert fitted == pytest.approx(tau, rel=0.02)
    assert not bounded
    assert step == pytest.approx(0.41, rel=1e-3)


def test_dac_delay_counts_in_the_time_constant():
    time, prompt = dac_run(0.3e-9)
    _, late = dac_run(0.3e-9, delay=1e-9)
    prompt_tau, _, _ = errors.dac_time_constant(time, prompt, 3.05e-9)
    late_tau, _, _ = errors.dac_time_constant(time, late, 3.05e-9)
    print(f"1 ns late step reads {late_tau * 1e9:.3f} ns against {prompt_tau * 1e9:.3f} ns")
    assert late_tau > 1.5 * prompt_tau


def test_weak_step_against_the_full_target():
    time, full = dac_run(0.3e-9)
    _, partial = dac_run(0.3e-9, step=-0.205)
    _, still = dac_run(0.3e-9, step=-0.0)
    target = full[-1]
    fitted, step, bounded = errors.dac_time_constant(time, full, 3.05e-9, target)
    assert fitted == pytest.approx(0.3e-9, rel=0.02) and not bounded
    half_way, _, bounded = errors.dac_time_constant(time, partial, 3.05e-9, target)
    expected = (time[-1] - 3.05e-9) / math.log(2)
    print(f"a step that stops half way reads {half_way * 1e9:.2f} ns, a bound of {expected * 1e9:.2f} ns")
    assert bounded and half_way == pytest.approx(expected, rel=0.01)
    never, _, bounded = errors.dac_time_constant(time, still, 3.05e-9, target)
    print(f"a driver that never turns on reads {never * 1e9:.0f} ns")
    assert bounded and never == errors.TAU_CEILING


def test_dac_time_constant_refuses_unsettled_or_missing_steps():
    time, difference = dac_run(3e-9)
    with pytest.raises(BenchError):
        errors.dac_time_constant(time, difference, 3.05e-9)
    time, difference = dac_run(0.3e-9, step=-0.01)
    with pytest.raises(BenchError):
        errors.dac_time_constant(time, difference, 3.05e-9)
    with pytest.raises(BenchError):
        errors.dac_time_constant(time[:5], difference[:5], 3.05e-9)


# Race
def race_run(ready=None, set_at=None, p_end=VDD, px_end=0.0, n_set=False, second=9e-9, expire=4.7e-9):
    """Bit 9's nodes in one race run, with P setting at set_at and ending at p_end."""
    time = np.linspace(0, 10e-9, 10001)
    clkc = pulse(time, 1e-9, (ready or expire) + 0.1e-9) + (edge(time, second) if second else 0)
    zero = np.zeros_like(time)
    p = zero if set_at is None else np.where(time < set_at, edge(time, set_at), np.interp(time, [set_at, 10e-9], [VDD, p_end]))
    px = zero + VDD if set_at is None else np.where(time < set_at, VDD - edge(time, set_at), px_end)
    signals = {"clkc": clkc, "rdy": zero if ready is None else pulse(time, ready, ready + 0.3e-9),
               "tout": zero if expire is None else pulse(time, expire, expire + 0.3e-9),
               "p": p, "n": edge(time, 5e-9) if n_set else zero, "px": px, "nx": zero + VDD}
    return time, signals


def test_race_outcomes_known_answers():
    time, signals = race_run(ready=3.9e-9, set_at=4.2e-9)
    full = errors.race_outcome(time, signals, VDD)
    print(f"clean capture: {full['kind']}, delay {full['capture_delay'] * 1e12:.1f} ps")
    assert full["kind"] == "full"
    assert full["capture_delay"] == pytest.approx(0.3e-9, abs=15e-12)

    time, signals = race_run()
    assert errors.race_outcome(time, signals, VDD)["kind"] == "refused"

    time, signals = race_run(ready=4.6e-9, set_at=4.9e-9, p_end=0.8)
    assert errors.race_outcome(time, signals, VDD, 0.3e-9)["kind"] == "runt"

    time, signals = race_run(ready=4.6e-9, set_at=4.9e-9, px_end=0.9)
    assert errors.race_outcome(time, signals, VDD, 0.3e-9)["kind"] == "runt"

    time, signals = race_run(ready=4.6e-9, set_at=5.3e-9)
    print("P set 0.7 ns after RDY against a clean 0.3 ns: runt")
    assert errors.race_outcome(time, signals, VDD, 0.3e-9)["kind"] == "runt"
    assert errors.race_outcome(time, signals, VDD, 0.4e-9)["kind"] == "full"


def test_race_outcome_refuses_wrong_side_and_short_runs():
    time, signals = race_run(n_set=True)
    with pytest.raises(BenchError):
        errors.race_outcome(time, signals, VDD)
    time, signals = race_run(ready=3.9e-9, set_at=4.2e-9, second=None)
    with pytest.raises(BenchError):
        errors.race_outcome(time, signals, VDD)


def test_slowest_capture_in_both_orders():
    outcomes = [{"kind": "full", "capture_delay": 0.55e-9}, {"kind": "runt"}, {"kind": "full", "capture_delay": 0.44e-9},
                {"kind": "refused"}]
    print(f"capture delays 550 and 440 ps: {errors.slowest_capture(outcomes) * 1e12:.0f} ps,"
          f" reversed {errors.slowest_capture(outcomes[::-1]) * 1e12:.0f} ps")
    assert errors.slowest_capture(outcomes) == 0.55e-9
    assert errors.slowest_capture(outcomes[::-1]) == 0.55e-9
    with pytest.raises(BenchError):
        errors.slowest_capture([{"kind": "runt"}, {"kind": "refused"}])


def test_next_release_bisects_the_wider_gap():
    print("bisection without runts, and beside runts on either side")
    assert errors.next_release(0.0, 8.0, []) == 4.0
    assert errors.next_release(0.0, 8.0, [6.0]) == 3.0
    assert errors.next_release(0.0, 8.0, [2.0]) == 5.0
    assert errors.next_release(0.0, 8.0, [3.0, 2.0]) == 5.5


def test_capture_edge_known_answer():
    edge_time, window = errors.capture_edge(4.30e-9, 4.31e-9, 4.70e-9, 4.72e-9)
    print(f"edge {edge_time * 1e12:.1f} ps, window {window * 1e12:.1f} ps")
    assert edge_time == pytest.approx(-15e-12, abs=1e-15)
    assert window == pytest.approx(10e-12, abs=1e-15)
    with pytest.raises(BenchError):
        errors.capture_edge(4.31e-9, 4.30e-9, 4.70e-9, 4.72e-9)


def test_flag_edge_known_answer():
    # Releases at 1.00 and 1.02 ns leave the flag clear, 1.04 and 1.10 ns set it. The latest clear
    # run's RDY is at 1.40 ns, so the edge lies 10 ps later, 1.41 ns, which is -190 ps from TOUT at 1.60 ns.
    runs = [(1.00e-9, 1.38e-9, False), (1.10e-9, None, True), (1.02e-9, 1.40e-9, False), (1.04e-9, 1.42e-9, True)]
    forward = errors.flag_edge(runs, 1.60e-9)
    backward = errors.flag_edge(runs[::-1], 1.60e-9)
    print(f"edge {forward * 1e12:.1f} ps, runs reversed {backward * 1e12:.1f} ps")
    assert forward == pytest.approx(-190e-12, abs=1e-15)
    assert backward == forward


def test_flag_edge_before_every_run():
    runs = [(1.00e-9, 1.38e-9, True), (1.10e-9, None, True)]
    print(f"every run set the flag: {errors.flag_edge(runs, 1.60e-9)}")
    assert errors.flag_edge(runs, 1.60e-9) is None


@pytest.mark.parametrize("label, runs", [
    ("no set run", [(1.00e-9, 1.38e-9, False), (1.10e-9, 1.48e-9, False)]),
    ("set before clear", [(1.00e-9, 1.38e-9, True), (1.10e-9, 1.48e-9, False)]),
    ("clear run without RDY", [(1.00e-9, None, False), (1.10e-9, None, True)]),
    ("no runs", []),
])
def test_flag_edge_refuses_bad_runs(label, runs):
    print(f"{label}: {runs}")
    with pytest.raises(BenchError):
        errors.flag_edge(runs, 1.60e-9)


# Entry
def test_incomplete_environment_fails(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]:
        monkeypatch.delenv(name, raising=False)
    assert errors.main() == 2


def test_spice_numbers_with_and_without_suffix():
    print("4.5u, 5e-06, 8u, 1meg and a garbled value")
    assert errors.spice_number("4.5u") == pytest.approx(4.5e-6)
    assert errors.spice_number("5e-06") == pytest.approx(5e-6)
    assert errors.spice_number("8U") == pytest.approx(8e-6)
    assert errors.spice_number("1meg") == pytest.approx(1e6)
    with pytest.raises(BenchError):
        errors.spice_number("4.5uA")
    with pytest.raises(BenchError):
        errors.spice_number("")
