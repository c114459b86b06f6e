# MIM mismatch multiplier

Each DAC weight is one kit capacitor instance with `m=N`, and the kit draws its mismatch once for the instance. The model must also be told N, or the weight gets the spread of one unit. The weights, the dummy and the attenuation capacitor gave N as `mult`.

The kit has two model sets for `sky130_fd_pr__cap_mim_m3_1`, and they name that parameter differently. The combined models that sign-off loads take `mult`, with a matching figure of 0.47% times one micrometre over the side. The models under `libs.tech/ngspice` take `mf`, with 2.8% times one micrometre. ngspice drops an instance parameter that a model lacks without a word. With the `libs.tech/ngspice` models, `m=256 mult=256` gave the 256-unit weight the 1.87% spread of one unit. Under sign-off it is the other way round. A 40-sample run at tt (a design-time `signoff sim` run) gave a sigma of 0.021% for `m=256 mult=256`, 0.31% for `m=256 mf=256` and 0.28% for one unit.

Every MIM instance of the DAC and of the reference decoupling now gives N as both `mult` and `mf`, so that its spread is right under either model set. The new linearity bench measures the weights of both arrays with mismatch on.
