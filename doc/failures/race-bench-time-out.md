# Race bench ran past its time-out at tt

In the CI run of commit d846111 the race bench at tt, TM = 11 and 8 uA gave no value, because ngspice had not finished its eleven runs within the bench's 20 minutes. Eight simulations shared the eight cores at the time. The same deck alone at tt took 16 minutes (design-time `signoff sim`, two to four other runs beside it), so the bench had no room on a loaded machine.

KLU was tried once more. At tt, ss_hot, ss_cold and ff_hot the bench gave no error with KLU, and at tt it took about 6 minutes. At ff_cold, TM = 11 and 8 uA, the reference run stalled again as in the earlier failure with KLU, and it was stopped after 6 minutes without leaving its first run.

The bench keeps the default solver, and its time-out is now 45 minutes.

With the wider window of the capture-edge bisection (see the failure note "Race bisection missed the capture edge at ff_hot"), the sixth run at tt released 40 ps before RDY would have met TOUT, about 9 ps from the edge, and took 17 minutes of the bench's 30 (design-time `signoff sim` at the five corners side by side). The same deck with Gear integration took about 2 minutes for that run and 14 minutes for all eleven, with no error, the latest capture 38.4 ps before TOUT against 38.6 ps, and 0.317 mV of top-plate movement against 0.325 mV. The five corners with Gear gave no error either, each in 14 to 19 minutes side by side. The bench now integrates with Gear. The errors bench, whose command took 21 minutes at tt in the same run, has a time-out of 45 minutes as well.
