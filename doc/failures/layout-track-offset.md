# Drawn comparator had a systematic offset

The first drawing of the comparator stacked its channel tracks with every P net below its N twin, and kept the clock inverter at the left end. The offset bench with no mismatch then found the extracted comparator balanced at +0.59 mV at tt, against 0.006 mV for the schematic (design-time `signoff sim` runs, extracted and schematic). The capture bench set N in the rig at +0.05 LSB, so `capture_errors` was 2 at tt.

Each P net had other neighbours than its N twin. CLKC coupled 2.44 fF into OUTP and 0.33 fF into OUTN, and the ABBA input pair gave the FP track a span about one unit longer than the FN track, which left FP 0.3 fF heavier. A few tenths of a femtofarad on a 55 fF integrating node are enough to move the balance by several hundred microvolts.

Each P and N pair now lies side by side between VSS shield tracks, the clock inverter is split into two halves at the two ends of the cell, and the P and N tracks are extended to mirror each other. The extracted comparator then balances at +0.043 mV, found to the bench's 0.012 mV step, and the capture bench gives `capture_errors` = 0 at all five corners (design-time runs, extracted). A shield between every P track and its N twin as well was tried. It doubled each track's capacitance to VSS and moved the balance to -0.16 mV, so the twins stay side by side. Moving the latch to the centre of the rows shortened OUTP and OUTN and brought the regeneration time constant at ss_hot from 51.9 to 47.2 ps, but it left the balance at -0.58 mV, so the latch stays at the sides. Leaving out the FP and FN extension brings the offset back to 0.46 mV. That was once a planted fault, `integrating_track`, but the capture bench places its rigs about the balance point it finds, so the offset costs no figure, and the fault was replaced by `long_ramp_track`.
