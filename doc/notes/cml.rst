CML divider, buffers and bias
=============================

The divide-by-2 takes the tank through a capacitive divider, so its thin-oxide clock pair never sees the tank's DC level. Each tank node drives a 5.3 µm cmim (about 43 fF) into the gates of one clock device in each latch, and those gates form the lower leg, which passes 0.55 to 0.58 of the tank swing. The gates are biased at ``clk_cm``, 0.65 of vdd, from an rhigh divider through 120 kΩ rhigh resistors, which puts the high-pass corner near 16 MHz. The clock devices are 12 µm wide so that their gate-source voltage stays low and the tails stay in saturation with the gates at ``clk_cm``. Each tail mirrors 15 times the ``ib_div2`` current into 825 Ω rppd loads.

The tank sees at most 22.6 to 24.7 fF a side at 2.8 to 3.8 GHz, depending on the corner, against 22 to 24 fF for the first divider at tt, so you can keep sizing the tank with 25 fF a side. The load is almost purely capacitive (more than 60 kΩ in parallel).

Running the checks
------------------

The block checks run outside CI, on the schematic netlists in ``build/spice``. Run ``make netlist`` first, then, for example::

    python3 benches/checks/run.py tt ss ff ss_cold ff_hot_low ss_bcs ff_wcs --out build/work/cml/checks

Each corner takes about five CPU-minutes, and ``--quick`` skips the range sweep. The decks drive the divider with a differential sine around vdd from a voltage source through 100 Ω a side. The 100 Ω only senses the input current. A tank holds its amplitude with the divider as part of its capacitance, so the amplitude is set at the source and quoted as differential peak: 1.0 V for the smallest class-C swing and 2.7 V for the ff start-up swing. The sine and the comparator clock are ideal sources, used only as stimulus. The checks print the largest voltage between each pair of terminals of the four clock devices and of the detector's followers, with the bulk at vss, and fail on any pair above 1.65 V.

Results
-------

Every corner and crossing below divides 2.8, 3.2, 3.58 and 3.8 GHz at 1.0 and 2.7 V, and both buffers pass their duty and power checks (``benches/checks/run.py``, schematic, bias from the ``bias`` cell with a 25 fF load on ``ib_gate``). The voltages are the largest magnitudes over the four clock devices and the four frequencies, in volts, with the bulk at vss. The range is the contiguous span that divides at 1.0 V, from the frequencies 0.5, 1.0, 1.5, 2.0, 2.4, 4.4, 5.0, 6.0, 7.0, 8.5 and 10 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_div2
     - div2 power
     - Input load
     - clk_out duty
     - Vgs / Vgd / Vds / Vgb at 1.0 V
     - Vgs / Vgd / Vds / Vgb at 2.7 V
     - Range at 1.0 V
   * - tt
     - 49 µA
     - 1.58 mW
     - 23.6 fF
     - 49.5%
     - 0.82 / 0.69 / 0.48 / 1.06
     - 1.18 / 1.14 / 0.54 / 1.51
     - 0.5 to 7 GHz
   * - ss
     - 56 µA
     - 1.57 mW
     - 24.2 fF
     - 49.9%
     - 0.86 / 0.74 / 0.45 / 1.02
     - 1.27 / 1.22 / 0.52 / 1.50
     - 0.5 to 7 GHz
   * - ff
     - 47 µA
     - 1.70 mW
     - 23.0 fF
     - 49.4%
     - 0.78 / 0.63 / 0.50 / 1.08
     - 1.10 / 1.05 / 0.56 / 1.50
     - 0.5 to 8.5 GHz
   * - ss_cold
     - 31 µA
     - 0.89 mW
     - 23.7 fF
     - 50.5 to 52.4%
     - 0.82 / 0.73 / 0.46 / 1.04
     - 1.20 / 1.18 / 0.48 / 1.51
     - 0.5 to 6 GHz
   * - ff_hot_low
     - 78 µA
     - 2.23 mW
     - 23.4 fF
     - 49.7 to 49.8%
     - 0.81 / 0.67 / 0.45 / 0.99
     - 1.19 / 1.12 / 0.57 / 1.40
     - 0.5 to 8.5 GHz
   * - ss_bcs
     - 73 µA
     - 1.88 mW
     - 22.6 fF
     - 49.9 to 50.0%
     - 0.86 / 0.71 / 0.47 / 0.99
     - 1.23 / 1.17 / 0.55 / 1.42
     - 0.5 to 8.5 GHz
   * - ff_wcs
     - 36 µA
     - 1.37 mW
     - 24.7 fF
     - 49.3 to 49.4%
     - 0.77 / 0.65 / 0.49 / 1.11
     - 1.14 / 1.10 / 0.54 / 1.57
     - 0.5 to 7 GHz

The corners are tt (1.20 V, 27 °C), ss (1.14 V, 125 °C, passives wcs), ff (1.26 V, -40 °C, passives bcs), ss_cold (ss at -40 °C), ff_hot_low (ff at 1.14 V and 125 °C), and the passive crossings ss_bcs and ff_wcs. The input load is the largest at any frequency or amplitude. The gate-bulk voltage is the largest pair everywhere, and its worst case is 1.57 V at ff_wcs, where the cmim is 10% larger and passes more of the swing.

First divider
-------------

The paragraphs below describe the first divider, before its inputs were AC-coupled.

The first divide-by-2 did not toggle with the tank drive. Its clock pair takes the tank at its DC level, so the low side of the clock still sat at vdd - 0.65 V while the tail node rested near 0.18 V, and the clock device that should have been off kept conducting. The latch never held. Wider data pairs lifted the tail node and the divider then worked at tt, but at ss the tail node fell to 0.15 V, the tail device entered triode and the outputs collapsed to a 0.15 V swing even from a forced start. The data and hold pairs are now 12 and 16 µm, the clock pair 6 µm to cut its drop, and the bias diode and tails are twice as wide to lower the tail saturation voltage.

With 1.3 mA in each latch at ff, 125 °C and 1.14 V, the divider ran free near 2.7 GHz instead of dividing 2.8 and 3.2 GHz driven with 0.3 V a side. The tails now mirror 12 times the bias current (0.6 mA at tt) into 825 Ω loads, which keeps the swing and lowers the free-running frequency. It now divides from 0.5 GHz (the lowest input tried) to 7 GHz at tt, and from 2.8 to 3.8 GHz at 0.3 V a side at every corner and crossing that was run.

A perfectly balanced divider netlist rests at the latches' metastable point in simulation, because ngspice has no noise to tip it. It held there for the whole run with equal loads. One slave load resistor is now 4% longer than its partner, so the divider starts within 1 ns with no initial condition, at the cost of 2 to 3 ps of offset in the slave output crossing.

Failures of the coupled input
-----------------------------

The first divider took the tank at its DC level on its clock pair. Driven at 2.7 V differential peak at tt (scratch deck, first schematic), its clock gates reached 2.54 V to bulk and 2.15 V gate-source. The inputs are now AC-coupled as above.

The first coupled version kept the 6 µm clock devices, added an 18 fF cmim from each gate to vss and set ``clk_cm`` at 0.62 of vdd. It divided at every corner, but at ss and -40 °C the tails fell to 0.06 V and left saturation, the latch current dropped by about a quarter, and the differential output shrank to 0.20 V peak. The ``clk_out`` buffer then ran at 57.5% duty at 3.58 GHz and lost edges at 3.8 GHz with 1.0 V of drive. Wider clock devices (12 µm, which replace the cmim legs), ``clk_cm`` at 0.65 of vdd and a tail ratio of 15 instead of 12 brought the output back to 0.31 V peak and the duty to 52.4% (scratch deck, ss_cold, 3.58 GHz, 1.0 V).

A replica bias for ``clk_cm`` (a diode-connected NMOS over an rhigh resistor) was tried to raise the clock level only where the threshold is high. It gave 0.88 V at ss and -40 °C and 0.90 V at ff, because both corners are cold, so it raised the gate-bulk voltage at ff to 1.60 V and was not kept.

The range sweep of the check stopped a whole corner at the first frequency where the divider did not toggle at all, because the division measure raised an error instead of recording a failure to divide. It now records the failure and goes on.

The bias power-up check saw the ``ib_out`` and ``ib_fb`` currents move by ±2% late in the run and reported them as unsettled. With the clock inputs AC-coupled, the divider free-runs in that deck and its outputs toggled the buffers. The buffers now get static inputs there.

Buffers and bias
----------------

The bias cell first gave 65 µA per output at tt. Its core runs near weak inversion, so the current rises about in proportion to absolute temperature (31 µA at ss and -40 °C, 78 µA at ff and 125 °C). The resistor was lengthened to 14.5 kΩ for 49 µA at tt, and the core branches carry one eighth of an output, so the cell stays under 0.3 mW at ff, 125 °C and 1.14 V.

The first CML-to-CMOS buffer missed its duty cycle at ss and -40 °C (80% at 1.9 GHz) because the bias there is only 31 µA. A larger input stage (ten times the bias into 1.2 kΩ) and P/N 3 inverters brought it to 56% at 1.79 GHz. The remaining error came from the second inverter, which did not swing rail to rail and whose mean sat 50 mV above the next trip point. A second coupling capacitor and feedback resistor now center the third inverter on its own trip point, and the duty at ss and -40 °C is 51%.

With the MMD as the load of the feedback buffer, the operating point took three minutes and then failed. At DC the divider rests balanced, so the buffer output sits at mid-supply, and the TSPC cells with a mid-supply clock defeat gmin and source stepping. The block checks load that buffer with 25 fF for the MMD clock pins instead. Decks that join the buffer and the MMD will need initial conditions or a start without an operating point.
