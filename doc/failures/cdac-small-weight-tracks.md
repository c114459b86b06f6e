# Long tracks of the small weights

With the 4 weight in the middle of the last row and the 2 weight beside it, the 4 weight stood 0.053 LSB high against 2^2 LSB and the 2 weight 0.043 LSB, while every weight of whole rows stood within 0.03 LSB apart from the 256 weight, which the sum sets low (weights bench at tt, extracted array). Their tracks ran from the middle of the row to the collectors at the west edge and passed 17 columns for 4 units and 18 for 2. At every column a track crosses the gap between two plates under the edge of the top-plate column, where the plates do not shield it. The 256 weight's track passes one column a unit.

The fix puts the 1, 2 and 4 weights at the west end of the last row, next to their collectors, so that their tracks pass no more columns than they have units. The largest weight error fell from 0.063 to 0.020 LSB at tt and 0.025 LSB at ff_cold (weights bench, extracted array). Their centroid now lies 48 um west of the array's centre, which a gradient of the MIM capacitance would turn into an error of the three smallest weights. Common centroid is kept for the 256, 128, 64 and 32 weights, whose errors count most.
