* SAR time-out and settle timer

.subckt sar_timer CLKC RDY TM1 TM0 IBIAS TOUT SETTLED VDD VSS

* bias mirror from IBIAS
* L = 4 halves the current spread of L = 2, since the area doubles and gm/I falls.
* The reference sets both ramps at once, so its spread sets most of the cycle's.
XMBIAS IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the time-out and settle legs carry twice IBIAS
XMLT1 LEGT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLT2 LEGT IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the tap leg carries eight times IBIAS, because its node is mostly parasitic
* Eight legs, four each side of the reference, put the production test's IBIAS window near
* 4 uA at ss, 125 C and near 6.5 uA at ff, -40 C, with room to both ends of 3 to 8 uA.
XMLQ1 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ2 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ3 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ4 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ5 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ6 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ7 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLQ8 LEGQ IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS1 SLEG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS2 SLEG IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* leg steering, so every mirror leg stays in saturation
* A leg that falls into triode changes the channel charge on the shared gate, which then
* takes several nanoseconds to recover and moves the next time-out. Each leg is dumped to VDD
* whenever its ramp is idle, and also once its detector has fired, so no ramp runs on to 0 V.
* The dump switches match the ramp switches, so the leg drain sits near 0.71 V either way.
XMTD VDD CLKCB LEGT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTX VDD EXPIRED LEGT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQD VDD QOFF LEGQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the tap leg's second dump switch takes the leg once its ramp has stopped, 0.84 um as its other switches
XMQX VDD QSTOP LEGQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMSD VDD CLKC SLEG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSX VDD SDONE SLEG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock phases
* CLKCB runs the length of the timer, about 19 fF of wiring
XMCI1N CLKCB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMCI1P CLKCB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* normal time-out ramp, starved fall on CLKC rising
* the 4 um precharge device returns the ramp to 0.9 VDD within 0.2 ns of CLKC falling
XMTP RAMPT CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide switches keep the leg drain in saturation, at ss, -40 C
* The ramp stops just past the detector's trip, so the precharge has less to restore.
XMTS RAMPT CLKC MIDT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTE MIDT EXPIREDB LEGT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.2 by 2.2 um here and the wiring of the drawn timer set the time-out, 3.81 ns at ss, 125 C
* and 5 uA in the timer bench. The errors bench gives 3.55 ns at 5.5 uA there, and with the
* comparator's t_pre of 1.70 ns T_g = 1.85 ns = 34 x 54.5 ps, the extracted tau_reg at ss_hot.
* At TM = 00 a flag still sets for a decision up to 1.3 ns before the time-out at the slow
* corners, so a shorter time-out flags the capture bench's decisions at 0.05 LSB at ss, 125 C
* with low passives.
* The wiring is about half of the ramp and does not follow the corners, so the capacitor leaves the
* cycle room for 15% more wiring at ss_cold.
XCT RAMPT VSS sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* tap leg runs only in test mode, and only until a decision
* With TM = 00 all its switches stay off, so it draws nothing and never kicks the shared gate.
* DECB falls when RDY wins against the tap, and QON then stops and precharges the tap ramp at once.
* CLKC falls up to 0.75 ns after RDY, so the ramp must not wait for it.
XMQA1N QONB CLKC QA1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMQA2N QA1 TMZB QA2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMQA4N QA2 DECB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMQA1P QONB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMQA2P QONB TMZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQA4P QONB DECB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMQA3N QON QONB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMQA3P QON QONB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* the leg is dumped whenever its ramp is stopped, a decision included
XMQB1N QOFFB QONB QB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQB2N QB1 TMZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQB1P QOFFB QONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQB2P QOFFB TMZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQB3N QOFF QOFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQB3P QOFF QOFFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* test tap ramp, same start
XMQP RAMPQ QON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQS RAMPQ QON MIDQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the tap ramp stops once its detector has fired, as the time-out ramp does, 0.84 um as the ramp switch
* Run on to 0 V, its leg fell into triode and kicked the shared gate as CLKC fell, just as the settle
* ramp started, which made the settle delay 0.33 ns longer at every short tap than at TM = 00.
XMQE MIDQ QSTOPB LEGQ VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* TM = 11 uses the node's own capacitance alone, about 0.025 ns per fF at 40 uA
* A switched-out capacitor still loads the ramp through the 10 fF of wiring on its bottom plate,
* so each capacitor adds only part of its value. These two put TM = 10 midway between 01 and 11.
* 1.7 by 1.7 um, about 2 tau_reg at tt when switched in while TM0 is low
XCQA RAMPQ CAPA sky130_fd_pr__cap_mim_m3_1 w=1.7 l=1.7
XMSA CAPA TM0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* 2 by 2 um, about 4 tau_reg at tt when switched in while TM1 is low
XCQB RAMPQ CAPB sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMSB CAPB TM1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap decode
XMD0N TM0B TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD0P TM0B TM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1N TM1B TM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1P TM1B TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMDZN1 TMZ TM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDZN0 TMZ TM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDZP1 TMZM TM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDZP0 TMZ TM0 TMZM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMDBN TMZB TMZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDBP TMZB TMZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ramp detectors
* At ss, -40 C and 1.62 V a standard PMOS has almost no overdrive near mid-rail, so the
* detector lagged the ramp down to 0.6 V. The low-threshold PMOS trips at 0.83 to 0.89 V from -40 to 125 C.
XMT1N TEND RAMPT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMT1P TEND RAMPT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The tap detector's devices are both 0.84 um, which puts its trip low enough that the production
* test's IBIAS window lies within 3 to 8 uA at ss, 125 C, where the flag's edge comes earliest.
XMQ1N QEND RAMPQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQ1P QEND RAMPQ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tap select, normal ramp for TM = 00
XMA1N SELA TEND SA1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA2N SA1 TMZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA1P SELA TEND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA2P SELA TMZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* the tap's select falls with QON, so a stopped tap ramp releases the time-out at once
XMB1N SELB QEND SB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2N SB1 QON VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB1P SELB QEND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMB2P SELB QON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* tap ramp stop, three stages after its detector as for the time-out ramp, so that the
* select has switched fully before the ramp stops, minimum inverters for two small gates
XMQC1N QSTOP SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQC1P QSTOP SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQC2N QSTOPB QSTOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQC2P QSTOPB QSTOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMC1N EXPIRED SELA SC1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMC2N SC1 SELB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMC1P EXPIRED SELA VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMC2P EXPIRED SELB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* time-out output buffer
* The NAND into the output driver and the NAND that makes DECB are a cross-coupled pair. In test
* mode the first of EXPIRED and RDY takes the pair, so a decision that comes before the pair has
* switched, about 0.27 ns before TOUT at tt, blocks the time-out, and a time-out that has taken it
* holds until CLKC falls. With TM = 00 DECB stays high. The pair's devices are 1.26 to 2.52 um,
* since minimum ones left a near tie between the two for up to 0.5 ns against the driver's gate load.
XMT2N EXPIREDB EXPIRED XT1 VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.365 pd=6.2 ps=3.1
XMT4N XT1 DECB VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.365 pd=6.2 ps=3.1
XMT2P EXPIREDB EXPIRED VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMT4P EXPIREDB DECB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* decision in test mode, RDY on top since it arrives last
XMRD1N DECB RDY RD1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMRD2N RD1 TMZB RD2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMRD3N RD2 EXPIREDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XMRD1P DECB RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRD2P DECB TMZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMRD3P DECB EXPIREDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMT3N TOUT EXPIREDB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMT3P TOUT EXPIREDB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* settle ramp, starved fall on CLKC falling
* 2.15 by 2.15 um here, the devices and the wiring at 10 uA give a window of about 4.79 ns from TOUT to the next
* CLKC at ss, 125 C on the extracted timer, about 1.4 ns above the slowest DAC step
XMSP RAMPS CLKCB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the ramp stops once SWAIT falls, as the time-out ramp does
XMSS RAMPS CLKCB MIDS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSE MIDS SWAIT SLEG VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCS RAMPS VSS sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15

* settle detect
* low-threshold PMOS as in the time-out detector, so the settle delay does not grow at -40 C
XMS1N SDONE RAMPS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1P SDONE RAMPS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak pull-down latches the detector once it has fired
* Without it the stopped ramp and its detector settle at the trip point in a long idle, and the
* settle leg then sits in triode and kicks the shared gate when CLKC next rises. The 2 um precharge
* device overpowers this 0.42 by 0.5 um device at once.
XMSK RAMPS SDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2N SWAIT SDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS2P SWAIT SDONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* settled only once the selected time-out ramp has returned
XMS3N SETTLED SWAIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4N SETTLED EXPIRED VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS3P SETTLEDM SWAIT VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS4P SETTLED EXPIRED SETTLEDM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends sar_timer
