* SAR ADC top level

.subckt sar_adc VINP VINN VREFP VREFN VCM CLK IBIAS TM1 TM0 TFORCE
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TO9 TO8 TO7 TO6 TO5 TO4 TO3 TO2 TO1 TO0 EOC VDD VSS

* start control and sampler
XCONTROL CLK EOC SMP CLR EN VDD VSS sar_control
XSAMPLER VINP VINN TOPP TOPN CLK VDD VSS sar_sampler

* reference decoupling
XDECOUPLING VREFP VREFN VCM VSS sar_decoupling

* capacitor arrays
XDACP TOPP BOTP8 BOTP7 BOTP6 BOTP5 BOTP4 BOTP3 BOTP2 BOTP1 BOTP0 VCM VSS sar_cdac
XDACN TOPN BOTN8 BOTN7 BOTN6 BOTN5 BOTN4 BOTN3 BOTN2 BOTN1 BOTN0 VCM VSS sar_cdac

* comparator core
XCORE TOPP TOPN EN TM1 TM0 TFORCE IBIAS BP BN RDY TOUT CYC VDD VSS sar_core

* register cells, MSB first
XCELL9 BP BN RDY TOUT CYC EN SEL8 CLR P9 N9 D9 TO9 VDD VSS sar_cell
XCELL8 BP BN RDY TOUT CYC SEL8 SEL7 CLR P8 N8 D8 TO8 VDD VSS sar_cell
XCELL7 BP BN RDY TOUT CYC SEL7 SEL6 CLR P7 N7 D7 TO7 VDD VSS sar_cell
XCELL6 BP BN RDY TOUT CYC SEL6 SEL5 CLR P6 N6 D6 TO6 VDD VSS sar_cell
XCELL5 BP BN RDY TOUT CYC SEL5 SEL4 CLR P5 N5 D5 TO5 VDD VSS sar_cell
XCELL4 BP BN RDY TOUT CYC SEL4 SEL3 CLR P4 N4 D4 TO4 VDD VSS sar_cell
XCELL3 BP BN RDY TOUT CYC SEL3 SEL2 CLR P3 N3 D3 TO3 VDD VSS sar_cell
XCELL2 BP BN RDY TOUT CYC SEL2 SEL1 CLR P2 N2 D2 TO2 VDD VSS sar_cell
XCELL1 BP BN RDY TOUT CYC SEL1 SEL0 CLR P1 N1 D1 TO1 VDD VSS sar_cell
XCELL0 BP BN RDY TOUT CYC SEL0 EOC CLR P0 N0 D0 TO0 VDD VSS sar_cell

* bottom-plate drivers, the N side takes the decision the other way
XDRVP9 P9 N9 SMP BOTP8 VREFP VREFN VCM VDD VSS sar_driver weight=256
XDRVN9 N9 P9 SMP BOTN8 VREFP VREFN VCM VDD VSS sar_driver weight=256
XDRVP8 P8 N8 SMP BOTP7 VREFP VREFN VCM VDD VSS sar_driver weight=128
XDRVN8 N8 P8 SMP BOTN7 VREFP VREFN VCM VDD VSS sar_driver weight=128
XDRVP7 P7 N7 SMP BOTP6 VREFP VREFN VCM VDD VSS sar_driver weight=64
XDRVN7 N7 P7 SMP BOTN6 VREFP VREFN VCM VDD VSS sar_driver weight=64
XDRVP6 P6 N6 SMP BOTP5 VREFP VREFN VCM VDD VSS sar_driver weight=32
XDRVN6 N6 P6 SMP BOTN5 VREFP VREFN VCM VDD VSS sar_driver weight=32
XDRVP5 P5 N5 SMP BOTP4 VREFP VREFN VCM VDD VSS sar_driver weight=16
XDRVN5 N5 P5 SMP BOTN4 VREFP VREFN VCM VDD VSS sar_driver weight=16
XDRVP4 P4 N4 SMP BOTP3 VREFP VREFN VCM VDD VSS sar_driver weight=8
XDRVN4 N4 P4 SMP BOTN3 VREFP VREFN VCM VDD VSS sar_driver weight=8
XDRVP3 P3 N3 SMP BOTP2 VREFP VREFN VCM VDD VSS sar_driver weight=4
XDRVN3 N3 P3 SMP BOTN2 VREFP VREFN VCM VDD VSS sar_driver weight=4
XDRVP2 P2 N2 SMP BOTP1 VREFP VREFN VCM VDD VSS sar_driver weight=2
XDRVN2 N2 P2 SMP BOTN1 VREFP VREFN VCM VDD VSS sar_driver weight=2
XDRVP1 P1 N1 SMP BOTP0 VREFP VREFN VCM VDD VSS sar_driver weight=1
XDRVN1 N1 P1 SMP BOTN0 VREFP VREFN VCM VDD VSS sar_driver weight=1

* estimated wire loads of the shared loop nets
C_WIRE_BP BP VSS 30f
C_WIRE_BN BN VSS 30f
C_WIRE_RDY RDY VSS 40f
C_WIRE_TOUT TOUT VSS 30f
C_WIRE_CYC CYC VSS 40f
C_WIRE_CLR CLR VSS 40f
C_WIRE_SMP SMP VSS 50f
.ends sar_adc
