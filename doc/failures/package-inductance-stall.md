# Budget bench stalled by the package inductance

The reference interface in `benches/references.inc` puts 3 nH of package and bond wire between each board capacitor and the macro's pad. With it, the budget bench at ss_hot ran for 30 minutes without finishing, with and without the macro's decoupling in its DAC rig (design-time `signoff sim` runs, schematic). The same deck with ideal sources finished in 5 minutes, and at ss_cold the interface version finished in 6 minutes.

Plain ngspice runs of the ss_hot deck showed that the inductance alone slows the solver. With the 3 nH replaced by a wire the whole transient took 5.2 minutes, and with a 50 ohm resistor across the 3 nH it took 4.3 minutes.

Each package inductance now has 50 ohm across it, which stands for the bond wire's loss at high frequency and acts only above about 2.7 GHz. The circuit was not changed, and the DAC steps, which take nanoseconds, do not see the resistor.
