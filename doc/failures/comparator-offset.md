# Comparator offset too large

The first comparator had a small input pair, and 30 fixed-seed mismatch samples gave an offset sigma of 18 mV (a design-time `signoff sim` run, schematic), three times the specification's limit of 6 mV.

The input pair's threshold mismatch scales as one over the square root of its gate area.

The input devices are now 16 um wide and 0.25 um long (two fingers), about 4 um² each. The offset bench gives a sigma of 2.29 mV over 30 samples at tt (CI run of commit 8a1e155, schematic).
