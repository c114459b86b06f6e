* Reference and common-mode sources

* Each source has 100 nF on the board at the package pin, with 0.5 nH and 10 mohm of its own.
* Package and bond wire give 3 nH and 0.3 ohm from that capacitor to the macro's pad.
* The macro's own decoupling is the sar_decoupling cell, which sar_adc holds and a DAC rig instantiates.
* A 50 ohm resistor across each package inductance stands for the bond wire's loss at high frequency.
* It acts only above about 2.7 GHz, and without it ngspice crawls through the budget bench at ss_hot.

* VREFP
VREFP refp_src 0 {vrefp}
RREFP refp_src refp_board 1
CREFP refp_board refp_esl 100n
LREFPESL refp_esl refp_esr 0.5n
RREFPESR refp_esr 0 10m
LREFP refp_board refp_package 3n
RLREFP refp_board refp_package 50
RREFPPACKAGE refp_package vrefp 0.3

* VREFN
VREFN refn_src 0 {vrefn}
RREFN refn_src refn_board 1
CREFN refn_board refn_esl 100n
LREFNESL refn_esl refn_esr 0.5n
RREFNESR refn_esr 0 10m
LREFN refn_board refn_package 3n
RLREFN refn_board refn_package 50
RREFNPACKAGE refn_package vrefn 0.3

* VCM
VVCM vcm_src 0 {vcm}
RVCM vcm_src vcm_board 1
CVCM vcm_board vcm_esl 100n
LVCMESL vcm_esl vcm_esr 0.5n
RVCMESR vcm_esr 0 10m
LVCM vcm_board vcm_package 3n
RLVCM vcm_board vcm_package 50
RVCMPACKAGE vcm_package vcm 0.3
