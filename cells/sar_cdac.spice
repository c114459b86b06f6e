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
* 36 units with the fixed top-plate load of the wider sampler and the drawn comparator keep the
* full scale at 1.6 Vpp or more at cap low, where 40 units gave 1.596 V at ff_hot and ff_cold.
xatt TOP VCM sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=36 mult=36 mf=36

* Top-plate wire, estimate
ctopwire TOP VSS 30f

* Bottom-plate wires and plate parasitic, estimates
cbot8 BOT8 VSS 40f
cbot7 BOT7 VSS 22f
cbot6 BOT6 VSS 13f
cbot5 BOT5 VSS 8f
cbot4 BOT4 VSS 5f
cbot3 BOT3 VSS 4f
cbot2 BOT2 VSS 3f
cbot1 BOT1 VSS 3f
cbot0 BOT0 VSS 3f
.ends sar_cdac
