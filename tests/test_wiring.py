import pytest

import wiring
from wiring import WiringError

NETLIST = """* The cells of bench timer
.subckt sar_comparator INP INN CLKC OUTP OUTN VDD VSS
Cw0 rampt VSS 1e-15
.ends sar_comparator
.subckt sar_timer CLKC RDY TM1 TM0 IBIAS TOUT SETTLED VDD VSS
X71 rampt VSS sky130_fd_pr__cap_mim_m3_1 l=1.9 w=1.9
Cw0 CLKC rampt 2e-15
Cw1 rampt VSS 4e-15
Cw2 ramps VSS 3e-15
Cw3 rampq ramps 1e-15
Cw4 CLKC VSS 5e-15
.ends sar_timer
"""

LOG = """legt_min_v          =  4.986821e-01 at=  5.765000e-09
timeout_ns = 4.16055
settle_ns = 5.33999
cycle_ns = 9.50053
reset_ns = 0.164947
ngspice-45 done
"""


def values(text):
    return {line.split()[0]: float(line.split()[3]) for line in text.splitlines()
            if line.startswith("Cw") and len(line.split()) == 4}


def test_scales_only_ramp_wiring_of_the_timer():
    scaled, found = wiring.scale_wiring(NETLIST, 1.15)
    timer = scaled.split(".subckt sar_timer")[1]
    assert values(timer) == pytest.approx({"Cw0": 2.3e-15, "Cw1": 4.6e-15, "Cw2": 3.45e-15, "Cw3": 1.15e-15, "Cw4": 5e-15})
    assert "Cw0 rampt VSS 1e-15" in scaled.split(".subckt sar_timer")[0]
    assert "X71 rampt VSS sky130_fd_pr__cap_mim_m3_1 l=1.9 w=1.9" in timer
    assert found == pytest.approx({"rampt": 6.0, "ramps": 4.0, "rampq": 1.0})


def test_scaling_down():
    scaled, found = wiring.scale_wiring(NETLIST, 0.85)
    assert values(scaled.split(".subckt sar_timer")[1])["Cw1"] == pytest.approx(3.4e-15)


def test_missing_ramp_fails():
    with pytest.raises(WiringError, match="rampq"):
        wiring.scale_wiring(NETLIST.replace("Cw3 rampq ramps 1e-15\n", ""), 1.15)


def test_garbled_capacitor_fails():
    with pytest.raises(WiringError, match="not a number"):
        wiring.scale_wiring(NETLIST.replace("4e-15", "4x"), 1.15)
    with pytest.raises(WiringError, match="not understood"):
        wiring.scale_wiring(NETLIST.replace("Cw2 ramps VSS 3e-15", "Cw2 ramps VSS 3e-15 m=2"), 1.15)


def test_reads_figures():
    assert wiring.read_figures(LOG) == {"timeout_ns": 4.16055, "settle_ns": 5.33999, "cycle_ns": 9.50053,
                                        "reset_ns": 0.164947}


def test_missing_figure_fails():
    with pytest.raises(WiringError, match="reset_ns"):
        wiring.read_figures(LOG.replace("reset_ns = 0.164947\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(WiringError, match="not a number"):
        wiring.read_figures(LOG.replace("9.50053", "9.5.0"))
    with pytest.raises(WiringError, match="not finite"):
        wiring.read_figures(LOG.replace("9.50053", "nan"))


def test_ngspice_error_fails():
    with pytest.raises(WiringError, match="error"):
        wiring.read_figures("Error: no such vector v(rampt)\n" + LOG)
