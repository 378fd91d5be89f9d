MMD and divide-by-2/3 cell
==========================

A free-running fourth cell made changes across ratio 16 miscount. Below ratio 16 the fourth cell is not part of the chain, but it kept dividing, so its phase was arbitrary when P returned to 16 or more. A cycle-level model of the cell equations miscounted about one change in three between ratios 9 to 15 and 16 to 31. The fourth cell's clock now passes through a kit clock-gate cell that stops it once it holds out low and modout high, which is the state from which a ratio of 16 or more must start. Keepers in div23 hold that state while the clock is stopped. The model then counted every period right, from any power-up state, after two periods.

Sampling P directly in the cells could not give a latency of one period. The cells use their P bits over eight input periods after out rises, so a P that changes after out rises was read partly old and partly new unless it settled within about one input period. P is now registered inside the MMD on the rising edge of the third cell's modout, three input periods before out rises, which leaves the MASH N - 3 input periods to update P.

The first transistor cut counted ratio 17 as 18 and 31 as 32 at ss and 1.79 GHz. The second cell's modout fell about 490 ps after the input clock edge, too late for the first cell's end-of-cycle flip-flop one input period (559 ps) later, so the first cell swallowed two input periods. The output inverters, the evaluate stacks and the modout inverter of div23 were widened, and ratio 17 then divided right at ss up to 1.95 GHz.

The divider bench first ended its ss record before the last period of the pattern. The MMD took 30 input periods from power-up to its first whole period at ss, against a few at tt. Both records now allow 48 input periods for power-up.
