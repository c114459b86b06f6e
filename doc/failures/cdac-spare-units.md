# Spare units on the top plate raised the 64 weight

The grid of 17 rows of 32 holds 544 units, and the attenuation was cut by eight units after the array was drawn (failure note "Full scale fell with the drawn top plate"). The first answer kept the eight places as spare units with both plates on the top plate, a shorted dummy that LVS drops. Their bottom plates stood 1.22 um from the 64 weight's plates in the row beside them, and the 64 weight stood 0.101 LSB high, above the array's 0.1 LSB row (weights bench at tt, extracted array).

The fix leaves those places blank, a met3 plate on VCM under the top-plate column without capm. The plate keeps the grid's metal whole and couples only to VCM. The 64 weight fell to 0.008 LSB below its ideal in the same bench.
