# Full scale fell with the drawn top plate

The schematic array carried an estimated 30 fF from its top plate to VSS, and with 36 attenuation units the full scale stood 1.608 V at ff_hot against the row's 1.6 V minimum (CI run of commit 8acf9b0, schematic arrays). The drawn array holds 17 rows of 32 units, which left room for 32 attenuation units. Extracted, its top plate has 97 fF to VSS, and every unit couples a further 0.41 fF to its own bottom plate beside its MIM.

The full scale follows the weights' share of the whole top-plate capacitance. With 24 attenuation units the convert bench gave 1.6048 V at ff_hot and 1.6501 V at ss_cold (design-time `signoff sim` runs, extracted core and arrays, other blocks schematic), 0.3% above the minimum and 0.6% below the 1.66 V maximum.

The fix takes one unit more, to 23, which centres the full scale in its window. The same runs then gave 1.6079 V at ff_hot, 1.6087 V at ff_cold, 1.6314 V at tt, 1.6483 V at ss_hot and 1.6520 V at ss_cold. The nine places that the attenuation no longer fills are blank (failure note "Spare units on the top plate raised the 64 weight").
