# Top-plate bus beside the last row

The array's top-plate columns on met4 were first joined by a met4 bus north of the last row, whose plates belong to the 1, 2 and 4 weights and to the attenuation. With the first track heights, moving the bus from 1.36 to 3 um away changed no weight by more than 0.003 LSB, so the bus did not cause the high 16 weight (failure note "Array weights high where a track ran near the plate's edge"). With the inner track heights and the bus at 3 um, the 4 weight stood 0.043 LSB high against 2^2 LSB and the 2 weight 0.025 LSB (weights bench at tt, extracted array). Only the last row saw top-plate metal beyond it that no other row saw.

A met5 sheet over the whole array in place of the bus gave every unit the same metal above it. It coupled to the bottom-plate tracks through the gaps between the met4 columns, though, and took the top plate's capacitance to VSS from 44 to 117 fF, about 2.5% of the full scale.

The fix puts a met5 strip over each met4 column, 1.6 um wide, and joins the strips north of the dummy ring. The columns end 1.2 um beyond the first and the last row, so both outer rows see the same top-plate metal. The columns stand 3.4 um apart, so that the strips keep met5's 1.6 um spacing and each plate has room for its via tab. The top plate's capacitance to VSS is now 97 fF, with the via tabs of the failure note "Vias under the capacitors". The largest weight error is 0.063 LSB on the 256 weight, with 0.053 LSB on the 4 weight and 0.043 LSB on the 2 weight (weights bench at tt, extracted array). The 2 and the 4 weight stood high because of their long tracks (failure note "Long tracks of the small weights").
