* SAR comparator core

.subckt sar_core INP INN EN TM1 TM0 TFORCE IBIAS BP BN RDY TOUT CYC VDD VSS

* blocks
XCMP INP INN CLKC OUTP OUTN VDD VSS sar_comparator
XRDY OUTP OUTN BP BN RDY FORCE VDD VSS sar_ready
XTMR CLKC RDY TM1 TM0 IBIAS TOUT SETTLED VDD VSS sar_timer
XLOOP EN TFORCE RDY TOUT SETTLED CLKC CYC FORCE VDD VSS sar_loopgate

* estimated wire loads between the blocks
C_WIRE_CLKC CLKC VSS 8f
C_WIRE_RDY_LOOP RDY VSS 4f
C_WIRE_RDY_TIMER RDY VSS 4f
C_WIRE_FORCE FORCE VSS 2f
.ends sar_core
