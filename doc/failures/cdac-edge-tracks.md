# Array weights high where a track ran near the plate's edge

The first drawn array ran each row's bottom-plate tracks on met2 at four heights under the plates, 0.21 and 0.63 um either side of the middle. In the extracted array the 16 weight stood 0.0725 LSB high against 2^4 LSB (weights bench at tt on the working tree, extracted array). Its units coupled 0.41 fF each to the top plate against 0.385 fF for the 256 weight's.

A track at 0.63 um runs 0.12 um inside the plate's edge, beside the row gap that each top-plate column crosses. There it picks up about 13 aF from every column that it passes. The 256 weight's track passes one column a unit, but the 16 weight's tracks ran from the east end of their rows to the west edge and passed three columns a unit.

The fix gives the weights the two inner heights only. VCM takes an outer height, since its coupling to the top plate only adds to the attenuation. The 1 weight takes the other, since it sits at the west end of its row and its track passes no column but its own. Every row therefore holds at most two weights besides VCM and the 1 weight, and the 16 weight moved to the row of the 8 weight. The largest weight error fell to 0.043 LSB in the same bench, with the 4 weight highest.
