# Power above 250 uW

The convert bench gave 287.1 uW at tt against the specification's 300 uW (CI run of commit f60205e, extracted core, other blocks schematic), and the target for this design is 250 uW. The supply bench split that power by block. At tt one conversion took 32.0 pC from VDD and IBIAS, of which the comparator drew 7.29 pC, the timer 6.35 pC, the loop gate 5.27 pC, the ready detector 4.07 pC, the register cells 3.93 pC and the drivers 3.10 pC (a design-time `signoff sim` run of the supply bench on commit e461b58, extracted core, other blocks schematic). Three attempts brought it closer, and none reached 250 uW.

## Attempt 1, comparator latch tail and integrating capacitors

Each comparison took 0.66 pC in the comparator, and 0.41 pC of it came through the 16 um latch tail. When CLKC rises the latch PMOS drive against XMDP and XMDN until FP and FN have fallen, and the tail alone limits that current. The integrating capacitors of 3 by 3 um were discharged and recharged in every comparison as well.

A 4 um tail and 2 by 2 um capacitors took the comparator from 7.29 to 5.03 pC a conversion, and the convert bench gave 268.3 uW at tt with the same codes. The regeneration time constant rose from 52.1 to 64.6 ps at ss_hot, the noise from 269.8 to 290.0 uV at ff_hot and 125 C, and the offset sigma fell from 4.10 to 2.78 mV at tt. But the decision started later. The error model at ss_hot gave 1.3e-12 at 5 uA and 5.1e-11 at 5.5 uA, against 1.7e-17 and 1.5e-15 before, and at ff_hot with TM = 11 and 8 uA no capture came before the time-out, so the race bench failed row race_short_tap (design-time `signoff sim` runs, extracted core, other blocks schematic).

An 8 um tail with the same capacitors takes the comparator to 5.70 pC a conversion, and the convert bench gives 273.4 uW at tt with the same codes. The regeneration time constant is 51.4 ps at ss_cold and 56.8 ps at ss_hot, the noise 288.2 uV at ff_hot and 125 C, the offset sigma 2.72 mV at tt, the error model at ss_hot gives 4.6e-16 at 5 uA and 3.0e-14 at 5.5 uA, and at ff_hot with TM = 11 and 8 uA the last capture comes 36 ps before the time-out (design-time `signoff sim` runs, extracted core, other blocks schematic). This change is kept.

## Attempt 2, timer legs idle after EOC

The timer's two steered legs carry 20 uA whether the loop runs or not. The attempt gated both dump switches with EOC through two NOR gates, so that each leg drains its node to 0 V and stops from EOC until the clear, 2 ns after CLK rises. The legs then restart with the 43 ns or more left of the sampling phase for their shared gate to settle. With the 4 um tail of attempt 1 the timer fell from 6.38 to 4.78 pC, and the supply bench gave 256.3 uW at tt (a plain ngspice run of the supply deck with the extracted timer and the four gates added to its netlist, not drawn). The conversion ended 0.27 ns sooner, because the NOR drives the time-out leg's dump switch with another delay than CLKCB did, so this also moves the steering edges that the timer rows depend on.

## Attempt 3, register cell clock buffer

Each idle register cell takes 17 fC on every cycle in its CYC buffers, 1.7 pC a conversion over ten cells. With the second inverter at minimum width, the cells fell from 4.05 to 3.60 pC, and with the 4 um tail and attempt 2 the supply bench gave 252.1 uW at tt (the same kind of plain ngspice run).

## What remains

The loop gate, the ready detector and the register cells drive RDY, BP or BN, CLKC and CYC once every bit cycle, and their loads are the ten register cells and the estimated wiring of the top level. The three blocks take 13.3 pC of the 30.5 pC, and a design at 250 uW needs fewer cells on them or a drawn top level with less wiring than the estimates. Attempt 2 needs EOC as a new input of the core and of the drawn timer, and a timer bench that runs a time-out soon after the legs restart.
