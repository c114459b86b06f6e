# Vias under the capacitors

The first drawn array dropped each bottom plate to its met2 track through a via2 under the middle of its capm. KLayout's deck passed it, but Magic's full rules gave 1,092 errors of capm.8, which keeps via2 0.1 um clear of capm. A tab of met3 east of each capm that carried the via then gave 3,674 errors of capm.11, which keeps capm 1.34 um from any met3 that is not its own bottom plate, since Magic takes the tab as other metal when it comes within that distance of the next unit's capm.

The fix gives every unit the same tab, 0.415 um long beyond its capm and 0.33 um wide, with the via2 0.15 um clear of the capm, and widens the row pitch from 3.2 to 3.4 um, which leaves the next capm 1.485 um from the tab. The same run found one error of KLayout's capm.2b_a at the last blank place, whose plate has no capm and so must stand 1.2 um from every bottom plate, and its tab came 1.06 um from the ring's. The wider pitch cleared that as well, and both decks then passed (signoff's drc on `signoff/cdac.toml`). The tabs raised the top plate's capacitance to VSS from 93 to 97 fF and moved the largest weight error from 0.047 to 0.063 LSB (weights bench at tt, extracted array).
