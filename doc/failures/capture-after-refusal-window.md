# Captures late in the settle window at the short tap

At ss_cold with TM = 11 and 8 uA, a capture whose RDY came 218 ps after TOUT left the top plates moving 0.81 mV, half an LSB, at the end of the settle window (race bench, CI run of commit bb0484f, extracted core). The loop gate's FORCE holds RDY low only once TOUT has passed through the loop gate and the ready detector, which at ss_cold takes more than 200 ps, and the register cell accepted any RDY that came before it.

The register cell now refuses a capture itself once its time-out flag has set. TX, the flag's own capture node, is the fifth device of each capture stack, so a capture stops as soon as TX falls. TOUT sits on top of the flag's stack and RDY on top of the capture stacks, so that both act as soon as they rise. The inner devices of the stacks are 1.5 um, while the RDY and BP devices stay at 1 um because ten cells load those buses. With the larger latch inverter and output buffers, RDY to P is 439 ps at ss_cold against 475 ps before (single runs of the race deck, extracted core).

The latest capture at ss_cold is now 94 ps before TOUT, and no RDY after that sets P9 or N9 (race bench, TM = 11, 8 uA, extracted core, design-time `signoff sim`). At ff_cold it is 34 ps before TOUT.
