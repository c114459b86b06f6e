"""Error model of the timer-based loop"""

import json
import math
import sys
from pathlib import Path
from statistics import NormalDist

import numpy as np

CASES = ("fully_off", "weakly_on", "strongly_on")
TAPS = ("01", "10", "11")

# A full capture counts as strongly on while its DAC step is still more than half an LSB
# from its final value at the next comparison, which is the budget bench's settling criterion.
SETTLED_LSB = 0.5

# production test
CONVERSIONS = 65536
COUNT_LOW = 10
COUNT_HIGH_FRACTION = 0.1
TEST_IBIAS = (3e-6, 8e-6)
IBIAS_STEP = 0.05e-6
WINDOW_STEP = 0.01e-6

# key: lowest, highest, whether the lowest itself is allowed
RANGES = {
    "vdd": (0.5, 5.0, False),
    "ibias": (0.0, 1e-3, False),
    "tau_reg": (0.0, 1e-7, False),
    "a_total": (0.0, 1e6, False),
    "t_pre": (0.0, 1e-8, True),
    "v_ready": (0.0, 5.0, False),
    "v_off": (0.0, 5.0, False),
    "v_on": (0.0, 5.0, False),
    "tau_dac_weak": (0.0, 1e-7, False),
    "tau_dac_strong": (0.0, 1e-7, False),
    "t_timeout": (0.0, 1e-6, False),
    "t_settle": (0.0, 1e-6, False),
    "t_capture_edge": (-1e-8, 1e-8, True),
    "t_weak_window": (0.0, 1e-8, True),
    "t_capture_delay": (0.0, 1e-8, True),
    "noise_rms": (0.0, 0.1, False),
    "v_full_scale": (0.0, 10.0, False),
}
BITS_RANGE = (2, 16)

# Beyond this many tau_reg the probabilities underflow a double, and a zero would read as a pass.
LARGEST_EXPONENT = 700


class ParameterError(Exception):
    pass


class ProcedureError(Exception):
    pass


# Parameters

def _number(data, key, low, high, low_allowed, name=None):
    key_name = name or key
    if key not in data:
        raise ParameterError(f"key {key_name} is missing")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"key {key_name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"key {key_name} is not finite: {value}")
    if value < low or (value == low and not low_allowed) or value > high:
        side = "from" if low_allowed else "above"
        raise ParameterError(f"key {key_name} is out of range: {value:g}, allowed {side} {low:g} to {high:g}")
    return value


def _sweep(sweep):
    """Checked short taps against IBIAS: rising currents and one positive time a tap and current."""
    if not isinstance(sweep, dict):
        raise ParameterError(f"key tap_sweep is not an object: {sweep!r}")
    extra = sorted(set(sweep) - set(TAPS) - {"ibias"})
    if extra:
        raise ParameterError(f"key tap_sweep holds an unknown key {extra[0]!r}")
    lists = {}
    for key in ("ibias",) + TAPS:
        values = sweep.get(key)
        if not isinstance(values, list) or not values:
            raise ParameterError(f"key tap_sweep.{key} is not a list of numbers: {values!r}")
        high = RANGES["ibias"][1] if key == "ibias" else 1e-6
        lists[key] = [_number({key: value}, key, 0.0, high, False, f"tap_sweep.{key}") for value in values]
    if any(len(lists[tap]) != len(lists["ibias"]) for tap in TAPS):
        raise ParameterError("key tap_sweep holds lists of unequal length")
    if any(later <= earlier for earlier, later in zip(lists["ibias"], lists["ibias"][1:])):
        raise ParameterError("key tap_sweep.ibias does not rise")
    return lists


def check_parameters(data):
    """Checked copy of one corner's parameters, or ParameterError naming the key."""
    if not isinstance(data, dict):
        raise ParameterError("the parameters are not a JSON object")
    parameters = {}

    # corner name
    corner = data.get("corner")
    if corner is None:
        raise ParameterError("key corner is missing")
    if not isinstance(corner, str) or not corner.strip():
        raise ParameterError(f"key corner is not a name: {corner!r}")
    parameters["corner"] = corner

    # scalar values
    for key, (low, high, low_allowed) in RANGES.items():
        parameters[key] = _number(data, key, low, high, low_allowed)

    # resolution
    if "bits" not in data:
        raise ParameterError("key bits is missing")
    bits = data["bits"]
    if isinstance(bits, bool) or not isinstance(bits, (int, float)) or not math.isfinite(bits) or bits != int(bits):
        raise ParameterError(f"key bits is not a whole number: {bits!r}")
    if not BITS_RANGE[0] <= bits <= BITS_RANGE[1]:
        raise ParameterError(f"key bits is out of range: {bits}, allowed {BITS_RANGE[0]} to {BITS_RANGE[1]}")
    parameters["bits"] = int(bits)

    # test taps
    if "taps" not in data:
        raise ParameterError("key taps is missing")
    taps = data["taps"]
    if not isinstance(taps, dict):
        raise ParameterError(f"key taps is not an object of TM codes: {taps!r}")
    extra = sorted(set(taps) - set(TAPS))
    if extra:
        raise ParameterError(f"key taps holds an unknown TM code {extra[0]!r}, known are 01, 10 and 11")
    parameters["taps"] = {}
    for tap in TAPS:
        parameters["taps"][tap] = _number(taps, tap, 0.0, parameters["t_timeout"], False, f"taps.{tap}")

    # short taps against IBIAS and the flag's edge, measured together or not at all
    if ("tap_sweep" in data) != ("t_flag_edge" in data):
        raise ParameterError("keys tap_sweep and t_flag_edge go together")
    if "tap_sweep" in data:
        parameters["tap_sweep"] = _sweep(data["tap_sweep"])
        parameters["t_flag_edge"] = _number(data, "t_flag_edge", -1e-8, 1e-8, True)

    # relations between keys
    p = parameters
    if p["v_off"] >= p["v_on"]:
        raise ParameterError(f"keys v_off and v_on are out of order: v_off {p['v_off']:g} V must lie below v_on {p['v_on']:g} V")
    if p["v_on"] > p["vdd"]:
        raise ParameterError(f"key v_on is out of range: {p['v_on']:g} V lies above vdd {p['vdd']:g} V")
    if p["v_ready"] > p["vdd"]:
        raise ParameterError(f"key v_ready is out of range: {p['v_ready']:g} V lies above vdd {p['vdd']:g} V")
    if p["tau_dac_strong"] > p["tau_dac_weak"]:
        raise ParameterError("keys tau_dac_weak and tau_dac_strong are out of order: the weakly-on DAC cannot settle faster")
    if p["t_pre"] >= p["t_timeout"]:
        raise ParameterError("key t_pre is out of range: regeneration must start before the time-out")
    if p["t_weak_window"] >= p["t_settle"]:
        raise ParameterError("key t_weak_window is out of range: it must be shorter than the settle window")
    if p["t_capture_delay"] >= p["t_settle"]:
        raise ParameterError("key t_capture_delay is out of range: it must be shorter than the settle window")
    if abs(p["t_capture_edge"]) >= p["t_settle"]:
        raise ParameterError("key t_capture_edge is out of range: it must lie within a settle window of TOUT")
    if latest_full_capture(p) <= 0:
        raise ParameterError("key t_capture_edge is out of range: the capture edge lies before CLKC rises")
    if (latest_runt(p) - p["t_pre"]) / p["tau_reg"] > LARGEST_EXPONENT:
        raise ParameterError(f"key tau_reg is out of range: the time-out lies more than {LARGEST_EXPONENT} tau_reg"
                             " past the start of regeneration")
    return parameters


def read_parameters(path):
    """One corner's block parameters from a JSON file, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path} is not valid JSON: {error}")
    return check_parameters(data)


def scaled(parameters, ibias):
    """The same corner at another IBIAS, with the time-out and the settle delay as 1/IBIAS.

    The capture edge and the runt window are logic delays and stay as they are. The short taps
    hold a large fixed delay as well, so they are not scaled here but read from the tap sweep.
    """
    ratio = parameters["ibias"] / ibias
    result = dict(parameters)
    result["ibias"] = ibias
    result["t_timeout"] = parameters["t_timeout"] * ratio
    result["t_settle"] = parameters["t_settle"] * ratio
    return result


# Decision time

def decision_time(parameters, dv):
    """Seconds from CLKC rising to RDY for an input difference dv in volts."""
    # (3), (9): the latch difference a_total |dv| grows as exp(t / tau_reg) from t_pre.
    # This loop takes RDY at v_ready, the ready detector's trip, where the paper takes V_off.
    if dv == 0:
        return math.inf
    p = parameters
    return p["t_pre"] + p["tau_reg"] * math.log(p["v_ready"] / (p["a_total"] * abs(dv)))


def input_at(parameters, t, cap=math.inf):
    """Input difference whose RDY comes at time t, the inverse of decision_time, at most cap."""
    p = parameters
    if t == -math.inf:
        return cap
    if t == math.inf:
        return 0.0
    exponent = math.log(p["v_ready"] / p["a_total"]) - (t - p["t_pre"]) / p["tau_reg"]
    if exponent >= math.log(cap):
        return cap
    return math.exp(exponent)


def fit_line(x, y):
    """Least-squares slope and intercept of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2:
        raise ProcedureError(f"a line needs two or more pairs, got {x.size} and {y.size} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ProcedureError("a line was given a value that is not finite")
    spread = np.sum((x - x.mean()) ** 2)
    if spread == 0:
        raise ProcedureError("a line needs two distinct abscissae")
    slope = float(np.sum((x - x.mean()) * (y - y.mean())) / spread)
    return slope, float(y.mean() - slope * x.mean())


def fit_decision_line(differences, times):
    """tau_reg and the decision time at 1 V from decision times against ln |dv|."""
    if any(dv == 0 for dv in differences):
        raise ProcedureError("a decision time at zero input lies on no line")
    slope, intercept = fit_line([math.log(abs(dv)) for dv in differences], times)
    if slope >= 0:
        raise ProcedureError(f"decision time does not fall as the input grows (slope {slope:g} s)")
    return -slope, intercept


def decision_error_pct(parameters, differences, times):
    """Largest difference of the model's decision time from measured ones, in percent of the measured."""
    if len(differences) != len(times) or not differences:
        raise ProcedureError("decision times and inputs do not pair up")
    worst = 0.0
    for dv, measured in zip(differences, times):
        if not (math.isfinite(measured) and measured > 0):
            raise ProcedureError(f"measured decision time {measured!r} at {dv:g} V is not a positive number")
        worst = max(worst, 100 * abs(decision_time(parameters, dv) - measured) / measured)
    return worst


# Capture edges

def latest_runt(parameters):
    """Latest RDY whose capture can still start, a runt at the end of the window around the edge."""
    p = parameters
    return p["t_timeout"] + p["t_capture_edge"] + p["t_weak_window"] / 2


def latest_full_capture(parameters):
    """Latest RDY that the register cell captures at full level."""
    p = parameters
    return p["t_timeout"] + p["t_capture_edge"] - p["t_weak_window"] / 2


def dac_time(parameters, t_ready):
    """Time from the start of a captured DAC step to the next CLKC rising, for RDY at t_ready.

    RDY before TOUT ends the comparison itself and starts the settle delay, so such a capture
    has the whole settle window. A capture after TOUT has what is left of the window that TOUT started.
    The step itself starts only when the register cell has set P, t_capture_delay after RDY.
    """
    p = parameters
    return p["t_settle"] - max(0.0, t_ready - p["t_timeout"]) - p["t_capture_delay"]


# Error magnitudes

def lsb(parameters):
    return parameters["v_full_scale"] / 2 ** parameters["bits"]


def skip_error_lsb(parameters, comparison):
    """Weight of comparison i in LSB, the code error that a skip costs before the comparisons after it."""
    bits = parameters["bits"]
    # (7) |E_A| = V_ref / 2^N_C, with V_ref = V_FS / 2 for the VCM-based switching of this array
    if comparison < bits:
        return 2.0 ** (bits - 1 - comparison)
    # The last comparison switches no capacitor, so a skipped D0 reads 0 where it should read 1.
    return 1.0


def skip_errors(parameters, comparison):
    """Code errors in LSB of a skipped comparison i, each with its share of the band.

    The skip leaves the next comparison at the same threshold, with a residue of about the skipped
    one's band beside the comparator's noise, so it decides at random. With the input on either side
    of the threshold that gives w - 1, w and w + 1 LSB for a weight w, with shares 1/4, 1/2 and 1/4.
    """
    weight = skip_error_lsb(parameters, comparison)
    if comparison >= parameters["bits"]:
        return [(weight, 1.0)]
    return [(weight - 1, 0.25), (weight, 0.5), (weight + 1, 0.25)]


def share_above(errors, limit_lsb):
    """Share of a band whose code error lies above limit_lsb."""
    return sum(share for error, share in errors if error > limit_lsb)


def settling_error_lsb(parameters, comparison, t_dac, tau_dac):
    """Error left by a DAC step of comparison i after t_dac with time constant tau_dac, in LSB."""
    if comparison >= parameters["bits"]:
        return 0.0
    # (8) |E_B| = V_ref / 2^N_C exp(-T_DAC / tau_DAC)
    return skip_error_lsb(parameters, comparison) * math.exp(-t_dac / tau_dac)


# Probabilities

def band_probability(parameters, comparison, t_early, t_late):
    """P per conversion that comparison i has its RDY between t_early and t_late, input uniform."""
    p = parameters
    # (11) 2 dV 2^(i-1) f_Vin(V_th,i), where comparison i has 2^(i-1) thresholds and f_Vin = 1 / V_FS.
    # One side of a threshold holds at most half the threshold spacing, V_FS / 2^i.
    # The comparator's noise does not change this, because a uniform density convolved with noise stays uniform.
    cap = p["v_full_scale"] / 2 ** comparison
    width = input_at(p, t_early, cap) - input_at(p, t_late, cap)
    return 2 * width * 2 ** (comparison - 1) / p["v_full_scale"]


def side_share(parameters, comparison):
    """Share of a threshold's window whose code can be wrong, both sides above D0 and one side at D0."""
    return 0.5 if comparison == parameters["bits"] else 1.0


def strong_probability(parameters, comparison, limit_lsb):
    """P per conversion of a full capture whose DAC step leaves more than limit_lsb at the next comparison."""
    p = parameters
    weight = skip_error_lsb(p, comparison)
    if comparison >= p["bits"] or weight <= limit_lsb:
        return 0.0
    # (10) with V_on and tau_DAC,strong, case 3. Here the step of a full capture starts when P has
    # set, and the DAC time follows from the capture, dac_time(), not from the comparator's level.
    needed = p["tau_dac_strong"] * math.log(weight / limit_lsb) if limit_lsb > 0 else math.inf
    t_latest = latest_full_capture(p)
    if dac_time(p, t_latest) >= needed:
        return 0.0
    # latest RDY whose step has the time it needs
    t_earliest = p["t_timeout"] + p["t_settle"] - p["t_capture_delay"] - needed
    if dac_time(p, -math.inf) < needed:
        t_earliest = -math.inf
    return band_probability(p, comparison, t_earliest, t_latest)


def bit_cases(parameters):
    """Error in LSB and probability per conversion of each comparison and case.

    Each row gives its band's probability and the code errors within it with their shares. For the
    skips and runts error_lsb is the largest code error, and for a full capture it is the step left
    at the next comparison by the latest capture.
    """
    p = parameters
    rows = []
    for comparison in range(1, p["bits"] + 1):
        bit = f"D{p['bits'] - comparison}"
        share = side_share(p, comparison)
        skipped = skip_errors(p, comparison)

        # case 1, fully off
        # (12) with T_comp,g = t_timeout + t_capture_edge + t_weak_window / 2 - t_pre and V_off -> v_ready.
        # The time-out never writes the bit, so an RDY after the runt window is refused and
        # the pair stays at VCM. The paper's fully-off level V_off plays no part.
        rows.append({"comparison": comparison, "bit": bit, "case": "fully_off",
                     "error_lsb": max(error for error, _ in skipped), "errors": skipped,
                     "probability": share * band_probability(p, comparison, latest_runt(p), math.inf)})

        # case 2, weakly on
        # (10) and (13) do not hold here. Only an RDY within t_weak_window of the capture edge leaves
        # the register cell's capture latch between levels, and its band follows from that window
        # through tau_reg. Such a runt can still resolve to a refusal, and a late capture starts its
        # step at full size well after RDY, so the case counts the skip's own errors.
        rows.append({"comparison": comparison, "bit": bit, "case": "weakly_on",
                     "error_lsb": max(error for error, _ in skipped), "errors": skipped,
                     "probability": share * band_probability(p, comparison, latest_full_capture(p), latest_runt(p))})

        # case 3, strongly on
        # (14) does not hold here either. The largest error comes from the latest full capture, and
        # the case counts the captures whose step is still unsettled by more than SETTLED_LSB.
        strong_error = settling_error_lsb(p, comparison, dac_time(p, latest_full_capture(p)), p["tau_dac_strong"])
        rows.append({"comparison": comparison, "bit": bit, "case": "strongly_on", "error_lsb": strong_error,
                     "errors": [(strong_error, 1.0)],
                     "probability": strong_probability(p, comparison, SETTLED_LSB)})
    return rows


def error_probability(parameters, above_lsb=4):
    """P(code error above above_lsb) per conversion."""
    if not (math.isfinite(above_lsb) and above_lsb >= 0):
        raise ProcedureError(f"error limit {above_lsb!r} LSB is not a non-negative number")
    # (15) takes the largest term. The cases of one comparison and the comparisons themselves
    # occupy disjoint input bands, so the probability of their union is the sum. The largest alone
    # would understate it by up to the number of terms, so the sum is the safe bound here.
    total = 0.0
    for row in bit_cases(parameters):
        if row["case"] == "strongly_on":
            # The comparisons after an unsettled step add up to 1 LSB, as after a skip.
            total += strong_probability(parameters, row["comparison"], above_lsb - 1)
        else:
            total += row["probability"] * share_above(row["errors"], above_lsb)
    return total


def paper_probability(parameters, above_lsb=4):
    """Sections V and VI applied to this loop unchanged, (12) to (15), for comparison only."""
    p = parameters
    v_ref = p["v_full_scale"] / 2
    e1 = above_lsb * lsb(p)
    density = 1 / p["v_full_scale"]
    t_g = p["t_timeout"] - p["t_pre"]
    t_conv = p["t_timeout"] + p["t_settle"]
    largest = {case: 0.0 for case in CASES}
    for comparison in range(1, p["bits"] + 1):
        # Only comparisons whose whole weight exceeds E_1 can leave an error above it.
        if skip_error_lsb(p, comparison) <= above_lsb or comparison == p["bits"]:
            continue
        # (12)
        fully_off = p["v_off"] / p["a_total"] * math.exp(-t_g / p["tau_reg"]) * 2 ** comparison * density
        terms = {"fully_off": fully_off}
        # (13) with V_off, tau_DAC,weak and (14) with V_on, tau_DAC,strong, as printed, in logarithms
        for case, level, tau_dac in (("weakly_on", p["v_off"], p["tau_dac_weak"]),
                                     ("strongly_on", p["v_on"], p["tau_dac_strong"])):
            power = tau_dac / p["tau_reg"]
            logarithm = (math.log(2 * level / p["a_total"])
                         - power * (math.log(e1 / v_ref) + t_conv / tau_dac)
                         - comparison * power * math.log(2) + comparison * math.log(2) + math.log(density))
            terms[case] = math.exp(min(logarithm, 0.0))
        for case in CASES:
            largest[case] = max(largest[case], min(terms[case], 1.0))
    # (15)
    largest["largest"] = max(largest[case] for case in CASES)
    return largest


# Production test

def tap_at(parameters, tap, ibias):
    """Short tap at IBIAS from the sweep, interpolated in 1/IBIAS.

    A tap is a fixed delay plus the ramp's charge over its current, which is a straight line in 1/IBIAS.
    """
    sweep = parameters.get("tap_sweep")
    if sweep is None:
        raise ProcedureError("no tap sweep was measured")
    currents = sweep["ibias"]
    if not currents[0] * (1 - 1e-9) <= ibias <= currents[-1] * (1 + 1e-9):
        raise ProcedureError(f"IBIAS {ibias * 1e6:.4g} uA lies outside the tap sweep,"
                             f" {currents[0] * 1e6:.4g} to {currents[-1] * 1e6:.4g} uA")
    inverse = [1 / current for current in reversed(currents)]
    return float(np.interp(1 / ibias, inverse, list(reversed(sweep[tap]))))


def tap_counts(parameters, conversions=CONVERSIONS, ibias=None):
    """Expected D9 time-outs at the three taps with the input held on the 511 to 512 transition.

    A comparison counts when its RDY comes after the flag's edge, t_flag_edge from the tap's TOUT,
    which is where the register cell's flag itself stops setting.
    """
    p = parameters
    ibias = p["ibias"] if ibias is None else ibias
    if "t_flag_edge" not in p:
        raise ProcedureError("no flag edge was measured")
    sigma = p["noise_rms"]
    counts = {}
    for tap in TAPS:
        window = input_at(p, tap_at(p, tap, ibias) + p["t_flag_edge"])
        # The comparator's own noise spreads the held input around its threshold, so D9 times out
        # when the noisy difference lies within the window, P(|x| < window) for x ~ N(0, noise_rms).
        counts[tap] = conversions * math.erf(window / (sigma * math.sqrt(2)))
    return counts


def count_window(conversions=CONVERSIONS):
    return COUNT_LOW, COUNT_HIGH_FRACTION * conversions


def ibias_steps(parameters, step, ibias_range=TEST_IBIAS):
    """IBIAS steps from the low end of the test range, within the tap sweep as well."""
    sweep = parameters.get("tap_sweep")
    if sweep is None:
        raise ProcedureError("no tap sweep was measured")
    low = max(ibias_range[0], sweep["ibias"][0])
    high = min(ibias_range[1], sweep["ibias"][-1])
    if low > high:
        raise ProcedureError("the tap sweep does not reach the test range of IBIAS")
    steps = int(math.floor((high - low) / step + 1e-9))
    return [low + index * step for index in range(steps + 1)]


def tap_window(parameters, conversions=CONVERSIONS, ibias_range=TEST_IBIAS, step=WINDOW_STEP):
    """IBIAS bounds of each tap for a count within the window, and the range that suits all three.

    The counts rise with IBIAS, since every tap falls, so each tap's bounds are the first and the
    last step within the window. A tap with no such step has bounds None.
    """
    low_count, high_count = count_window(conversions)
    currents = ibias_steps(parameters, step, ibias_range)
    bounds = {}
    for tap in TAPS:
        inside = [current for current in currents
                  if low_count <= tap_counts(parameters, conversions, current)[tap] <= high_count]
        bounds[tap] = (inside[0], inside[-1]) if inside else None
    if any(bound is None for bound in bounds.values()):
        return {"bounds": bounds, "range": None}
    low = max(bound[0] for bound in bounds.values())
    high = min(bound[1] for bound in bounds.values())
    return {"bounds": bounds, "range": (low, high) if low <= high else None}


def production_test(parameters, seed=1, conversions=CONVERSIONS, tap_ibias=None, ibias_step=IBIAS_STEP):
    """The datasheet's production test run on the model, with counts drawn from a fixed seed.

    A seed of None takes the expected counts, which carry no counting error. tap_ibias measures
    the taps at another IBIAS than the counts, which the procedure forbids.
    """
    p = parameters
    generator = None if seed is None else np.random.default_rng(seed)
    low_count, high_count = count_window(conversions)

    def draw(ibias):
        expected = tap_counts(p, conversions, ibias)
        if generator is None:
            return expected
        return {tap: int(generator.binomial(conversions, expected[tap] / conversions)) for tap in TAPS}

    # step 1, raise IBIAS and keep the last step at which every tap counts within the window
    chosen = None
    for ibias in ibias_steps(p, ibias_step):
        if all(low_count <= count <= high_count for count in draw(ibias).values()):
            chosen = ibias
    if chosen is None:
        raise ProcedureError("no IBIAS from 3 to 8 uA puts all three taps within the count window")

    # step 2, time-outs with TFORCE at the IBIAS of the counts, where every bit cycle times out
    measured = chosen if tap_ibias is None else tap_ibias
    timeouts = {tap: tap_at(p, tap, measured) for tap in TAPS}

    # step 3, counts at the IBIAS of step 1
    counts = draw(chosen)
    empty = [tap for tap in TAPS if counts[tap] <= 0]
    if empty:
        raise ProcedureError(f"tap TM = {empty[0]} counted no time-out")

    # step 4, ln(count) against the measured time-out, slope -1/tau_reg
    x = np.array([timeouts[tap] for tap in TAPS])
    y = np.log([counts[tap] for tap in TAPS])
    slope, _ = fit_line(x, y)
    if slope >= 0:
        raise ProcedureError(f"the counts do not fall as the time-out grows (slope {slope:g} per s)")
    tau_fit = -1 / slope

    # counting statistics, var(ln count) = 1/count
    weights = (x - x.mean()) / np.sum((x - x.mean()) ** 2)
    slope_error = math.sqrt(float(np.sum(weights ** 2 / np.array([counts[tap] for tap in TAPS]))))
    return {"ibias": chosen, "tap_ibias": measured, "counts": counts, "timeouts": timeouts,
            "tau_fit": tau_fit, "tau_error": tau_fit / p["tau_reg"] - 1,
            "standard_error": slope_error / abs(slope)}


# Report

def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m model.sar_errors PARAMETERS.json", file=sys.stderr)
        return 2
    print(f"sar_errors: reading {argv[1]}", flush=True)
    try:
        p = read_parameters(argv[1])
    except ParameterError as error:
        print(f"sar_errors: {argv[1]}: {error}", file=sys.stderr)
        return 2

    try:
        print(f"sar_errors: corner {p['corner']}, VDD {p['vdd']:g} V, IBIAS {p['ibias'] * 1e6:g} uA,"
              f" tau_reg {p['tau_reg'] * 1e12:.4g} ps, time-out {p['t_timeout'] * 1e9:.4g} ns", flush=True)
        print(f"sar_errors: RDY at 1 uV after {decision_time(p, 1e-6) * 1e9:.4g} ns, latest full capture"
              f" {latest_full_capture(p) * 1e9:.4g} ns, latest runt {latest_runt(p) * 1e9:.4g} ns", flush=True)

        # cases of every comparison
        print(f"{'comparison':>10} {'bit':>4} {'case':>12} {'error LSB':>12} {'probability':>12}")
        for row in bit_cases(p):
            print(f"{row['comparison']:>10} {row['bit']:>4} {row['case']:>12} {row['error_lsb']:>12.4g}"
                  f" {row['probability']:>12.4g}")
        p_error = error_probability(p, 4)
        print(f"p_error = {p_error:.4g}")
        paper = paper_probability(p, 4)
        print(f"sar_errors: the paper's equations unchanged give {paper['largest']:.4g}, largest of fully off"
              f" {paper['fully_off']:.4g}, weakly on {paper['weakly_on']:.4g}, strongly on {paper['strongly_on']:.4g}")
        for ibias in (0.9 * p["ibias"], 1.1 * p["ibias"]):
            print(f"sar_errors: at IBIAS {ibias * 1e6:.3g} uA, time-out and settle as 1/IBIAS,"
                  f" P(error above 4 LSB) {error_probability(scaled(p, ibias), 4):.4g}")

        # comparator noise
        print("sar_errors: comparator input-referred noise, an estimate from .noise, since ngspice has"
              " no periodic noise analysis")
        print(f"noise_uv = {p['noise_rms'] * 1e6:.5g}")

        # production test taps
        if "tap_sweep" not in p:
            print("sar_errors: no tap sweep, so no production-test window")
        else:
            counts = tap_counts(p)
            for tap in TAPS:
                print(f"sar_errors: tap TM = {tap} at {tap_at(p, tap, p['ibias']) * 1e9:.4g} ns expects {counts[tap]:.4g}"
                      f" D9 time-outs in {CONVERSIONS} conversions at {p['ibias'] * 1e6:g} uA,"
                      f" counting RDY after {p['t_flag_edge'] * 1e12:+.0f} ps from TOUT")
            window = tap_window(p)
            for tap in TAPS:
                bound = window["bounds"][tap]
                text = "at no IBIAS of the sweep" if bound is None else f"from {bound[0] * 1e6:.4g} to {bound[1] * 1e6:.4g} uA"
                print(f"sar_errors: tap TM = {tap} counts within the window {text}")
            if window["range"] is None:
                print("sar_errors: no IBIAS from 3 to 8 uA puts all three taps within the count window")
            else:
                low, high = window["range"]
                print(f"sar_errors: IBIAS from {low * 1e6:.4g} to {high * 1e6:.4g} uA puts all three taps within the count window")
                result = production_test(p)
                print(f"sar_errors: production test at {result['ibias'] * 1e6:.4g} uA fits tau_reg"
                      f" {result['tau_fit'] * 1e12:.4g} ps, {100 * result['tau_error']:+.2f}% from the model's,"
                      f" counting error {100 * result['standard_error']:.2f}%")
    except (ProcedureError, ValueError, OverflowError, ZeroDivisionError) as error:
        print(f"sar_errors: failed, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
