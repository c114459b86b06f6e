# Budget bench with a coarse maximum step

With `.tran 50p 125n`, ngspice keeps every step within 50 ps, and most of the budget bench's 2,744 points at tt sit on that limit. A maximum step of 1 ns cut the CPU time from 144 to 100 s, but the forced conversion fell from 76.9 to 66.5 ns, the settle window from 4.34 to 4.16 ns and the slowest DAC step rose from 2.56 to 2.66 ns. The starved ramps of the timer are not resolved with such steps. A maximum of 0.1 ns took as long as 50 ps, since each point needed more iterations, and still moved the slowest DAC step by one grid step of 50 ps (plain ngspice runs at tt of the CI's deck, extracted core).

The budget bench keeps its 50 ps step. Its time is saved by ending the run at EOC instead.
