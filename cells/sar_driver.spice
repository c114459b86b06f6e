* SAR DAC bottom-plate driver
.subckt sar_driver P N SMP BOT VREFP VREFN VCM VDD VSS weight=1

* Sizes scale with the weight
* The 64 and 32 unit drivers are 25% above binary in the VCM switch and its gate drivers, where the first sizing left their steps slowest.
.param scale = {weight * ((weight == 64 || weight == 32) ? 1.25 : 1)}
* VCM switch, 0.32 um per unit each for 65 kohm unit at ss_cold and 0.9 V
.param wtg = {max(0.42, 0.32 * scale)}
* Reference devices, a little wider than binary at small weights
* The offset matches the switched branch to the VCM branches, since a narrow device has less drive per um.
.param wrefn = {max(0.42, 0.03 * weight + 0.25)}
.param wrefp = {max(0.84, 0.135 * weight + 1.2)}
* Gate drivers at a fan-out of about 4 into the switches
.param wdbn = {max(0.84, 0.026 * scale)}
.param wdbp = {max(0.84, 0.013 * scale)}
.param wvgbp = {max(0.84, 0.04 * scale)}
.param wvgbn = {max(0.84, 0.02 * scale)}
.param wvgn = {max(0.42, 0.026 * scale)}
.param wvgp = {max(0.84, 0.03 * scale)}
.param wnorp = {max(0.84, 0.016 * scale)}
.param wnorn = {max(0.42, 0.005 * scale)}
.param wupn = {max(0.42, 0.02 * scale)}
.param wupp = {max(0.84, 0.013 * scale)}

* Sampling override, minimum size
xsmpn smpb SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsmpp smpb SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Down request, low active
xdbp1 db P VDD VDD sky130_fd_pr__pfet_01v8 w={wdbp} l=0.15 ad={0.29*wdbp} as={0.29*wdbp} pd={2*(wdbp+0.29)} ps={2*(wdbp+0.29)}
xdbp2 db smpb VDD VDD sky130_fd_pr__pfet_01v8 w={wdbp} l=0.15 ad={0.29*wdbp} as={0.29*wdbp} pd={2*(wdbp+0.29)} ps={2*(wdbp+0.29)}
xdbn1 db P dbx VSS sky130_fd_pr__nfet_01v8 w={wdbn} l=0.15 ad={0.29*wdbn} as={0.29*wdbn} pd={2*(wdbn+0.29)} ps={2*(wdbn+0.29)}
xdbn2 dbx smpb VSS VSS sky130_fd_pr__nfet_01v8 w={wdbn} l=0.15 ad={0.29*wdbn} as={0.29*wdbn} pd={2*(wdbn+0.29)} ps={2*(wdbn+0.29)}

* Up request, low active
xubp1 ub N VDD VDD sky130_fd_pr__pfet_01v8 w={wdbp} l=0.15 ad={0.29*wdbp} as={0.29*wdbp} pd={2*(wdbp+0.29)} ps={2*(wdbp+0.29)}
xubp2 ub smpb VDD VDD sky130_fd_pr__pfet_01v8 w={wdbp} l=0.15 ad={0.29*wdbp} as={0.29*wdbp} pd={2*(wdbp+0.29)} ps={2*(wdbp+0.29)}
xubn1 ub N ubx VSS sky130_fd_pr__nfet_01v8 w={wdbn} l=0.15 ad={0.29*wdbn} as={0.29*wdbn} pd={2*(wdbn+0.29)} ps={2*(wdbn+0.29)}
xubn2 ubx smpb VSS VSS sky130_fd_pr__nfet_01v8 w={wdbn} l=0.15 ad={0.29*wdbn} as={0.29*wdbn} pd={2*(wdbn+0.29)} ps={2*(wdbn+0.29)}

* VCM switch off on any request or while a reference device is on
* Break-before-make: VGB falls, turning VCM back on, only after DNG and UPG have fallen.
xvgbp1 vgb db VDD VDD sky130_fd_pr__pfet_01v8 w={wvgbp} l=0.15 ad={0.29*wvgbp} as={0.29*wvgbp} pd={2*(wvgbp+0.29)} ps={2*(wvgbp+0.29)}
xvgbp2 vgb ub VDD VDD sky130_fd_pr__pfet_01v8 w={wvgbp} l=0.15 ad={0.29*wvgbp} as={0.29*wvgbp} pd={2*(wvgbp+0.29)} ps={2*(wvgbp+0.29)}
xvgbp3 vgb dngb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvgbp4 vgb upgb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xvgbn1 vgb db vgbx1 VSS sky130_fd_pr__nfet_01v8 w={wvgbn} l=0.15 ad={0.29*wvgbn} as={0.29*wvgbn} pd={2*(wvgbn+0.29)} ps={2*(wvgbn+0.29)}
xvgbn2 vgbx1 ub vgbx2 VSS sky130_fd_pr__nfet_01v8 w={wvgbn} l=0.15 ad={0.29*wvgbn} as={0.29*wvgbn} pd={2*(wvgbn+0.29)} ps={2*(wvgbn+0.29)}
xvgbn3 vgbx2 dngb vgbx3 VSS sky130_fd_pr__nfet_01v8 w={wvgbn} l=0.15 ad={0.29*wvgbn} as={0.29*wvgbn} pd={2*(wvgbn+0.29)} ps={2*(wvgbn+0.29)}
xvgbn4 vgbx3 upgb VSS VSS sky130_fd_pr__nfet_01v8 w={wvgbn} l=0.15 ad={0.29*wvgbn} as={0.29*wvgbn} pd={2*(wvgbn+0.29)} ps={2*(wvgbn+0.29)}
xvgn vg vgb VSS VSS sky130_fd_pr__nfet_01v8 w={wvgn} l=0.15 ad={0.29*wvgn} as={0.29*wvgn} pd={2*(wvgn+0.29)} ps={2*(wvgn+0.29)}
xvgp vg vgb VDD VDD sky130_fd_pr__pfet_01v8 w={wvgp} l=0.15 ad={0.29*wvgp} as={0.29*wvgp} pd={2*(wvgp+0.29)} ps={2*(wvgp+0.29)}

* VCM switch
* Low-threshold devices, since a standard NMOS has no gate drive at 0.9 V at ss_cold and 1.62 V.
xtgn BOT vg VCM VSS sky130_fd_pr__nfet_01v8_lvt w={wtg} l=0.15 ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}
xtgp BOT vgb VCM VDD sky130_fd_pr__pfet_01v8_lvt w={wtg} l=0.35 ad={0.29*wtg} as={0.29*wtg} pd={2*(wtg+0.29)} ps={2*(wtg+0.29)}

* Down gate, waits for the VCM switch to open
xdnp1 dnx db VDD VDD sky130_fd_pr__pfet_01v8 w={wnorp} l=0.15 ad={0.29*wnorp} as={0.29*wnorp} pd={2*(wnorp+0.29)} ps={2*(wnorp+0.29)}
xdnp2 dng vg dnx VDD sky130_fd_pr__pfet_01v8 w={wnorp} l=0.15 ad={0.29*wnorp} as={0.29*wnorp} pd={2*(wnorp+0.29)} ps={2*(wnorp+0.29)}
xdnn1 dng db VSS VSS sky130_fd_pr__nfet_01v8 w={wnorn} l=0.15 ad={0.29*wnorn} as={0.29*wnorn} pd={2*(wnorn+0.29)} ps={2*(wnorn+0.29)}
xdnn2 dng vg VSS VSS sky130_fd_pr__nfet_01v8 w={wnorn} l=0.15 ad={0.29*wnorn} as={0.29*wnorn} pd={2*(wnorn+0.29)} ps={2*(wnorn+0.29)}
xdnbn dngb dng VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdnbp dngb dng VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Up gate, waits for the VCM switch to open
xupp1 upx ub VDD VDD sky130_fd_pr__pfet_01v8 w={wnorp} l=0.15 ad={0.29*wnorp} as={0.29*wnorp} pd={2*(wnorp+0.29)} ps={2*(wnorp+0.29)}
xupp2 upg vg upx VDD sky130_fd_pr__pfet_01v8 w={wnorp} l=0.15 ad={0.29*wnorp} as={0.29*wnorp} pd={2*(wnorp+0.29)} ps={2*(wnorp+0.29)}
xupn1 upg ub VSS VSS sky130_fd_pr__nfet_01v8 w={wnorn} l=0.15 ad={0.29*wnorn} as={0.29*wnorn} pd={2*(wnorn+0.29)} ps={2*(wnorn+0.29)}
xupn2 upg vg VSS VSS sky130_fd_pr__nfet_01v8 w={wnorn} l=0.15 ad={0.29*wnorn} as={0.29*wnorn} pd={2*(wnorn+0.29)} ps={2*(wnorn+0.29)}
xupbn upgb upg VSS VSS sky130_fd_pr__nfet_01v8 w={wupn} l=0.15 ad={0.29*wupn} as={0.29*wupn} pd={2*(wupn+0.29)} ps={2*(wupn+0.29)}
xupbp upgb upg VDD VDD sky130_fd_pr__pfet_01v8 w={wupp} l=0.15 ad={0.29*wupp} as={0.29*wupp} pd={2*(wupp+0.29)} ps={2*(wupp+0.29)}

* Reference devices
xrefn BOT dng VREFN VSS sky130_fd_pr__nfet_01v8 w={wrefn} l=0.15 ad={0.29*wrefn} as={0.29*wrefn} pd={2*(wrefn+0.29)} ps={2*(wrefn+0.29)}
xrefp BOT upgb VREFP VDD sky130_fd_pr__pfet_01v8 w={wrefp} l=0.15 ad={0.29*wrefp} as={0.29*wrefp} pd={2*(wrefp+0.29)} ps={2*(wrefp+0.29)}
.ends sar_driver
