* SAR capacitor DAC, one side
.subckt sar_cdac TOP BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 VCM VSS

* Binary weights
* Each weight is one kit instance with m=N, so its mismatch is that of N summed units only if the
* model also sees N. The combined models that sign-off loads name that parameter mult, and the models
* in libs.tech/ngspice name it mf. ngspice drops the one a model lacks without a word, so both are given.
* Unit of 1.5 x 1.5 um, about 5.4 fF nominal, 4.3 fF at cap low and 6.6 fF at cap high
xc8 TOP BOT8 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=256 mult=256 mf=256
xc7 TOP BOT7 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=128 mult=128 mf=128
xc6 TOP BOT6 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=64 mult=64 mf=64
xc5 TOP BOT5 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=32 mult=32 mf=32
xc4 TOP BOT4 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=16 mult=16 mf=16
xc3 TOP BOT3 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=8 mult=8 mf=8
xc2 TOP BOT2 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 mult=4 mf=4
xc1 TOP BOT1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 mult=2 mf=2
xc0 TOP BOT0 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1 mf=1

* Dummy unit
xdummy TOP VCM sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=1 mult=1 mf=1

* Attenuation to VCM
* 23 units with the drawn top plate's 97 fF to VSS and 0.41 fF a unit to its own bottom plate put the
* full scale midway in 1.6 to 1.66 Vpp, where 24 units gave 1.605 V at ff_hot and 1.650 V at ss_cold.
* The drawn grid holds 9 blank places.
xatt TOP VCM sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=23 mult=23 mf=23
.ends sar_cdac
