* SAR reference decoupling
.subckt sar_decoupling VREFP VREFN VCM VSS

* Each node is a stacked MIM pair behind a poly resistor.
* The m3 and m5 plates are at VSS and the shared m4 plate is the decoupled node.
* The resistor damps the 3 nH of package and bond wire against the pair, whose sqrt(L/C) is 5.5 ohm for 100 pF.
* It also sets the source impedance that the DAC sees at high frequency, a tenth of the 256-unit reference switch.

* VREFP, 100 pF behind 4.8 ohm
* 56 plates of 30 x 30 um, 1.8 pF each, about 28,000 um2 of stacked area
xcpm3 cp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28 mf=28
xcpm4 VSS cp sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=28 mult=28 mf=28
xrp VREFP cp sky130_fd_pr__res_generic_po w=10 l=1

* VREFN, 100 pF behind 4.8 ohm
xcnm3 cn VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28 mult=28 mf=28
xcnm4 VSS cn sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=28 mult=28 mf=28
xrn VREFN cn sky130_fd_pr__res_generic_po w=10 l=1

* VCM, 50 pF behind 4.8 ohm
* The two arrays draw equal and opposite charge from VCM, so it needs half the capacitance.
xccm3 cc VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14 mult=14 mf=14
xccm4 VSS cc sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=14 mult=14 mf=14
xrc VCM cc sky130_fd_pr__res_generic_po w=10 l=1
.ends sar_decoupling
