CML divider, buffers and bias
=============================

The first divide-by-2 did not toggle with the tank drive. Its clock pair takes the tank at its DC level, so the low side of the clock still sat at vdd - 0.65 V while the tail node rested near 0.18 V, and the clock device that should have been off kept conducting. The latch never held. Wider data pairs lifted the tail node and the divider then worked at tt, but at ss the tail node fell to 0.15 V, the tail device entered triode and the outputs collapsed to a 0.15 V swing even from a forced start. The data and hold pairs are now 12 and 16 µm, the clock pair 6 µm to cut its drop, and the bias diode and tails are twice as wide to lower the tail saturation voltage.

With 1.3 mA in each latch at ff, 125 °C and 1.14 V, the divider ran free near 2.7 GHz instead of dividing 2.8 and 3.2 GHz driven with 0.3 V a side. The tails now mirror 12 times the bias current (0.6 mA at tt) into 825 Ω loads, which keeps the swing and lowers the free-running frequency. It now divides from 0.5 GHz (the lowest input tried) to 7 GHz at tt, and from 2.8 to 3.8 GHz at 0.3 V a side at every corner and crossing that was run.

A perfectly balanced divider netlist rests at the latches' metastable point in simulation, because ngspice has no noise to tip it. It held there for the whole run with equal loads. One slave load resistor is now 4% longer than its partner, so the divider starts within 1 ns with no initial condition, at the cost of 2 to 3 ps of offset in the slave output crossing.

The bias cell first gave 65 µA per output at tt. Its core runs near weak inversion, so the current rises about in proportion to absolute temperature (31 µA at ss and -40 °C, 78 µA at ff and 125 °C). The resistor was lengthened to 14.5 kΩ for 49 µA at tt, and the core branches carry one eighth of an output, so the cell stays under 0.3 mW at ff, 125 °C and 1.14 V.

The first CML-to-CMOS buffer missed its duty cycle at ss and -40 °C (80% at 1.9 GHz) because the bias there is only 31 µA. A larger input stage (ten times the bias into 1.2 kΩ) and P/N 3 inverters brought it to 56% at 1.79 GHz. The remaining error came from the second inverter, which did not swing rail to rail and whose mean sat 50 mV above the next trip point. A second coupling capacitor and feedback resistor now center the third inverter on its own trip point, and the duty at ss and -40 °C is 51%.

With the MMD as the load of the feedback buffer, the operating point took three minutes and then failed. At DC the divider rests balanced, so the buffer output sits at mid-supply, and the TSPC cells with a mid-supply clock defeat gmin and source stepping. The block checks load that buffer with 25 fF for the MMD clock pins instead. Decks that join the buffer and the MMD will need initial conditions or a start without an operating point.
