# Race bench missed the race at the fast corners

The race bench bisected the input towards the balance point, so that the comparator decided ever later. At ff_hot its closest capture was 71 ps from TOUT, and at ff_cold it reached no comparison without a capture within its 14 steps, because the comparator there decides within the simulator's resolution long before TM = 11 expires (CI run of commit bb0484f).

The bench now holds a decided comparator off with TFORCE and bisects the time at which TFORCE falls, so RDY can land anywhere on the race whatever the comparator's speed. A first run holds TFORCE through the comparison and gives the time-out. Seven runs with the input 20 mV above the balance point then close on the capture edge within about 9 ps, and six with it 20 mV below close on RDY rising with TOUT. The bench costs the same 14 runs as before.
