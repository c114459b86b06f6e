# Capture latch resolved through its keepers

A design-time run of the race bench at ss_cold left PX of bit 9 between levels until the next comparison had started. A runt RDY had discharged PX part of the way, and the latch that holds PX then regenerated only through its L = 1 keepers, which are weak so that the capture stack can overwrite them.

Each capture node now has two short regenerating paths beside the weak keeper. A pull-down of three short devices acts once PS has turned and the other side has not set, so both-set stays unstable. A pull-up of minimum short devices acts once RDY has fallen or TX has set, so the stack never writes against it. The latch inverter is twice as wide, so that PS follows PX quickly.

The first cut had the pull-up at twice minimum. In the register bench at ss_cold a 0.2 ns overlap of RDY and BP took PX to 0.53 V, and the pull-up then restored PX before PS had turned, so no bit was captured (18 errors, `signoff sim` run). At minimum width PS turns first and every bit is captured.
