# Standard-threshold latch regenerated too slowly

The first comparator latch used standard-threshold devices. At ss, -40 C and 1.62 V its regeneration time constant was 238 ps (a design-time `signoff sim` run, schematic), against the specification's limit of 150 ps.

The cross-coupled pair sat near threshold at the common level where regeneration starts, so its transconductance was small against the output load.

The latch pair now uses nfet_01v8_lvt and pfet_01v8_lvt devices. The regen bench gives 30.2 ps at ss_cold and 34.0 ps at ss_hot (CI run of commit 8a1e155, schematic).
