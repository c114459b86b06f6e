#!/usr/bin/env python3
"""Error model parameters and checks"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from waveform import BenchError, crossings, first_after, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import sar_errors  # noqa: E402
import noise  # noqa: E402

DEFAULT_IBIAS = 5e-6
BITS = 10
FULL_SCALE = 1.6
HALF_LSB = FULL_SCALE / 2 ** BITS / 2

# The balance point must time out at the production test's shortest tap and largest IBIAS.
# Its time-out, about 1.7 ns at tt, lies inside the decision times that the simulator resolves
# at the balance point (up to about 2 ns), which the normal time-out of 3.6 ns does not.
CHECK_TAP = 3
CHECK_IBIAS = 8e-6

# Input differences from the balance point for the model's decision time, over three decades
AGREEMENT_OFFSETS = [1e-5, 5.62e-5, 3.16e-4, 1.78e-3, 1e-2]
# The latch-node fit takes a smaller difference than any agreement point, so that none of them is fitted.
FIT_OFFSET = 3e-6
# Polarity about the balance point, beyond the bisection's last bracket of 1.9 nV. a_total is fitted
# 3 uV from the balance point, so a balance point 10 nV off moves it by 0.3%.
POLARITY_OFFSET = 10e-9
# Window of the latch-node difference in which the regeneration is a clean exponential
FIT_LOW = 3e-3
FIT_HIGH = 30e-3

# Balance search from +-1 mV in 20 halvings, to 1.9 nV, under a thousandth of the smallest difference from it
SPAN = 1e-3
BISECTION_STEPS = 22
# Search again at the check's tap and IBIAS, within 1 uV of the balance point and down to 0.5 pV
CHECK_SHIFT = 1e-6
CHECK_STEPS = 22

# Driver conduction, share of the fully-on reference current
CONDUCTION_LOW = 0.01
CONDUCTION_HIGH = 0.99
SWEEP_STEP = 1e-3

# DAC steps, 12 ns runs with the step at 3 ns, fitted on a 10 ps grid from half the step down to half an LSB
DAC_START = 3.05e-9
DAC_STOP = 12e-9
SETTLED_SPAN = 0.5e-9
FIT_GRID = 10e-12
# Largest DAC time constant that the model takes, for a driver that never turns on
TAU_CEILING = 1e-7

# Race, one clean capture 1 ns before TOUT and then a bisection of the release around the edge
RACE_LEAD = 1e-9
RACE_BELOW = 0.2e-9
RACE_ABOVE = 0.05e-9
# Four steps bracket the edge to 15.6 ps. A fifth step can land within a few picoseconds of the
# edge, where the cell regenerates so slowly that one run took 860 s against 25 s for the others.
RACE_STEPS = 4
# A capture whose P comes more than twice the clean capture's delay after RDY counts as a runt.
LATE_FACTOR = 2.0

# Production-test window, short taps over the test range of IBIAS and the flag's edge at TM = 01
TAP_CURRENTS = [3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6]
# The edge is bisected from RDY 0.8 ns before TOUT to 0.15 ns after it, in eight steps to 3.7 ps.
FLAG_BEFORE = 0.8e-9
FLAG_AFTER = 0.15e-9
FLAG_STEPS = 8
# The IBIAS that the row names is the middle of the window on this grid.
NAMED_STEP = 0.01e-6


CORE_DECK = """Core decision times, latch nodes and timer
.include "{header}"
.include "{netlist}"
.include "{root}/cells/sar_core.spice"

.param dv=10m
.param fine=0
.param tap=0
.param force=1
.param ibias={ibias}
.include "{root}/benches/errors_core.inc"

.control
save v(vdd) v(rdy) v(tout) v(bp) v(bn) v(xdut.clkc) v(xdut.outp) v(xdut.outn) v(xdut.xcmp.fp) v(xdut.xcmp.fn)

* forced time-outs, TM = 00 through its settle window and the taps to their time-out
foreach tap 0 1 2 3
  alterparam tap = $tap
  reset
  if $tap = 0
    tran 20p 16n 0 20p
  else
    tran 20p 8n 0 20p
  end
  wrdata timer_tap{{$tap}}.txt v(xdut.clkc) v(tout)
  let half = v(vdd)[0] / 2
  let tap_tout = 8n
  meas tran tap_tout when v(tout)=$&half rise=1
  if $tap = 0
    let free_stop = 4 * tap_tout
    set decide_stop = "$&free_stop"
  end
end
let stop = tap_tout + 0.5n
set bisect_stop = "$&stop"

* balance point with the timer idle
* IBIAS is zero, so no time-out ends a slow decision, and each trial stops once RDY is high.
* A positive difference must set BP, a negative one BN, and a trial still undecided four
* normal time-outs after the start is the balance point.
alterparam force = 0
alterparam tap = 0
alterparam ibias = 0
set low = -{span}
set high = {span}
set found = 0
set failed = 0
set step = 0
while $step < {steps}
  if $step = 0
    set trial = $high
  else
    if $step = 1
      set trial = $low
    else
      let middle = ($low + $high) / 2
      set trial = "$&middle"
    end
  end
  alterparam dv = $trial
  reset
  delete all
  stop when v(rdy) > {ready_stop}
  tran 10p $decide_stop 0 10p
  let half = v(vdd)[0] / 2
  let rdy_peak = 0
  meas tran rdy_peak max v(rdy)
  set decision = 0
  if rdy_peak > half
    let trdy = 0
    let bp_ready = 0
    let bn_ready = 0
    meas tran trdy when v(rdy)=$&half rise=1
    meas tran bp_ready find v(bp) at=$&trdy
    meas tran bn_ready find v(bn) at=$&trdy
    if bp_ready > half and bn_ready < half
      set decision = 1
    end
    if bn_ready > half and bp_ready < half
      set decision = -1
    end
  end
  echo "bisection: trial $trial V, decision $decision"
  if $step < 2
    if $step = 0 and $decision < 1
      echo "bisection: +{span} V did not set BP"
      set failed = 1
      break
    end
    if $step = 1 and $decision > -1
      echo "bisection: -{span} V did not set BN"
      set failed = 1
      break
    end
  else
    if $decision = 0
      set found = 1
      break
    end
    if $decision > 0
      set high = $trial
    else
      set low = $trial
    end
  end
  let next = $step + 1
  set step = "$&next"
end
if $found = 0
  let middle = ($low + $high) / 2
  set trial = "$&middle"
end
set base = $trial
set balance_fine = 0
echo "balance_base_v = $base"
echo "balance_fine_v = $balance_fine"
echo "bisection_failed = $failed"
alterparam dv = $base
delete all

* latch nodes just above and just below the balance point, timer idle, until RDY is high
set index = 0
foreach offset {fit_offset} -{fit_offset}
  let shifted = $balance_fine + $offset
  alterparam fine = $&shifted
  reset
  delete all
  stop when v(rdy) > {ready_stop}
  tran 5p $decide_stop 0 5p
  wrdata fit_{{$index}}.txt v(xdut.clkc) v(rdy) v(xdut.outp) v(xdut.outn) v(xdut.xcmp.fp) v(xdut.xcmp.fn)
  let next = $index + 1
  set index = "$&next"
end

* decision times above the balance point, timer idle, until RDY is high
set index = 0
foreach offset {offsets}
  let shifted = $balance_fine + $offset
  alterparam fine = $&shifted
  reset
  delete all
  stop when v(rdy) > {ready_stop}
  tran 10p $decide_stop 0 10p
  wrdata decision_{{$index}}.txt v(xdut.clkc) v(rdy) v(bp) v(bn) v(tout)
  let next = $index + 1
  set index = "$&next"
end

* polarity on either side of the balance point and the balance point itself, timer idle, until RDY is high
set index = 0
foreach offset {polarity} -{polarity} 0
  let shifted = $balance_fine + $offset
  alterparam fine = $&shifted
  reset
  delete all
  stop when v(rdy) > {ready_stop}
  tran 10p $decide_stop 0 10p
  wrdata polarity_{{$index}}.txt v(xdut.clkc) v(rdy) v(bp) v(bn)
  let next = $index + 1
  set index = "$&next"
end

* balance point at TM = 11 and the test's largest IBIAS
* The timer's kick moves the balance by tens of nanovolts with IBIAS, so a third stage bisects
* fine within {shift} V of the balance point again, at the check's tap and IBIAS. Every trial runs
* to 0.5 ns past TM = 11's time-out at the row's IBIAS, and the search stops at the first trial
* that reaches TOUT before RDY. TOUT takes about 0.13 ns to hold RDY low, so a decision at the
* simulator's floor can still raise RDY just after TOUT, which the register cell then refuses.
* With the project's tolerances that floor lies near 0.1 nV, where the comparator at ff_cold still
* decides before TM = 11's time-out at 8 uA, so this stage runs last, with reltol 1e-6 and vntol 0.1 nV.
delete all
alterparam tap = {check_tap}
alterparam ibias = {check_ibias}
set low = -{shift}
set high = {shift}
set check_found = 0
set step = 0
while $step < {check_steps}
  let middle = ($low + $high) / 2
  set offset = "$&middle"
  let shifted = $balance_fine + $offset
  alterparam fine = $&shifted
  reset
  option reltol=1e-6 vntol=1e-10
  tran 10p $bisect_stop 0 10p
  let half = v(vdd)[0] / 2
  let rdy_peak = 0
  meas tran rdy_peak max v(rdy)
  let ttout = 1
  meas tran ttout when v(tout)=$&half rise=1
  set decision = 0
  if rdy_peak > half
    let trdy = 0
    let bp_ready = 0
    let bn_ready = 0
    meas tran trdy when v(rdy)=$&half rise=1
    meas tran bp_ready find v(bp) at=$&trdy
    meas tran bn_ready find v(bn) at=$&trdy
    if bp_ready > half and bn_ready < half and trdy < ttout
      set decision = 1
    end
    if bn_ready > half and bp_ready < half and trdy < ttout
      set decision = -1
    end
    if trdy > ttout
      set decision = 0
    end
  end
  echo "bisection: check stage offset $offset V, decision $decision"
  if $decision = 0
    set check_found = 1
    break
  end
  if $decision > 0
    set high = $offset
  else
    set low = $offset
  end
  let next = $step + 1
  set step = "$&next"
end
echo "check_offset_v = $offset"

* the balance point at the check's tap and IBIAS, which must time out undecided
reset
option reltol=1e-6 vntol=1e-10
tran 10p $bisect_stop 0 10p
wrdata balance.txt v(xdut.clkc) v(rdy) v(tout)
quit
.endc
.end
"""

DRIVER_DECK = """Driver transfer
.include "{header}"
.include "{netlist}"
.include "{root}/benches/errors_driver.inc"

.control
* each side swept up with the other input low
dc vdown 0 {vdd} {step}
wrdata driver_down.txt i(vrefn)
dc vup 0 {vdd} {step}
wrdata driver_up.txt i(vrefp)
quit
.endc
.end
"""

DAC_DECK = """DAC steps through the 256-unit driver
.include "{header}"
.include "{netlist}"

.param level={vdd}
.include "{root}/benches/errors_dac.inc"

* reltol 1e-3 as in the dacstep bench, whose slowest step it moved by under 0.1%
.options reltol=1e-3

.control
save v(topp) v(topn) v(p256)

* input fully on, then midway between the driver's levels
set index = 0
foreach level {vdd} {weak_level}
  alterparam level = $level
  reset
  tran 10p {stop} 0 50p
  wrdata dac_{{$index}}.txt v(topp) v(topn) v(p256)
  let next = $index + 1
  set index = "$&next"
end
quit
.endc
.end
"""

RACE_DECK = """Capture against the time-out, release at {release:.6g} s
.include "{header}"
.include "{netlist}"
.include "{root}/cells/sar_core.spice"

.param release={release:.6g}
.param tap=0
.param ibias={ibias}
.include "{root}/benches/errors_race.inc"

* Gear integration, because under the trapezoidal rule a release near the capture edge at ss_hot and
* 4.5 uA took 321 s, where Gear took 5 s.
.options method=gear

.control
save v(rdy) v(tout) v(xcore.clkc) v(p9) v(n9) v(xcell9.px) v(xcell9.nx)
tran 20p {stop:.6g} 0 20p
wrdata {name}.txt v(xcore.clkc) v(rdy) v(tout) v(p9) v(n9) v(xcell9.px) v(xcell9.nx)
quit
.endc
.end
"""

RACE_NAMES = ["clkc", "rdy", "tout", "p", "n", "px", "nx"]

# Simulation
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A number with an optional SPICE scale suffix, 4.5u for 4.5e-6."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?\s*", text, re.I)
    if not match:
        raise BenchError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()] if match.group(2) else float(match.group(1))


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    print(f"errors: running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    check_log(log, path.name, result.returncode)
    return log


def check_log(log, name, returncode=0):
    """A run fails on a non-zero exit, a failed measure or any error that ngspice reports."""
    if returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {returncode})")
    for pattern in [r"Timestep too small", r"simulation\(s\) aborted", r"^\s*Error", r"failed!",
                    r"singular matrix", r"no such vector"]:
        if re.search(pattern, log, re.M | re.I):
            raise BenchError(f"ngspice reported '{pattern}' on {name}")


def read_value(log, name):
    """The last 'name = number' line of a log, which must be finite."""
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        raise BenchError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[-1]}")
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


# Timer
def timer_times(time, signals, half):
    """Time-out from CLKC rising, and the settle window from TOUT to the next CLKC rising."""
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    expire = first_after(crossings(time, signals["tout"], half, rising=True), start)
    rises = crossings(time, signals["clkc"], half, rising=True)
    settle = None
    if np.any(rises > expire):
        settle = first_after(rises, expire) - expire
    return expire - start, settle


# Decisions
def decision_time(time, signals, half):
    """CLKC rising to RDY rising. RDY must come before any time-out, with BP set."""
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    ready = crossings(time, signals["rdy"], half, rising=True)
    ready = ready[ready > start]
    if len(ready) == 0:
        raise BenchError("no RDY after CLKC rose")
    if "tout" in signals:
        expired = crossings(time, signals["tout"], half, rising=True)
        if np.any((expired > start) & (expired < ready[0])):
            raise BenchError("the time-out came before RDY")
    if "bp" in signals and "bn" in signals:
        if sample(time, signals["bp"], ready[0]) < half or sample(time, signals["bn"], ready[0]) > half:
            raise BenchError("a difference above the balance point did not set BP alone")
    return ready[0] - start


def balance_timed_out(time, signals, half):
    """The balance run must reach TOUT with no RDY between CLKC rising and TOUT."""
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    expired = crossings(time, signals["tout"], half, rising=True)
    expired = expired[expired > start]
    if len(expired) == 0:
        return False
    ready = crossings(time, signals["rdy"], half, rising=True)
    return not bool(np.any((ready > start) & (ready < expired[0])))


def polarity_decision(time, signals, half):
    """Side, decision time and length of a run with the timer idle, both times from CLKC rising.

    The side is +1 for BP alone at RDY, -1 for BN alone and 0 for both or neither. A run without
    RDY gives side 0 and no decision time.
    """
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    length = float(time[-1] - start)
    ready = crossings(time, signals["rdy"], half, rising=True)
    ready = ready[ready > start]
    if len(ready) == 0:
        return 0, None, length
    bp = sample(time, signals["bp"], ready[0]) > half
    bn = sample(time, signals["bn"], ready[0]) > half
    side = 1 if bp and not bn else -1 if bn and not bp else 0
    return side, float(ready[0] - start), length


def balance_checks(parameters, above, below, balance, offset=POLARITY_OFFSET):
    """Failed checks of the balance point with the timer idle, each run a (side, time, length) of polarity_decision.

    offset above it must set BP, offset below it BN, and at the balance point itself no RDY may come
    before the model's decision time at offset. A run there without RDY must outlast that time.
    """
    failures = []
    if above[0] != 1:
        failures.append(f"{1e9 * offset:g} nV above the balance point did not set BP alone")
    if below[0] != -1:
        failures.append(f"{1e9 * offset:g} nV below the balance point did not set BN alone")
    latest = sar_errors.decision_time(parameters, offset)
    if balance[1] is not None and not balance[1] > latest:
        failures.append(f"the balance point decided {1e9 * balance[1]:.4f} ns after CLKC, not later than the"
                        f" model at {1e9 * offset:g} nV, {1e9 * latest:.4f} ns")
    if balance[1] is None and not balance[2] > latest:
        failures.append(f"the run at the balance point ended {1e9 * balance[2]:.4f} ns after CLKC without RDY,"
                        f" before the model's decision at {1e9 * offset:g} nV, {1e9 * latest:.4f} ns")
    return failures


def regeneration_fast_pct(parameters, differences, measured):
    """Largest shortfall of the model's regeneration time t_d - t_pre against the transistors', in % of theirs.

    The error model rests on the model deciding no sooner than the transistors, so only a model
    that is faster counts, and a model slower at every point gives 0. A decision at or before t_pre,
    which a large input can give, has no regeneration to compare, and a model sooner still counts 100%.
    """
    if len(measured) == 0 or len(measured) != len(differences):
        raise BenchError("no decision times to compare")
    worst = 0.0
    for dv, t_sim in zip(differences, measured):
        if t_sim is None or not (math.isfinite(t_sim) and t_sim > 0):
            raise BenchError(f"decision time {t_sim} at {dv:g} V is not a positive number")
        model = sar_errors.decision_time(parameters, dv)
        if t_sim <= parameters["t_pre"]:
            worst = max(worst, 100.0 if model < t_sim else 0.0)
            continue
        regeneration = t_sim - parameters["t_pre"]
        worst = max(worst, 100 * (t_sim - model) / regeneration)
    return worst


def latch_fit(time, signals, half, difference, low=FIT_LOW, high=FIT_HIGH):
    """Regeneration parameters from the latch nodes of one run at a small difference from balance.

    tau_reg is the growth of the latch-node difference between low and high. a_total carries that
    exponential back to the end of integration, where the integrating nodes' common level falls
    through half the supply (the point that the noise estimate also takes). v_ready is the
    latch-node difference when RDY rises. t_pre is the end of integration plus the time from the
    exponential's arrival at v_ready to RDY, which is mostly the ready detector's own delay, so
    that t_pre + tau_reg ln(v_ready / (a_total dv)) ends at RDY.
    """
    if not difference > 0:
        raise BenchError(f"the fit difference {difference} is not positive")
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    common = (signals["fp"] + signals["fn"]) / 2
    integrated = first_after(crossings(time, common, half, rising=False), start)
    latch = np.abs(signals["outp"] - signals["outn"])
    t_low = first_after(crossings(time, latch, low, rising=True), integrated)
    t_high = first_after(crossings(time, latch, high, rising=True), t_low)
    ready = first_after(crossings(time, signals["rdy"], half, rising=True), start)
    if not t_high < ready:
        raise BenchError("RDY came before the latch nodes left the fit window")
    tau = (t_high - t_low) / math.log(high / low)
    a_total = low * math.exp((integrated - t_low) / tau) / difference
    v_ready = sample(time, latch, ready)
    arrival = t_low + tau * math.log(v_ready / low)
    # A starved latch ends much faster than its small-signal growth, so its exponential would reach
    # v_ready after RDY and give a T_pre shorter than the integration. The exponential then ends at RDY.
    if arrival > ready:
        v_ready = low * math.exp((ready - t_low) / tau)
        arrival = ready
    t_pre = (integrated - start) + (ready - arrival)
    return {"tau_reg": tau, "a_total": a_total, "t_pre": t_pre, "v_ready": v_ready,
            "t_integration": integrated - start}


def fit_decision(fit, difference):
    """Decision time that a latch fit gives at difference, which is its own run's RDY at the fit's difference."""
    return fit["t_pre"] + fit["tau_reg"] * math.log(fit["v_ready"] / (fit["a_total"] * abs(difference)))


def slower_fit(fits, difference):
    """The latch fit of the side that decides later, so that the model errs slow on both sides of a threshold."""
    if not fits:
        raise BenchError("no latch fit to choose from")
    return max(fits, key=lambda fit: fit_decision(fit, difference))


def regeneration_error_pct(parameters, differences, measured):
    """Worst error of the model's decision times in % of t_d - t_pre, the regeneration alone."""
    if len(measured) == 0 or len(measured) != len(differences):
        raise BenchError("no decision times to compare")
    worst = 0.0
    for dv, t_sim in zip(differences, measured):
        if not t_sim > parameters["t_pre"]:
            raise BenchError(f"decision time {t_sim} is not beyond t_pre {parameters['t_pre']}")
        t_model = sar_errors.decision_time(parameters, dv)
        worst = max(worst, 100 * abs(t_model - t_sim) / (t_sim - parameters["t_pre"]))
    return worst


# Driver
def conduction_levels(level, current, low=CONDUCTION_LOW, high=CONDUCTION_HIGH):
    """Input levels at which a reference device starts to conduct and is fully on.

    The current is taken as a share of its value at the top of the sweep, and both levels are
    the first crossings of low and high shares, interpolated.
    """
    level = np.asarray(level, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if level.size < 10 or level.shape != current.shape or np.any(np.diff(level) <= 0):
        raise BenchError("the driver sweep is too short or its input does not rise")
    full = current[-1]
    if not (math.isfinite(full) and full > 0):
        raise BenchError("the driver's reference device carries no current when its input is fully on")
    share = current / full
    if share[0] >= low:
        raise BenchError("the driver conducts with its input low")
    start = float(crossings(level, share, low, rising=True)[0])
    on = crossings(level, share, high, rising=True)
    if len(on) == 0:
        raise BenchError("the driver never reaches its fully-on current")
    return start, float(on[0])


def worse_levels(sides):
    """The widest window of both sides, the lowest start of conduction and the highest fully-on level."""
    if not sides:
        raise BenchError("no driver side was measured")
    v_off = min(side[0] for side in sides)
    v_on = max(side[1] for side in sides)
    if not v_off < v_on:
        raise BenchError(f"the driver turns fully on at {v_on:.4g} V, not above its start at {v_off:.4g} V")
    return v_off, v_on


# DAC
def dac_time_constant(time, difference, start, target=None, settled_span=SETTLED_SPAN, floor=HALF_LSB):
    """Time constant of a top-plate step, fitted as exp(-(t - start) / tau) from the step's start.

    The error against the target is fitted from half the step down to floor, on an even grid, by
    least squares through the start. A delay before the step therefore counts in tau, as the model
    takes the DAC time from RDY. Without a target the run's own settled value (the mean of the last
    settled_span) is the target. A weakly-on run takes the fully-on run's settled value as its
    target. Where its error never falls below half the step, tau is the bound that leaves the error
    at the end of the run, at most TAU_CEILING, and the third value returned says so.
    """
    time = np.asarray(time, dtype=float)
    difference = np.asarray(difference, dtype=float)
    if time.size < 10 or time[-1] - settled_span <= start:
        raise BenchError("the DAC run ends before its step has settled")
    if target is None:
        tail = time >= time[-1] - settled_span
        target = float(np.mean(difference[tail]))
        if np.ptp(difference[tail]) > floor:
            raise BenchError("the top plates still move at the end of the DAC run")
    initial = sample(time, difference, start)
    step = abs(target - initial)
    if step < 100 * floor:
        raise BenchError(f"the top-plate step of {step * 1e3:.3g} mV is too small to fit")
    grid = np.arange(start + FIT_GRID, time[-1], FIT_GRID)
    error = np.abs(np.interp(grid, time, difference) - target)
    window = (error <= step / 2) & (error >= floor)
    if np.count_nonzero(window) >= 5:
        elapsed = grid[window] - start
        decay = np.log(step / error[window])
        return float(np.sum(elapsed ** 2) / np.sum(elapsed * decay)), step, False
    if np.any(error <= step / 2):
        raise BenchError("too few points of the DAC step between half the step and half an LSB")

    # bound for a step that has not reached half its size by the end of the run
    remaining = min(error[-1], step)
    tau = (grid[-1] - start) / math.log(step / remaining) if remaining < step else math.inf
    return min(tau, TAU_CEILING), step, True


# Race
def race_outcome(time, signals, vdd, capture_delay=None):
    """Class of one race run at the end of its settle window: full, runt or refused.

    The end of the window is 20 ps before CLKC rises again. A capture node or P between 10% and
    90% of VDD there is a runt, and so is a P that reached 90% more than LATE_FACTOR times the
    clean capture's delay after RDY. N set means the cell took the side the input does not call for.
    """
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    rises = crossings(time, signals["clkc"], half, rising=True)
    if len(rises) < 2:
        raise BenchError("the race run did not reach its next comparison")
    check = rises[1] - 20e-12
    level = {name: sample(time, signals[name], check) for name in ["p", "n", "px", "nx"]}
    ready = crossings(time, signals["rdy"], half, rising=True)
    ready = ready[(ready > rises[0]) & (ready < rises[1])]
    expired = crossings(time, signals["tout"], half, rising=True)
    expired = expired[(expired > rises[0]) & (expired < rises[1])]
    result = {"rdy": float(ready[0]) if len(ready) else None,
              "tout": float(expired[0]) if len(expired) else None,
              "start": float(rises[0]), "next": float(rises[1]), "levels": level}
    if level["n"] > half:
        raise BenchError("bit 9 captured the side that the input does not call for")
    if any(low < value < high for value in level.values()):
        result["kind"] = "runt"
        return result
    if level["p"] < low:
        result["kind"] = "refused"
        return result
    if result["rdy"] is None:
        raise BenchError("bit 9 was captured without RDY")
    setting = crossings(time, signals["p"], high, rising=True)
    setting = setting[setting > result["rdy"]]
    if len(setting) == 0:
        raise BenchError("P9 is set but never crossed 90% after RDY")
    result["capture_delay"] = float(setting[0]) - result["rdy"]
    late = capture_delay is not None and result["capture_delay"] > LATE_FACTOR * capture_delay
    result["kind"] = "runt" if late else "full"
    return result


def slowest_capture(outcomes):
    """Longest delay from RDY to P at 90% of the full captures, which starts the DAC step latest."""
    delays = [outcome["capture_delay"] for outcome in outcomes if outcome["kind"] == "full"]
    if not delays:
        raise BenchError("no full capture to take the capture delay from")
    return max(delays)


def next_release(low, high, runts):
    """Next release of the bisection, the middle of the wider gap beside the runts seen so far."""
    if not runts:
        return (low + high) / 2
    below = (low, min(runts))
    above = (max(runts), high)
    gap = below if below[1] - below[0] >= above[1] - above[0] else above
    return (gap[0] + gap[1]) / 2


def capture_edge(low, high, ready_low, tout):
    """t_capture_edge and t_weak_window from the bracket of release times.

    low is the latest release that captured at full level and high the earliest that was refused.
    Every runt lies between them, so the window is the whole bracket, never narrower than the
    bisection reached. RDY follows the release by the delay of the run at low, so the latest full
    capture lies at ready_low and the edge at the middle of the window.
    """
    if not high > low:
        raise BenchError("the race bracket is empty")
    window = high - low
    return ready_low + window / 2 - tout, window


# Flag edge
def flag_edge(runs, tout):
    """RDY at the flag's edge less the forced TOUT, from the runs of a bisection of the release.

    Each run is (release, RDY time or None, flag set). The edge lies halfway between the latest
    release that left the flag clear and the earliest that set it, and the clear run's RDY carries
    it to an RDY time. Where every run set the flag, the edge lies before the bisection's range
    and the result is None.
    """
    clear = [run for run in runs if not run[2]]
    flagged = [run for run in runs if run[2]]
    if not flagged:
        raise BenchError("no run of the bisection of the flag's edge set the flag")
    if not clear:
        return None
    latest = max(clear, key=lambda run: run[0])
    earliest = min(flagged, key=lambda run: run[0])
    if not latest[0] < earliest[0]:
        raise BenchError("a release that set the flag came before one that left it clear")
    if latest[1] is None:
        raise BenchError("the latest run that left the flag clear had no RDY")
    return latest[1] + (earliest[0] - latest[0]) / 2 - tout


# Parts of the bench
def measure_taps(folder, header, netlist, currents, edge_current, half):
    """Short taps with TFORCE at each current, and the flag's edge at TM = 01 and edge_current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "benches" / "errors_taps.sp").read_text().format(
        header=header, netlist=netlist, root=ROOT, currents=" ".join(f"{current:.6g}" for current in currents),
        edge_current=f"{edge_current:.6g}", edge_tap=1, before=f"{FLAG_BEFORE:g}", after=f"{FLAG_AFTER:g}",
        steps=FLAG_STEPS)
    log = run_ngspice(deck, folder, "taps")

    # taps from CLKC rising to TOUT
    sweep = {"ibias": list(currents)}
    for number, tap in enumerate(sar_errors.TAPS, start=1):
        sweep[tap] = []
        for index, current in enumerate(currents):
            time, signals = read_wrdata(folder / f"tap_{index}_{number}.txt", ["clkc", "tout"])
            sweep[tap].append(timer_times(time, signals, half)[0])
    for index, current in enumerate(currents):
        taps = ", ".join(f"{1e9 * sweep[tap][index]:.4f}" for tap in sar_errors.TAPS)
        print(f"errors: IBIAS {1e6 * current:.4g} uA, TM = 01, 10 and 11 time out after {taps} ns", flush=True)

    # flag's edge
    time, signals = read_wrdata(folder / "flag_reference.txt", ["clkc", "rdy", "tout", "to9"])
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    tout = first_after(crossings(time, signals["tout"], half, rising=True), start)
    runs = []
    for step in range(FLAG_STEPS):
        release = read_value(log, f"flag_release_{step}")
        time, signals = read_wrdata(folder / f"flag_{step}.txt", ["clkc", "rdy", "tout", "to9"])
        ready = crossings(time, signals["rdy"], half, rising=True)
        ready = ready[ready > start]
        flagged = bool(signals["to9"][-1] > half)
        runs.append((release, float(ready[0]) if len(ready) else None, flagged))
        rdy_text = "no RDY" if not len(ready) else f"RDY {1e12 * (ready[0] - tout):+.1f} ps from TOUT"
        print(f"errors: flag run {step}, {rdy_text}, TO9 {'set' if flagged else 'clear'}", flush=True)
    edge = flag_edge(runs, tout)
    if edge is None:
        earliest = min((run[1] for run in runs if run[1] is not None), default=None)
        if earliest is None:
            raise BenchError("no run of the bisection of the flag's edge reached RDY")
        print(f"errors: at {1e6 * edge_current:.4g} uA and TM = 01 the flag set in every run, RDY as early as"
              f" {1e12 * (earliest - tout):+.1f} ps from TOUT included", flush=True)
    else:
        print(f"errors: at {1e6 * edge_current:.4g} uA and TM = 01 the flag sets for RDY later than"
              f" {1e12 * edge:+.1f} ps from TOUT", flush=True)
    return sweep, edge


def measure_core(folder, header, netlist, ibias, half):
    deck = CORE_DECK.format(header=header, netlist=netlist, root=ROOT, ibias=f"{ibias:.6g}", span=f"{SPAN:g}",
                            steps=BISECTION_STEPS, fit_offset=f"{FIT_OFFSET:g}", check_tap=CHECK_TAP,
                            shift=f"{CHECK_SHIFT:g}", check_steps=CHECK_STEPS,
                            check_ibias=f"{CHECK_IBIAS:g}", ready_stop=f"{1.8 * half:.4g}",
                            offsets=" ".join(f"{offset:g}" for offset in AGREEMENT_OFFSETS),
                            polarity=f"{POLARITY_OFFSET:g}")
    log = run_ngspice(deck, folder, "core")
    if read_value(log, "bisection_failed") != 0:
        raise BenchError("the balance search saw a wrong polarity at its ends")
    balance = read_value(log, "balance_base_v") + read_value(log, "balance_fine_v")
    check = balance + read_value(log, "check_offset_v")
    print(f"errors: balance point {1e6 * balance:.4f} uV, {1e6 * check:.4f} uV at TM = 11 and {1e6 * CHECK_IBIAS:g} uA",
          flush=True)

    # time-out, settle window and taps
    parameters = {}
    taps = {}
    for tap, code in enumerate(["00", "01", "10", "11"]):
        time, signals = read_wrdata(Path(folder) / f"timer_tap{tap}.txt", ["clkc", "tout"])
        timeout, settle = timer_times(time, signals, half)
        print(f"errors: TM = {code}, time-out {1e9 * timeout:.4f} ns", flush=True)
        if tap == 0:
            if settle is None:
                raise BenchError("no second comparison after the forced time-out")
            parameters["t_timeout"] = timeout
            parameters["t_settle"] = settle
            start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
            parameters["t_clkc"] = start
        else:
            taps[code] = timeout
    parameters["taps"] = taps

    # balance run
    # A balance run that decides first is counted in its own figure, so that the parameters, which
    # do not depend on it, are still measured and judged at that corner.
    time, signals = read_wrdata(Path(folder) / "balance.txt", ["clkc", "rdy", "tout"])
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    ready = crossings(time, signals["rdy"], half, rising=True)
    if balance_timed_out(time, signals, half):
        timeout, _ = timer_times(time, signals, half)
        late = f"RDY {1e12 * (ready[-1] - start - timeout):.0f} ps after it" if len(ready) else "no RDY"
        print(f"errors: the balance point reached the time-out of TM = 11 at {1e6 * CHECK_IBIAS:g} uA,"
              f" {1e9 * timeout:.4f} ns, before RDY, {late}", flush=True)
        parameters["balance_timed_out"] = True
    else:
        first = f"{1e9 * (ready[0] - start):.4f} ns after CLKC" if len(ready) else "at an unknown time"
        print(f"errors: the run at the balance point decided before the time-out of TM = 11"
              f" at {1e6 * CHECK_IBIAS:g} uA, RDY {first}", flush=True)
        parameters["balance_timed_out"] = False

    # regeneration from the latch nodes on both sides
    fits = []
    for index, side in enumerate(["above", "below"]):
        time, signals = read_wrdata(Path(folder) / f"fit_{index}.txt", ["clkc", "rdy", "outp", "outn", "fp", "fn"])
        fits.append(latch_fit(time, signals, half, FIT_OFFSET))
        print(f"errors: {1e6 * FIT_OFFSET:g} uV {side} the balance point, tau_reg {1e12 * fits[-1]['tau_reg']:.2f} ps,"
              f" t_pre {1e9 * fits[-1]['t_pre']:.4f} ns, decision {1e9 * fit_decision(fits[-1], FIT_OFFSET):.4f} ns",
              flush=True)
    fit = dict(slower_fit(fits, FIT_OFFSET))
    print(f"errors: end of integration {1e9 * fit.pop('t_integration'):.4f} ns after CLKC", flush=True)
    parameters.update(fit)

    # decision times above the balance point
    decisions = []
    for index, offset in enumerate(AGREEMENT_OFFSETS):
        time, signals = read_wrdata(Path(folder) / f"decision_{index}.txt", ["clkc", "rdy", "bp", "bn", "tout"])
        decisions.append(decision_time(time, signals, half))
        print(f"errors: {1e6 * offset:g} uV above balance, decision {1e9 * decisions[-1]:.4f} ns", flush=True)

    # polarity about the balance point
    polarity = []
    for index, name in enumerate(["above", "below", "at"]):
        time, signals = read_wrdata(Path(folder) / f"polarity_{index}.txt", ["clkc", "rdy", "bp", "bn"])
        polarity.append(polarity_decision(time, signals, half))
        side, decided, _ = polarity[-1]
        text = "no RDY" if decided is None else f"side {side:+d} after {1e9 * decided:.4f} ns"
        label = "at the balance point" if name == "at" else f"{1e9 * POLARITY_OFFSET:g} nV {name} the balance point"
        print(f"errors: {label}, {text}", flush=True)
    parameters["polarity"] = polarity
    return parameters, balance, decisions


def measure_driver(folder, header, netlist, vdd):
    deck = DRIVER_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=f"{vdd:.6g}", step=f"{SWEEP_STEP:g}")
    run_ngspice(deck, folder, "driver")
    sides = []
    for side in ["down", "up"]:
        level, signals = read_wrdata(Path(folder) / f"driver_{side}.txt", ["current"])
        sides.append(conduction_levels(level, signals["current"]))
        print(f"errors: driver {side}, conducts from {sides[-1][0]:.4f} V, fully on at {sides[-1][1]:.4f} V", flush=True)
    return worse_levels(sides)


def measure_dac(folder, header, netlist, vdd, v_off, v_on):
    weak_level = (v_off + v_on) / 2
    deck = DAC_DECK.format(header=header, netlist=netlist, root=ROOT, vdd=f"{vdd:.6g}",
                           weak_level=f"{weak_level:.6g}", stop=f"{DAC_STOP:g}")
    run_ngspice(deck, folder, "dac")
    constants = {}
    target = None
    for index, case in enumerate(["strong", "weak"]):
        time, signals = read_wrdata(Path(folder) / f"dac_{index}.txt", ["topp", "topn", "input"])
        if case == "weak" and abs(signals["input"][-1] - weak_level) > 0.01 * vdd:
            raise BenchError(f"the weak DAC run ended with its input at {signals['input'][-1]:.4g} V")
        difference = signals["topp"] - signals["topn"]
        tau, step, bounded = dac_time_constant(time, difference, DAC_START, target)
        if case == "strong":
            target = sample(time, difference, time[-1])
        constants[case] = tau
        text = "fully on" if case == "strong" else f"at {weak_level:.4g} V"
        bound = ", a bound, since the step did not reach half its size" if bounded else ""
        print(f"errors: DAC step of {1e3 * step:.4g} mV, input {text}, time constant {1e9 * tau:.4f} ns{bound}",
              flush=True)
    return constants["strong"], constants["weak"]


def measure_race(folder, header, netlist, ibias, vdd, core):
    """Bisection of the release of TFORCE around the capture edge."""
    tout_estimate = core["t_clkc"] + core["t_timeout"]
    stop = tout_estimate + core["t_settle"] + 0.5e-9
    count = [0]

    def run(release):
        count[0] += 1
        name = f"race_{count[0]}"
        deck = RACE_DECK.format(header=header, netlist=netlist, root=ROOT, release=release, ibias=f"{ibias:.6g}",
                                stop=stop, name=name)
        run_ngspice(deck, folder, name)
        time, signals = read_wrdata(Path(folder) / f"{name}.txt", RACE_NAMES)
        return time, signals

    # clean capture well before the time-out
    release = tout_estimate - RACE_LEAD
    time, signals = run(release)
    clean = race_outcome(time, signals, vdd)
    if clean["kind"] != "full":
        raise BenchError(f"the release {1e9 * RACE_LEAD:g} ns before the time-out gave a {clean['kind']} capture")
    delay = clean["rdy"] - release
    print(f"errors: race release to RDY {1e12 * delay:.1f} ps, RDY to P9 at 90% {1e12 * clean['capture_delay']:.1f} ps",
          flush=True)
    outcomes = [clean]

    # bisection around the edge
    low, high = tout_estimate - delay - RACE_BELOW, tout_estimate - delay + RACE_ABOVE
    runts, ready_low, tout, seen = [], None, None, set()
    for step in range(RACE_STEPS):
        release = next_release(low, high, runts)
        time, signals = run(release)
        outcome = race_outcome(time, signals, vdd, clean["capture_delay"])
        seen.add(outcome["kind"])
        outcomes.append(outcome)
        if outcome["tout"] is not None:
            tout = outcome["tout"]
        if outcome["kind"] == "full":
            low, ready_low = release, outcome["rdy"]
        elif outcome["kind"] == "refused":
            high = release
        else:
            runts.append(release)
        rdy_text = "no RDY" if outcome["rdy"] is None else f"RDY {1e12 * (outcome['rdy'] - tout_estimate):+.1f} ps"
        if outcome["kind"] == "full":
            rdy_text += f", P9 at 90% {1e12 * outcome['capture_delay']:.1f} ps after it"
        print(f"errors: race release {1e12 * (release - tout_estimate):+.1f} ps from the time-out, {rdy_text},"
              f" {outcome['kind']}", flush=True)
    if "full" not in seen or "refused" not in seen or tout is None:
        raise BenchError("the race bisection did not reach both a full capture and a refusal")
    edge, window = capture_edge(low, high, ready_low, tout)
    print(f"errors: capture edge {1e12 * edge:+.1f} ps from TOUT, runt window {1e12 * window:.1f} ps,"
          f" {len(runts)} runts seen", flush=True)
    capture = slowest_capture(outcomes)
    print(f"errors: slowest full capture, P9 at 90% {1e12 * capture:.1f} ps after RDY", flush=True)
    return edge, window, capture


def measure_noise(folder, header, netlist):
    """Comparator noise by the noise bench's method, an estimate from .noise."""
    try:
        deck = noise.TRANSIENT_DECK.format(header=header, netlist=netlist)
        timing = noise.read_figures(noise.run_ngspice(deck, folder, "integration"), ["tint_s", "vmid_v"])
        spectrum = Path(folder) / "inoise.txt"
        deck = noise.NOISE_DECK.format(header=header, netlist=netlist, vmid=f"{timing['vmid_v']:.6g}",
                                       hold=f"{noise.HOLD_HENRY:g}", lowest=f"{noise.LOWEST_HZ:g}",
                                       highest=f"{noise.BAND_MULTIPLE / timing['tint_s']:.4g}", spectrum=spectrum)
        noise.run_ngspice(deck, folder, "density")
        frequency, density = noise.read_spectrum(spectrum)
        return noise.integrator_rms(frequency, density, timing["tint_s"])
    except noise.NoiseError as error:
        raise BenchError(f"noise estimate: {error}")


def call_model(folder, parameters, balance, decisions):
    """Writes the parameters, runs the model on them, prints its figures and returns the checked parameters."""
    path = Path(folder) / "parameters.json"
    path.write_text(json.dumps(parameters, indent=2) + "\n")
    status = sar_errors.main(["sar_errors", str(path)])
    if status != 0:
        raise BenchError(f"the error model failed on {path.name} (exit {status})")
    checked = sar_errors.read_parameters(path)
    try:
        agreement = sar_errors.decision_error_pct(checked, AGREEMENT_OFFSETS, decisions)
    except sar_errors.ProcedureError as error:
        raise BenchError(f"model agreement: {error}")
    for offset, measured in zip(AGREEMENT_OFFSETS, decisions):
        model = sar_errors.decision_time(checked, offset)
        print(f"errors: {1e6 * offset:g} uV, transistors {1e9 * measured:.4f} ns, model {1e9 * model:.4f} ns", flush=True)
    print(f"decision_error_pct = {agreement:.4g}")
    # printed alone, and not where a large input decides before t_pre
    try:
        print(f"regeneration_error_pct = {regeneration_error_pct(checked, AGREEMENT_OFFSETS, decisions):.4g}")
    except BenchError as error:
        print(f"errors: no regeneration_error_pct, {error}", flush=True)
    print(f"balance_uv = {1e6 * balance:.6g}")
    return checked


def judge_balance(checked, core, decisions):
    """Prints the balance point's checks and the regeneration against the transistors down to the polarity runs."""
    above, below, at = core["polarity"]
    failures = balance_checks(checked, above, below, at)
    if not core["balance_timed_out"]:
        failures.append(f"the balance point decided before the time-out of TM = 11 at {1e6 * CHECK_IBIAS:g} uA")
    for failure in failures:
        print(f"errors: balance check failed, {failure}", flush=True)
    print(f"balance_errors = {len(failures)}")

    # The polarity runs are points of the comparison only where they decided on their own side.
    if above[0] != 1 or below[0] != -1:
        print("errors: no regeneration_fast_pct, since a polarity run did not decide on its side", flush=True)
        return
    model = sar_errors.decision_time(checked, POLARITY_OFFSET)
    print(f"errors: {1e9 * POLARITY_OFFSET:g} nV, transistors {1e9 * above[1]:.4f} ns above and {1e9 * below[1]:.4f} ns"
          f" below the balance point, model {1e9 * model:.4f} ns after"
          f" {(model - checked['t_pre']) / checked['tau_reg']:.1f} tau_reg of regeneration", flush=True)
    differences = AGREEMENT_OFFSETS + [POLARITY_OFFSET, -POLARITY_OFFSET]
    print(f"regeneration_fast_pct = {regeneration_fast_pct(checked, differences, decisions + [above[1], below[1]]):.4g}")


def judge_window(folder, header, netlist, checked, half):
    """The window that the model finds from the tap sweep, confirmed with taps and edge measured at the IBIAS it names."""
    window = sar_errors.tap_window(checked)
    if window["range"] is None:
        print("errors: no IBIAS from 3 to 8 uA puts all three taps within the count window", flush=True)
        print("tap_window_errors = 1")
        return
    low, high = window["range"]
    named = round((low + high) / 2 / NAMED_STEP) * NAMED_STEP
    print(f"errors: the window runs from {1e6 * low:.4g} to {1e6 * high:.4g} uA, checked at {1e6 * named:.4g} uA", flush=True)
    sweep, edge = measure_taps(Path(folder) / "taps_named", header, netlist, [named], named, half)
    if edge is None:
        print("tap_window_errors = 1")
        return
    at_named = dict(checked)
    at_named["tap_sweep"] = sweep
    at_named["t_flag_edge"] = edge
    counts = sar_errors.tap_counts(at_named, ibias=named)
    low_count, high_count = sar_errors.count_window()
    outside = [tap for tap in sar_errors.TAPS if not low_count <= counts[tap] <= high_count]
    for tap in sar_errors.TAPS:
        print(f"errors: at {1e6 * named:.4g} uA TM = {tap} times out after {1e9 * sweep[tap][0]:.4f} ns and expects"
              f" {counts[tap]:.4g} D9 time-outs in {sar_errors.CONVERSIONS}", flush=True)
    print(f"tap_window_ibias_ua = {1e6 * named:.4g}")
    print(f"flag_edge_ps = {1e12 * edge:.4g}")
    print(f"tap_window_errors = {1 if outside else 0}")


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"errors: the signoff environment is incomplete ({missing})", file=sys.stderr)
        return 2
    try:
        ibias = spice_number(os.environ.get("SIGNOFF_IBIAS", f"{DEFAULT_IBIAS:g}"))
    except BenchError as error:
        print(f"errors: SIGNOFF_IBIAS, {error}", file=sys.stderr)
        return 2
    half = vdd / 2

    print(f"errors: corner {corner}, VDD {vdd:g} V, IBIAS {1e6 * ibias:g} uA", flush=True)

    try:
        # core decision times, latch nodes, time-outs and taps
        core, balance, decisions = measure_core(folder, header, netlist, ibias, half)

        # driver levels and DAC time constants
        v_off, v_on = measure_driver(folder, header, netlist, vdd)
        tau_dac_strong, tau_dac_weak = measure_dac(folder, header, netlist, vdd, v_off, v_on)

        # capture edge against the time-out
        t_capture_edge, t_weak_window, t_capture_delay = measure_race(folder, header, netlist, ibias, vdd, core)

        # comparator noise
        noise_rms = measure_noise(folder, header, netlist)

        # short taps over the production test's IBIAS range, and the flag's edge
        # The window is a property of the die, which the run at the normal IBIAS measures over 3 to 8 uA.
        sweep = flag = None
        if math.isclose(ibias, DEFAULT_IBIAS, rel_tol=1e-9):
            sweep, flag = measure_taps(Path(folder) / "taps_sweep", header, netlist, TAP_CURRENTS, ibias, half)
        else:
            print(f"errors: the production-test window is measured over 3 to 8 uA in the run at"
                  f" {1e6 * DEFAULT_IBIAS:g} uA, not at {1e6 * ibias:g} uA", flush=True)

        parameters = {"corner": corner, "vdd": vdd, "ibias": ibias, "bits": BITS, "v_full_scale": FULL_SCALE,
                      "tau_reg": core["tau_reg"], "a_total": core["a_total"], "t_pre": core["t_pre"],
                      "v_ready": core["v_ready"], "v_off": v_off, "v_on": v_on,
                      "tau_dac_weak": tau_dac_weak, "tau_dac_strong": tau_dac_strong,
                      "t_timeout": core["t_timeout"], "t_settle": core["t_settle"],
                      "t_capture_edge": t_capture_edge, "t_weak_window": t_weak_window,
                      "t_capture_delay": t_capture_delay,
                      "noise_rms": noise_rms, "taps": core["taps"]}
        if flag is not None:
            parameters.update({"tap_sweep": sweep, "t_flag_edge": flag})
        checked = call_model(folder, parameters, balance, decisions)
        judge_balance(checked, core, decisions)
        if flag is not None:
            judge_window(folder, header, netlist, checked, half)
        elif sweep is not None:
            print("errors: with no edge no decision is counted as TO9 counts it, so the window is not searched", flush=True)
            print("tap_window_errors = 1")
    except (BenchError, sar_errors.ParameterError, sar_errors.ProcedureError) as error:
        print(f"errors: failed, {error}", file=sys.stderr)
        return 1

    # parameters as figures
    for name, value in parameters.items():
        if name == "tap_sweep":
            continue
        if name == "taps":
            for code, tap in value.items():
                print(f"tap_{code} = {tap:.6g}")
        elif name != "corner":
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
