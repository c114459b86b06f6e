#!/usr/bin/env python3
"""Comparator noise estimate."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Integrating node hold for the noise run. The inductor is a short at DC and noiseless,
# so it sets the bias without adding noise, and it opens far below the band of interest.
HOLD_HENRY = 1e3
LOWEST_HZ = 1e5
BAND_MULTIPLE = 20

TRANSIENT_DECK = """Comparator integration time
.include "{header}"
.include "{netlist}"

* Supplies and inputs
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VSP INP VSS {{vcm+0.5m}}
VSN INN VSS {{vcm-0.5m}}

* Clock buffer for 50 ps edges
VCK CKSRC VSS pulse(0 {{vdd}} 0.5n 100p 100p 4n 20n)
XMB1P CKB CKSRC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1N CKB CKSRC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2P CLKC CKB VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2N CLKC CKB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* Comparator with the ready detector's input load, estimated
XCMP INP INN CLKC OUTP OUTN VDD VSS sar_comparator
COUTP OUTP VSS 5f
COUTN OUTN VSS 5f

.options maxstep=2p
.tran 1p 4n

.control
run
let half = v(vdd)[0]/2
let common = (v(xcmp.fp) + v(xcmp.fn)) / 2
let tclk = -1
let tend = -1
meas tran tclk when v(clkc)=$&half rise=1
meas tran tend when common=$&half fall=1
if tclk < 0 or tend < 0
  echo "noise: integration did not end"
else
  let tint = tend - tclk
  let tmid = tclk + tint / 2
  meas tran vmid find common at=$&tmid
  echo "tint_s = $&tint"
  echo "vmid_v = $&vmid"
end
quit
.endc
.end
"""

NOISE_DECK = """Comparator input noise density
.include "{header}"
.include "{netlist}"

* Supplies, inputs and a clock held high
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VIN INP VSS dc {{vcm}} ac 1
VSN INN VSS {{vcm}}
VCK CLKC VSS {{vdd}}

* Comparator with the ready detector's input load, estimated
XCMP INP INN CLKC OUTP OUTN VDD VSS sar_comparator
COUTP OUTP VSS 5f
COUTN OUTN VSS 5f

* Integrating nodes held at their mid-integration level
VHOLD HOLD VSS {vmid}
LHP XCMP.FP HOLD {hold}
LHN XCMP.FN HOLD {hold}

.noise v(xcmp.fp,xcmp.fn) VIN dec 40 {lowest} {highest}

.control
run
setplot noise1
wrdata {spectrum} inoise_spectrum
quit
.endc
.end
"""


class NoiseError(Exception):
    pass


def read_figures(text, names):
    """Pull 'name = number' lines out of an ngspice log; every name must appear once with a finite value."""
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not found:
            raise NoiseError(f"no {name} in the log")
        try:
            value = float(found[-1])
        except ValueError:
            raise NoiseError(f"{name} is not a number: {found[-1]}")
        if not math.isfinite(value):
            raise NoiseError(f"{name} is not finite: {value}")
        figures[name] = value
    return figures


def read_spectrum(path):
    """Frequency and input-referred density (V/sqrt(Hz)) from an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectrum file {path}")
    frequency, density = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise NoiseError(f"{path.name} line {number} has one column")
        try:
            f, d = float(words[0]), float(words[1])
        except ValueError:
            raise NoiseError(f"{path.name} line {number} is not numeric: {line.strip()}")
        if not (math.isfinite(f) and math.isfinite(d)) or f <= 0 or d < 0:
            raise NoiseError(f"{path.name} line {number} is out of range: {line.strip()}")
        if frequency and f <= frequency[-1]:
            raise NoiseError(f"{path.name} line {number}: frequency does not rise")
        frequency.append(f)
        density.append(d)
    if len(frequency) < 10:
        raise NoiseError(f"{path.name} holds {len(frequency)} points, too few")
    return frequency, density


def integrator_rms(frequency, density, t_int):
    """Rms input noise of an integrator of length t_int.

    The input-referred power density is weighted by the integrator's response sinc^2(pi f T),
    whose noise bandwidth is 1/(2T), and the white tail beyond the last point is added.
    """
    if not t_int > 0:
        raise NoiseError(f"integration time {t_int} is not positive")
    if frequency[-1] * t_int < 5:
        raise NoiseError("the spectrum stops below 5/T_int")

    def weighted(f, d):
        x = math.pi * f * t_int
        return d * d * (math.sin(x) / x) ** 2

    total = 0.0
    for i in range(1, len(frequency)):
        f0, f1 = frequency[i - 1], frequency[i]
        total += 0.5 * (weighted(f0, density[i - 1]) + weighted(f1, density[i])) * (f1 - f0)
    last_f, last_d = frequency[-1], density[-1]
    total += last_d * last_d / (2 * math.pi ** 2 * t_int ** 2 * last_f)
    return math.sqrt(total)


def spot_density(frequency, density, target):
    """Density at the point nearest to target on a log scale."""
    index = min(range(len(frequency)), key=lambda i: abs(math.log(frequency[i] / target)))
    return density[index]


def run_ngspice(deck, folder, name):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    print(f"noise: running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise NoiseError(f"ngspice failed on {path.name} (exit {result.returncode})")
    if re.search(r"Timestep too small|simulation\(s\) aborted|^\s*Error", log, re.M):
        raise NoiseError(f"ngspice reported an error on {path.name}, see {name}.log")
    return log


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        print(f"noise: {missing.args[0]} is not set", file=sys.stderr)
        return 2

    try:
        # Integration time from a transient
        deck = TRANSIENT_DECK.format(header=header, netlist=netlist)
        timing = read_figures(run_ngspice(deck, folder, "integration"), ["tint_s", "vmid_v"])
        t_int, vmid = timing["tint_s"], timing["vmid_v"]
        print(f"noise: integration time {t_int * 1e9:.4g} ns, mid-integration level {vmid:.4g} V", flush=True)

        # Input-referred density at the mid-integration bias
        spectrum = Path(folder) / "inoise.txt"
        highest = BAND_MULTIPLE / t_int
        deck = NOISE_DECK.format(header=header, netlist=netlist, vmid=f"{vmid:.6g}", hold=f"{HOLD_HENRY:g}",
                                 lowest=f"{LOWEST_HZ:g}", highest=f"{highest:.4g}", spectrum=spectrum)
        run_ngspice(deck, folder, "density")
        frequency, density = read_spectrum(spectrum)
        rms = integrator_rms(frequency, density, t_int)
        spot = spot_density(frequency, density, 1 / (2 * t_int))
    except NoiseError as error:
        print(f"noise: failed, {error}", file=sys.stderr)
        return 1

    print("noise: an estimate from .noise at the mid-integration bias, weighted by the integrator's sinc^2 response;"
          " ngspice has no periodic noise analysis and its devices are silent in transient")
    print(f"tint_ns = {t_int * 1e9:.5g}")
    print(f"density_nv = {spot * 1e9:.5g}")
    print(f"noise_uv = {rms * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
