"""Error model tests"""

import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from model import sar_errors  # noqa: E402


def raw(name):
    return json.loads((CASES / f"{name}.json").read_text())


def case(name, **changes):
    data = raw(name)
    data.update(changes)
    return sar_errors.check_parameters(data)


def row(rows, comparison, name):
    found = [r for r in rows if r["comparison"] == comparison and r["case"] == name]
    assert len(found) == 1
    return found[0]


def run_model(path):
    return subprocess.run([sys.executable, "-m", "model.sar_errors", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


# Half-scale error by hand
def test_half_scale_error_by_hand():
    p = case("near_design")
    # D9 skipped: V_ref / 2 = 0.8 V / 2 = 0.4 V, and 0.4 V / (1.6 V / 1024) = 256 LSB, 255 to 257 after D8 at random.
    # Latest runt = 3.6 ns - 94 ps + 10 ps / 2 = 3.511 ns.
    # T_g = 3.511 ns - 1.2 ns = 2.311 ns = 46.22 tau_reg at 50 ps.
    # Window on one side = v_ready / a_total exp(-46.22) = 1.2 / 4 x 8.451e-21 = 2.535e-21 V.
    # One threshold, both sides, over 1.6 V: 2 x 2.535e-21 / 1.6 = 3.169e-21 per conversion.
    expected_probability = 3.169e-21
    d9 = row(sar_errors.bit_cases(p), 1, "fully_off")
    print(f"D9 fully off: {d9['errors']} LSB with P {d9['probability']:.4g}, by hand 255, 256 and 257 LSB with P 3.169e-21")
    assert d9["errors"] == [(255, 0.25), (256, 0.5), (257, 0.25)]
    assert d9["error_lsb"] == 257
    assert d9["probability"] == pytest.approx(expected_probability, rel=1e-3, abs=0)


# Skipped comparison against an ideal converter
def ideal_code(x, bits=10, skipped=None, next_decision=0):
    """Code of an ideal converter with VCM-based switching for an input x in LSB above the bottom of the range.

    A skipped comparison writes 0 and leaves its threshold in place, and the comparison after it decides next_decision.
    """
    threshold = 2 ** (bits - 1)
    code = 0
    for comparison in range(1, bits + 1):
        weight = 2 ** (bits - comparison)
        if comparison == skipped:
            continue
        decision = next_decision if skipped is not None and comparison == skipped + 1 else int(x >= threshold)
        code += decision * weight
        threshold += weight / 2 if decision else -weight / 2
    return code


def test_skip_of_d3_by_hand():
    # D3 is comparison 7 with a weight of 4 LSB, and 520 LSB is one of its thresholds.
    # Just above 520 the code is 520. Skipped, D9 to D4 give 512, D3 reads 0 and D2 sees 520 again.
    # D2 = 0 moves the threshold to 518, so D1 and D0 read 1 and the code is 515, 5 LSB low.
    # D2 = 1 gives 516, 4 LSB low. Just below 520 the code is 519, and the skip gives 515 or 516, 4 or 3 LSB low.
    codes = [ideal_code(520 + side, skipped=7, next_decision=decision) for side in (1e-6, -1e-6) for decision in (0, 1)]
    print(f"D3 skipped at 520 LSB: codes {codes}, by hand 515, 516, 515 and 516 against 520 and 519")
    assert ideal_code(520 + 1e-6) == 520 and ideal_code(520 - 1e-6) == 519
    assert codes == [515, 516, 515, 516]
    d3 = row(sar_errors.bit_cases(case("near_design")), 7, "fully_off")
    assert d3["errors"] == [(3, 0.25), (4, 0.5), (5, 0.25)]
    assert sar_errors.share_above(d3["errors"], 4) == 0.25


@pytest.mark.parametrize("comparison", range(1, 10))
def test_skip_errors_match_an_ideal_converter(comparison):
    # one threshold of comparison i, an odd multiple of 2^(10-i) LSB, approached from both sides
    threshold = 3 * 2 ** (10 - comparison) if comparison > 1 else 512
    errors = {}
    for side in (1e-6, -1e-6):
        right = ideal_code(threshold + side)
        for decision in (0, 1):
            error = abs(ideal_code(threshold + side, skipped=comparison, next_decision=decision) - right)
            errors[error] = errors.get(error, 0) + 0.25
    model = sar_errors.skip_errors(case("near_design"), comparison)
    print(f"comparison {comparison} skipped at {threshold} LSB: ideal converter {sorted(errors.items())}, model {model}")
    assert sorted(errors.items()) == sorted(model)


def test_paper_prototype_reproduces_equation_12():
    p = case("paper_prototype")
    # (12) with the prototype values of Section VII, capture edge and runt window at zero.
    # V_off / A_tot = 0.36 / 3.8 = 0.09474 V, exp(-200 ps / 13 ps) = exp(-15.385) = 2.082e-7.
    # Comparison 1: 0.09474 x 2.082e-7 x 2^1 / 1.2 V = 3.288e-8. Comparison 3: 4 times that.
    rows = sar_errors.bit_cases(p)
    first = row(rows, 1, "fully_off")["probability"]
    third = row(rows, 3, "fully_off")["probability"]
    print(f"prototype case 1: comparison 1 {first:.4g}, by hand 3.288e-8, comparison 3 {third:.4g}, by hand 1.315e-7")
    assert first == pytest.approx(3.288e-8, rel=1e-3, abs=0)
    assert third == pytest.approx(1.315e-7, rel=1e-3, abs=0)
    assert row(rows, 1, "fully_off")["errors"] == [(63, 0.25), (64, 0.5), (65, 0.25)]


# Weakly-on window
def test_weakly_on_window_by_hand():
    p = case("near_design")
    # The window runs from the latest full capture, 3.501 ns, to the latest runt, 3.511 ns.
    # Its one side is u(3.501 ns) - u(3.511 ns) = 2.535e-21 V x (exp(10 ps / 50 ps) - 1) = 5.613e-22 V.
    # D9: 2 x 5.613e-22 / 1.6 = 7.017e-22. A runt may resolve to a refusal, so its errors are the skip's, 255 to 257 LSB.
    d9 = row(sar_errors.bit_cases(p), 1, "weakly_on")
    print(f"D9 weakly on: {d9['errors']} LSB with P {d9['probability']:.4g}, by hand 255 to 257 LSB with P 7.017e-22")
    assert d9["probability"] == pytest.approx(7.017e-22, rel=1e-3, abs=0)
    assert d9["errors"] == [(255, 0.25), (256, 0.5), (257, 0.25)]


def test_weakly_on_window_follows_its_width():
    base = row(sar_errors.bit_cases(case("near_design")), 1, "weakly_on")["probability"]
    wider = row(sar_errors.bit_cases(case("near_design", t_weak_window=20e-12)), 1, "weakly_on")["probability"]
    closed = sar_errors.bit_cases(case("near_design", t_weak_window=0.0))
    # 20 ps against 10 ps: exp(-5 ps / 50 ps) (exp(0.4) - 1) / (exp(0.2) - 1) = 0.9048 x 0.4918 / 0.2214 = 2.010
    print(f"weakly on at 20 ps over 10 ps: {wider / base:.4f}, by hand 2.010, and {row(closed, 1, 'weakly_on')['probability']:g} with no window")
    assert wider / base == pytest.approx(2.010, rel=1e-3, abs=0)
    assert row(closed, 1, "weakly_on")["probability"] == 0


# Strongly-on case
def test_strongly_on_capture_after_the_time_out_by_hand():
    p = case("near_design", t_capture_edge=300e-12, t_weak_window=0.0, tau_dac_strong=0.6e-9)
    # The step starts 0.5 ns after RDY and leaves more than 0.5 LSB of 256 while its DAC time is below
    # 0.6 ns x ln 512 = 3.743 ns, so for RDY after 3.6 + 4.5 - 0.5 - 3.743 = 3.857 ns, up to the latest full capture at 3.9 ns.
    # u(3.857 ns) = 0.3 x exp(-53.14) = 2.504e-24 V, u(3.9 ns) = 0.3 x exp(-54) = 1.060e-24 V.
    # D9: 2 x (2.504e-24 - 1.060e-24) / 1.6 = 1.806e-24. Largest error 256 x exp(-3.7 / 0.6) = 0.5371 LSB.
    rows = sar_errors.bit_cases(p)
    d9 = row(rows, 1, "strongly_on")
    d8 = row(rows, 2, "strongly_on")
    print(f"D9 strongly on: {d9['error_lsb']:.4g} LSB with P {d9['probability']:.4g}, by hand 0.5371 LSB with P 1.806e-24;"
          f" D8 {d8['probability']:g}")
    assert d9["probability"] == pytest.approx(1.806e-24, rel=1e-3, abs=0)
    assert d9["error_lsb"] == pytest.approx(0.5371, rel=1e-3, abs=0)
    assert d8["probability"] == 0


def test_strong_step_starts_at_the_capture():
    # Without the capture delay the same step has 4.2 ns and leaves 256 x exp(-4.2 / 0.6) = 0.2334 LSB, below 0.5 LSB.
    prompt = case("near_design", t_capture_edge=300e-12, t_weak_window=0.0, tau_dac_strong=0.6e-9, t_capture_delay=0.0)
    late = case("near_design", t_capture_edge=300e-12, t_weak_window=0.0, tau_dac_strong=0.6e-9)
    d9_prompt = row(sar_errors.bit_cases(prompt), 1, "strongly_on")
    d9_late = row(sar_errors.bit_cases(late), 1, "strongly_on")
    print(f"D9 strongly on: prompt step {d9_prompt['error_lsb']:.4g} LSB with P {d9_prompt['probability']:g},"
          f" step 0.5 ns after RDY {d9_late['error_lsb']:.4g} LSB with P {d9_late['probability']:.4g}")
    assert d9_prompt["error_lsb"] == pytest.approx(0.2334, rel=1e-3, abs=0)
    assert d9_prompt["probability"] == 0
    assert d9_late["probability"] > 0


def test_capture_before_the_time_out_keeps_the_whole_window():
    p = case("near_design")
    # 256 x exp(-(4.5 ns - 0.5 ns) / 0.45 ns) = 256 x 1.379e-4 = 0.03531 LSB
    d9 = row(sar_errors.bit_cases(p), 1, "strongly_on")
    print(f"D9 strongly on before TOUT: {d9['error_lsb']:.4g} LSB, by hand 0.03531, P {d9['probability']:g}")
    assert d9["error_lsb"] == pytest.approx(0.03531, rel=1e-3, abs=0)
    assert d9["probability"] == 0


def test_unsettled_step_counts_from_one_lsb_below_the_limit():
    # The comparisons after an unsettled step can add 1 LSB, so a limit of 1.5 LSB counts D9's steps above 0.5 LSB,
    # the band of 1.806e-24 worked out above, where a step above 1.5 LSB alone would count nothing.
    p = case("near_design", t_capture_edge=300e-12, t_weak_window=0.0, tau_dac_strong=0.6e-9)
    total = sar_errors.error_probability(p, 1.5)
    skips = sum(r["probability"] * sar_errors.share_above(r["errors"], 1.5)
                for r in sar_errors.bit_cases(p) if r["case"] != "strongly_on")
    print(f"limit 1.5 LSB: p_error {total:.4g}, skips and runts {skips:.4g}, full captures {total - skips:.4g}, by hand 1.806e-24")
    assert sar_errors.strong_probability(p, 1, 1.5) == 0
    assert total - skips == pytest.approx(1.806e-24, rel=1e-3, abs=0)


# Sum over bits and cases
def test_error_probability_sums_the_cases_above_the_limit():
    p = case("near_design")
    rows = sar_errors.bit_cases(p)
    # Skips and runts above 4 LSB at comparisons 1 to 6, 255 to 257 down to 7 to 9 LSB, and a quarter
    # of comparison 7's bands, whose 3 to 5 LSB exceed 4 LSB only at 5. No full capture leaves a step above 3 LSB.
    terms = [row(rows, i, name)["probability"] for i in range(1, 7) for name in ("fully_off", "weakly_on")]
    terms += [0.25 * row(rows, 7, name)["probability"] for name in ("fully_off", "weakly_on")]
    total = sar_errors.error_probability(p, 4)
    print(f"p_error {total:.4g} against the sum of fourteen terms {sum(terms):.4g} and the largest {max(terms):.4g}")
    assert total == pytest.approx(sum(terms), rel=1e-9, abs=0)
    assert total > 1.9 * max(terms)
    assert row(rows, 8, "fully_off")["error_lsb"] == 3


def test_paper_largest_term_in_both_orders():
    # Short weak time constant, fully off is the largest. Long one, weakly on is.
    fast = sar_errors.paper_probability(case("near_design", tau_dac_weak=0.45e-9), 4)
    slow = sar_errors.paper_probability(case("near_design", tau_dac_weak=1.5e-9), 4)
    print(f"paper unchanged, fast weak DAC: fully off {fast['fully_off']:.3g}, weakly on {fast['weakly_on']:.3g};"
          f" slow: fully off {slow['fully_off']:.3g}, weakly on {slow['weakly_on']:.3g}")
    assert fast["fully_off"] > fast["weakly_on"]
    assert fast["largest"] == fast["fully_off"]
    assert slow["weakly_on"] > slow["fully_off"]
    assert slow["largest"] == slow["weakly_on"]


# Decision-time line
def test_decision_line_fit_known_answer():
    differences = [1e-6, 3e-6, 1e-5, 1e-4, 1e-3]
    # t = 1.1 ns - 40 ps ln|dv|, and the same with twice the slope
    times = [1.1e-9 - 40e-12 * math.log(dv) for dv in differences]
    doubled = [1.1e-9 - 80e-12 * math.log(dv) for dv in differences]
    tau, intercept = sar_errors.fit_decision_line(differences, times)
    tau_back, _ = sar_errors.fit_decision_line(differences[::-1], times[::-1])
    tau_doubled, _ = sar_errors.fit_decision_line(differences, doubled)
    print(f"decision line: {tau * 1e12:.3f} ps at 1 V {intercept * 1e9:.4f} ns, reversed {tau_back * 1e12:.3f} ps,"
          f" doubled {tau_doubled * 1e12:.3f} ps")
    assert tau == pytest.approx(40e-12, rel=1e-9, abs=0)
    assert intercept == pytest.approx(1.1e-9, rel=1e-9, abs=0)
    assert tau_back == pytest.approx(40e-12, rel=1e-9, abs=0)
    assert tau_doubled == pytest.approx(80e-12, rel=1e-9, abs=0)
    with pytest.raises(sar_errors.ProcedureError):
        sar_errors.fit_decision_line(differences, times[::-1])


def test_decision_time_and_its_agreement():
    p = case("near_design")
    # 1.2 ns + 50 ps ln(1.2 / (4 x 1e-6)) = 1.2 ns + 50 ps x 12.61 = 1.8306 ns
    model = sar_errors.decision_time(p, 1e-6)
    negative = sar_errors.decision_time(p, -1e-6)
    differences = [1e-6, 1e-5, 1e-4]
    measured = [sar_errors.decision_time(p, dv) for dv in differences]
    measured[1] *= 1.1
    worst = sar_errors.decision_error_pct(p, differences, measured)
    print(f"decision at 1 uV {model * 1e9:.4f} ns, by hand 1.8306 ns; one point 10% late reads {worst:.3f}%")
    assert model == pytest.approx(1.8306e-9, rel=1e-4, abs=0)
    assert negative == model
    assert worst == pytest.approx(100 / 11, rel=1e-6, abs=0)
    assert sar_errors.decision_time(p, 0) == math.inf


# Tap counts and their window
def test_tap_count_by_hand():
    p = case("paper_prototype")
    # TM = 01 at 300 ps: u = 0.36 / 3.8 x exp(-(300 - 120) / 13) = 0.09474 x 9.698e-7 = 9.188e-8 V.
    # P(|x| < u) for 0.5 mV rms = erf(9.188e-8 / (0.5e-3 x 1.4142)) = 1.4662e-4, so 9.609 of 65536.
    counts = sar_errors.tap_counts(p)
    quieter = sar_errors.tap_counts(case("paper_prototype", noise_rms=1e-3))
    faster = sar_errors.tap_counts(p, ibias=10e-6)
    print(f"TM = 01: {counts['01']:.4f} counts, by hand 9.609; twice the noise {quieter['01']:.4f};"
          f" at 10 uA {faster['01']:.4g}")
    assert counts["01"] == pytest.approx(9.609, rel=1e-3, abs=0)
    assert quieter["01"] == pytest.approx(counts["01"] / 2, rel=1e-6, abs=0)
    # At 10 uA the sweep gives 150 ps, u = 0.09474 x exp(-30 / 13) = 9.42 mV, far beyond the noise, so every conversion counts.
    assert faster["01"] == pytest.approx(65536, rel=1e-9, abs=0)


def test_flag_edge_moves_the_counts():
    # An edge 13 ps earlier counts decisions one tau_reg earlier, e times as many while the counts are few.
    p = case("paper_prototype")
    earlier = sar_errors.tap_counts(case("paper_prototype", t_flag_edge=-13e-12))
    later = sar_errors.tap_counts(case("paper_prototype", t_flag_edge=13e-12))
    print(f"TM = 01: {sar_errors.tap_counts(p)['01']:.4f} counts, edge 13 ps earlier {earlier['01']:.4f}, later {later['01']:.4f}")
    assert earlier["01"] == pytest.approx(sar_errors.tap_counts(p)["01"] * math.e, rel=1e-6, abs=0)
    assert later["01"] == pytest.approx(sar_errors.tap_counts(p)["01"] / math.e, rel=1e-6, abs=0)


def test_tap_interpolation_by_hand():
    p = case("near_design")
    # Halfway in 1/IBIAS between 4 and 5 uA is 4.444 uA, where TM = 01 lies halfway between 2.225 and 2.0 ns.
    middle = 1 / ((1 / 4e-6 + 1 / 5e-6) / 2)
    at_point = sar_errors.tap_at(p, "11", 6e-6)
    halfway = sar_errors.tap_at(p, "01", middle)
    print(f"TM = 11 at 6 uA {at_point * 1e9:.5f} ns, TM = 01 at {middle * 1e6:.4f} uA {halfway * 1e9:.5f} ns, by hand 2.1125 ns")
    assert at_point == pytest.approx(1.76667e-9, rel=1e-12, abs=0)
    assert halfway == pytest.approx(2.1125e-9, rel=1e-9, abs=0)
    for outside in (2.9e-6, 8.1e-6):
        with pytest.raises(sar_errors.ProcedureError):
            sar_errors.tap_at(p, "01", outside)


def test_counts_need_a_sweep():
    data = raw("near_design")
    data.pop("tap_sweep")
    data.pop("t_flag_edge")
    p = sar_errors.check_parameters(data)
    with pytest.raises(sar_errors.ProcedureError):
        sar_errors.tap_counts(p)
    with pytest.raises(sar_errors.ProcedureError):
        sar_errors.production_test(p, seed=1)


def swapped_sweep():
    data = raw("near_design")["tap_sweep"]
    return dict(data, **{"01": data["11"], "11": data["01"]})


def test_tap_window_in_both_orders():
    p = case("near_design")
    window = sar_errors.tap_window(p)
    other = sar_errors.tap_window(case("near_design", tap_sweep=swapped_sweep()))
    low, high = window["range"]
    print(f"window from {low * 1e6:.4f} to {high * 1e6:.4f} uA, taps swapped {other['range'][0] * 1e6:.4f}"
          f" to {other['range'][1] * 1e6:.4f} uA")
    assert other["range"] == pytest.approx(window["range"], rel=1e-12, abs=0)

    # Within the window every tap counts from 10 to 10% of 65536, and one step beyond either end
    # the longest tap counts fewer than 10 or the shortest more than 10%.
    step = sar_errors.WINDOW_STEP
    for ibias in (low, high):
        assert all(10 <= count <= 6553.6 for count in sar_errors.tap_counts(p, ibias=ibias).values())
    below = sar_errors.tap_counts(p, ibias=low - step)
    above = sar_errors.tap_counts(p, ibias=high + step)
    print(f"one step below, TM = 01 counts {below['01']:.3f}; one step above, TM = 11 counts {above['11']:.1f}")
    assert below["01"] < 10
    assert above["11"] > 6553.6


def test_window_by_hand():
    # The thresholds lie 250 ps before the taps. 10 counts need u = 5.16e-8 V, RDY at
    # 1.2 + 0.05 ln(1.2 / (4 x 5.16e-8)) = 1.979 ns, a TM = 01 tap of 2.229 ns, 4.5 fC / 1.129 ns = 3.99 uA.
    # 10% needs u = 3.394e-5 V, RDY at 1.654 ns, a TM = 11 tap of 1.904 ns, 4.0 fC / 0.804 ns = 4.97 uA.
    window = sar_errors.tap_window(case("near_design"))
    low, high = window["range"]
    print(f"window from {low * 1e6:.3f} to {high * 1e6:.3f} uA, by hand 3.99 to 4.97 uA")
    assert low == pytest.approx(3.99e-6, abs=0.02e-6)
    assert high == pytest.approx(4.97e-6, abs=0.02e-6)


def test_taps_spread_too_wide_have_no_window():
    # TM = 01 at twice TM = 11 counts nothing wherever TM = 11 stays below 10%
    sweep = dict(raw("near_design")["tap_sweep"])
    sweep["01"] = [2 * value for value in sweep["11"]]
    window = sar_errors.tap_window(case("near_design", tap_sweep=sweep))
    print(f"TM = 01 at twice TM = 11: bounds {window['bounds']}, range {window['range']}")
    assert window["range"] is None


# Production procedure
def test_production_fit_on_expected_counts():
    p = case("near_design")
    # Expected counts carry no counting error, so the fit misses only by the curvature of erf,
    # about x^2 / 3 at x = 0.09 for 10% of the conversions, a quarter of a percent in ln(count).
    result = sar_errors.production_test(p, seed=None)
    print(f"expected counts {result['counts']} at {result['ibias'] * 1e6:.3g} uA fit {result['tau_fit'] * 1e12:.3f} ps")
    assert result["tau_fit"] == pytest.approx(50e-12, rel=0.01, abs=0)


@pytest.mark.parametrize("name, tau", [("near_design", 50e-12), ("paper_prototype", 13e-12)])
def test_production_fit_recovers_tau_reg(name, tau):
    p = case(name)
    result = sar_errors.production_test(p, seed=1)
    print(f"{name}: counts {result['counts']} at {result['ibias'] * 1e6:.3g} uA, fit {result['tau_fit'] * 1e12:.3f} ps,"
          f" {100 * result['tau_error']:+.2f}%, counting error {100 * result['standard_error']:.2f}%")
    assert abs(result["tau_error"]) < 3 * result["standard_error"]
    assert abs(result["tau_error"]) < 0.10


def test_taps_at_another_ibias_scale_the_fit():
    p = case("near_design")
    right = sar_errors.production_test(p, seed=1)
    wrong = sar_errors.production_test(p, seed=1, tap_ibias=5e-6)
    # The taps of the case differ only in their charge over IBIAS, so taps measured at 5 uA in place
    # of the IBIAS of the counts scale every difference, and the fitted tau, by that IBIAS over 5 uA.
    ratio = right["ibias"] / 5e-6
    print(f"counts at {right['ibias'] * 1e6:.3g} uA: taps there fit {right['tau_fit'] * 1e12:.2f} ps,"
          f" taps at 5 uA fit {wrong['tau_fit'] * 1e12:.2f} ps, {100 * (wrong['tau_fit'] / right['tau_fit'] - 1):+.1f}%")
    assert right["ibias"] != 5e-6
    assert wrong["tau_fit"] / right["tau_fit"] == pytest.approx(ratio, rel=1e-4, abs=0)


def test_procedure_without_a_window_fails():
    sweep = dict(raw("near_design")["tap_sweep"])
    sweep["01"] = [2 * value for value in sweep["11"]]
    with pytest.raises(sar_errors.ProcedureError):
        sar_errors.production_test(case("near_design", tap_sweep=sweep), seed=1)


# Parameters that must move the answer
def test_factor_of_two_and_sign_move_the_answer():
    base = sar_errors.error_probability(case("near_design"))
    gain = sar_errors.error_probability(case("near_design", a_total=8.0))
    slower = sar_errors.error_probability(case("near_design", tau_reg=100e-12))
    sign = sar_errors.error_probability(case("near_design", t_capture_edge=94e-12))
    scale = sar_errors.error_probability(case("near_design", v_full_scale=3.2))
    print(f"p_error {base:.3g}; twice a_total {gain:.3g}; twice tau_reg {slower:.3g}; capture edge after TOUT"
          f" {sign:.3g}; twice the full scale {scale:.3g}")
    assert gain == pytest.approx(base / 2, rel=1e-9, abs=0)
    assert slower > 1e6 * base
    # An edge 188 ps later shrinks every band by exp(188 / 50) = 42.9.
    assert sign == pytest.approx(base * math.exp(-188 / 50), rel=1e-6, abs=0)
    assert scale == pytest.approx(base / 2, rel=1e-9, abs=0)


def test_ibias_scaling():
    p = case("near_design")
    faster = sar_errors.scaled(p, 10e-6)
    print(f"at 10 uA: time-out {faster['t_timeout'] * 1e9:.3g} ns, settle {faster['t_settle'] * 1e9:.3g} ns,"
          f" capture edge {faster['t_capture_edge'] * 1e12:.3g} ps")
    assert faster["t_timeout"] == pytest.approx(1.8e-9, rel=1e-9, abs=0)
    assert faster["t_settle"] == pytest.approx(2.25e-9, rel=1e-9, abs=0)
    assert faster["t_capture_edge"] == p["t_capture_edge"]
    # The short taps come from the sweep at any IBIAS and are not scaled.
    assert faster["tap_sweep"] == p["tap_sweep"]


# Script and its inputs
def test_script_prints_every_figure():
    result = run_model(CASES / "near_design.json")
    print(result.stdout)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    table = [line for line in lines if line.split()[:1] and line.split()[0].isdigit()]
    assert len(table) == 30
    assert any(line.startswith("p_error = ") for line in lines)
    assert "noise_uv = 270" in lines
    assert any("puts all three taps within the count window" in line for line in lines)
    assert "estimate from .noise" in result.stdout


def test_script_reports_a_missing_window(tmp_path):
    data = raw("near_design")
    data["tap_sweep"]["01"] = [2 * value for value in data["tap_sweep"]["11"]]
    path = tmp_path / "wide.json"
    path.write_text(json.dumps(data))
    result = run_model(path)
    print(result.stdout.splitlines()[-2:])
    assert result.returncode == 0
    assert "sar_errors: no IBIAS from 3 to 8 uA puts all three taps within the count window" in result.stdout.splitlines()


BAD_FILES = [
    ("missing key", lambda d: d.pop("tau_reg"), "tau_reg"),
    ("text value", lambda d: d.update(a_total="four"), "a_total"),
    ("not finite", lambda d: d.update(t_settle=float("nan")), "t_settle"),
    ("negative", lambda d: d.update(tau_reg=-50e-12), "tau_reg"),
    ("zero noise", lambda d: d.update(noise_rms=0), "noise_rms"),
    ("levels swapped", lambda d: d.update(v_off=1.25, v_on=0.45), "v_off"),
    ("time constants swapped", lambda d: d.update(tau_dac_weak=0.45e-9, tau_dac_strong=1.5e-9), "tau_dac_weak"),
    ("tap missing", lambda d: d["taps"].pop("10"), "taps.10"),
    ("tap beyond the time-out", lambda d: d["taps"].update({"11": 4e-9}), "taps.11"),
    ("sweep without its edge", lambda d: d.pop("t_flag_edge"), "t_flag_edge"),
    ("sweep current falling", lambda d: d["tap_sweep"]["ibias"].reverse(), "tap_sweep.ibias"),
    ("sweep list short", lambda d: d["tap_sweep"]["10"].pop(), "tap_sweep"),
    ("sweep tap garbled", lambda d: d["tap_sweep"]["11"].__setitem__(2, "fast"), "tap_sweep.11"),
    ("bits not whole", lambda d: d.update(bits=10.5), "bits"),
    ("flag for a number", lambda d: d.update(vdd=True), "vdd"),
]


@pytest.mark.parametrize("label, change, key", BAD_FILES, ids=[entry[0] for entry in BAD_FILES])
def test_bad_parameter_fails(tmp_path, label, change, key):
    data = raw("near_design")
    change(data)
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    result = run_model(path)
    print(f"{label}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode != 0
    assert key in result.stderr
    assert "p_error" not in result.stdout


def test_missing_and_garbled_files_fail(tmp_path):
    missing = run_model(tmp_path / "absent.json")
    garbled_path = tmp_path / "garbled.json"
    garbled_path.write_text('{"corner": "tt", "vdd": 1.8, "tau_reg": ')
    garbled = run_model(garbled_path)
    listed = tmp_path / "list.json"
    listed.write_text("[1, 2, 3]")
    not_object = run_model(listed)
    for name, result in (("missing", missing), ("garbled", garbled), ("not an object", not_object)):
        print(f"{name} file: exit {result.returncode}, {result.stderr.strip()}")
        assert result.returncode != 0
        assert "p_error" not in result.stdout
