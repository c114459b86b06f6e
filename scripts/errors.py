#!/usr/bin/env python3
"""Error model parameters and checks"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from waveform import BenchError, crossings, first_after, read_wrdata, sample

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_IBIAS = 5e-6

# Input differences from the balance point for the model's decision time, three decades
# above the simulator's floor, which lay near 1 nV at tt (bisection of the core to 0.1 nV).
AGREEMENT_OFFSETS = [1e-5, 5.62e-5, 3.16e-4, 1.78e-3, 1e-2]
# The latch-node fit takes a smaller difference than any agreement point, so that none of them is fitted.
FIT_OFFSET = 3e-6
# Window of the latch-node difference in which the regeneration is a clean exponential
FIT_LOW = 3e-3
FIT_HIGH = 30e-3
# Balance search from +-1 mV, six digits of dv and then 14 halvings of fine
SPAN = 1e-3
COARSE_STEPS = 20
BISECTION_STEPS = 34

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
end

* balance point at the shortest tap
* Every trial runs to just past TM = 11's time-out. A positive difference must set BP, a
* negative one BN, and a trial that reaches the time-out undecided is the balance point.
* The first stage bisects dv, and the second bisects fine above the last low end of dv.
let stop = tap_tout + 0.5n
set bisect_stop = "$&stop"
alterparam force = 0
set low = -{span}
set high = {span}
set balance = 0
set found = 0
set failed = 0
set fine_stage = 0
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
  if $step = {coarse_steps}
    set fine_stage = 1
    set base = $low
    let width = $high - $low
    set low = 0
    set high = "$&width"
    let middle = $high / 2
    set trial = "$&middle"
    alterparam dv = $base
  end
  if $fine_stage = 0
    alterparam dv = $trial
  else
    alterparam fine = $trial
  end
  reset
  tran 10p $bisect_stop 0 10p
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
  echo "bisection: stage $fine_stage trial $trial V, decision $decision"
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
if $fine_stage = 0
  set base = $trial
  set trial = 0
end
echo "balance_base_v = $base"
echo "balance_fine_v = $trial"
echo "bisection_failed = $failed"
alterparam dv = $base
alterparam fine = $trial

* the balance point itself, which must reach the time-out undecided
alterparam tap = 3
reset
tran 10p $bisect_stop 0 10p
wrdata balance.txt v(xdut.clkc) v(rdy) v(tout)

* latch nodes just above the balance point, normal time-out
alterparam tap = 0
alterparam fine = {fit_offset}
reset
tran 5p $bisect_stop 0 5p
wrdata fit.txt v(xdut.clkc) v(rdy) v(xdut.outp) v(xdut.outn) v(xdut.xcmp.fp) v(xdut.xcmp.fn)

* decision times above the balance point
set index = 0
foreach offset {offsets}
  alterparam fine = $offset
  reset
  tran 10p $bisect_stop 0 10p
  wrdata decision_{{$index}}.txt v(xdut.clkc) v(rdy) v(bp) v(bn) v(tout)
  let next = $index + 1
  set index = "$&next"
end
quit
.endc
.end
"""

# Simulation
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
    """The balance run must reach TOUT with no RDY after CLKC rose."""
    start = first_after(crossings(time, signals["clkc"], half, rising=True), 0.0)
    expired = crossings(time, signals["tout"], half, rising=True)
    ready = crossings(time, signals["rdy"], half, rising=True)
    reached = bool(np.any(expired > start))
    decided = bool(np.any(ready > start))
    return reached and not decided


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
    t_pre = (integrated - start) + (ready - arrival)
    return {"tau_reg": tau, "a_total": a_total, "t_pre": t_pre, "v_ready": v_ready,
            "t_integration": integrated - start}


def model_errors(measured, predicted, t_pre):
    """Worst error of the model's decision times in % of t_d and of t_d - t_pre."""
    if len(measured) == 0 or len(measured) != len(predicted):
        raise BenchError("no decision times to compare")
    worst, worst_regeneration = 0.0, 0.0
    for t_sim, t_model in zip(measured, predicted):
        if not (t_sim > t_pre and math.isfinite(t_model)):
            raise BenchError(f"decision time {t_sim} is not beyond t_pre {t_pre}")
        worst = max(worst, 100 * abs(t_model - t_sim) / t_sim)
        worst_regeneration = max(worst_regeneration, 100 * abs(t_model - t_sim) / (t_sim - t_pre))
    return worst, worst_regeneration


# Parts of the bench
def measure_core(folder, header, netlist, ibias, half):
    deck = CORE_DECK.format(header=header, netlist=netlist, root=ROOT, ibias=f"{ibias:.6g}", span=f"{SPAN:g}",
                            steps=BISECTION_STEPS, coarse_steps=COARSE_STEPS, fit_offset=f"{FIT_OFFSET:g}",
                            offsets=" ".join(f"{offset:g}" for offset in AGREEMENT_OFFSETS))
    log = run_ngspice(deck, folder, "core")
    if read_value(log, "bisection_failed") != 0:
        raise BenchError("the balance search saw a wrong polarity at its ends")
    balance = read_value(log, "balance_base_v") + read_value(log, "balance_fine_v")
    print(f"errors: balance point {1e6 * balance:.4f} uV", flush=True)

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
        else:
            taps[code] = timeout
    parameters["taps"] = taps

    # balance run
    time, signals = read_wrdata(Path(folder) / "balance.txt", ["clkc", "rdy", "tout"])
    if not balance_timed_out(time, signals, half):
        raise BenchError("the run at the balance point decided before the time-out of TM = 11")
    print("errors: the balance point reached the time-out of TM = 11 without RDY", flush=True)

    # regeneration from the latch nodes
    time, signals = read_wrdata(Path(folder) / "fit.txt", ["clkc", "rdy", "outp", "outn", "fp", "fn"])
    fit = latch_fit(time, signals, half, FIT_OFFSET)
    print(f"errors: end of integration {1e9 * fit.pop('t_integration'):.4f} ns after CLKC", flush=True)
    parameters.update(fit)

    # decision times above the balance point
    decisions = []
    for index, offset in enumerate(AGREEMENT_OFFSETS):
        time, signals = read_wrdata(Path(folder) / f"decision_{index}.txt", ["clkc", "rdy", "bp", "bn", "tout"])
        decisions.append(decision_time(time, signals, half))
        print(f"errors: {1e6 * offset:g} uV above balance, decision {1e9 * decisions[-1]:.4f} ns", flush=True)
    return parameters, balance, decisions


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"errors: the signoff environment is incomplete ({missing})", file=sys.stderr)
        return 2
    ibias = float(os.environ.get("SIGNOFF_IBIAS", DEFAULT_IBIAS))
    half = vdd / 2

    try:
        # core decision times, latch nodes, time-outs and taps
        parameters, balance, decisions = measure_core(folder, header, netlist, ibias, half)
        for name in ["tau_reg", "a_total", "t_pre", "v_ready", "t_timeout", "t_settle"]:
            print(f"errors: {name} {parameters[name]:.6g}", flush=True)

        # The driver transfer, the DAC steps, the race and the model are not built into the bench yet.
        raise BenchError("v_off, v_on, tau_dac_weak, tau_dac_strong, t_capture_edge, t_weak_window and "
                         "noise_rms are not measured yet, so the model is not called")
    except BenchError as error:
        print(f"errors: failed, {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
