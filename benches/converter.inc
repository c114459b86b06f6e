* Clock, test controls and output loads of the whole-converter benches

* 5 MHz clock, 50 ns sampling phase, through 50 ohm
* The run starts in a sampling phase, as every conversion does, with the cells cleared and the bottom plates at VCM.
* An operating point taken with CLK low balances each register cell's exclusive pair with P and N both set, a state
* that no real cell holds. Every driver then joins VREFP to VREFN, and the references lose up to 20 mV, which the
* board capacitors give back over the whole first conversion.
VCLK clk_src 0 pulse({vdd} 0 51.1n 100p 100p 149.9n 200n)
RCLK clk_src clk 50

* test controls off
VTM1 tm1 0 0
VTM0 tm0 0 0
VTF tforce 0 0

* output loads of the test logic and wiring
CD9 d9 0 20f
CD8 d8 0 20f
CD7 d7 0 20f
CD6 d6 0 20f
CD5 d5 0 20f
CD4 d4 0 20f
CD3 d3 0 20f
CD2 d2 0 20f
CD1 d1 0 20f
CD0 d0 0 20f
CTO9 to9 0 20f
CTO8 to8 0 20f
CTO7 to7 0 20f
CTO6 to6 0 20f
CTO5 to5 0 20f
CTO4 to4 0 20f
CTO3 to3 0 20f
CTO2 to2 0 20f
CTO1 to1 0 20f
CTO0 to0 0 20f
CEOC eoc 0 20f
