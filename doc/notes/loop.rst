Closed loop, settling run and ten-cycle run
===========================================

The first settling deck started from a DC operating point in which every d_cosim output still read 0, so preset was low and the loop filter came up at 0 V instead of the preset voltage. The deck now sets the filter's three capacitor nodes to the preset voltage with .ic, and the logic raises preset at its first event.

vlnggen took the Verilator options as its own and stopped, and a sized parameter such as 3'd4 broke the shell line that vlnggen builds. The options now follow ``--`` and the -G values are plain integers, with ``--top-module`` so that jiafrac_ctrl is not taken as a second top.

A tran line without a maximum step let ngspice take 20 ps steps throughout, about 16,000 points a microsecond with only the PFD on transistors. The settling run now gives a maximum step of 250 ps. Each edge still costs 15 to 40 short steps because ngspice restarts its step after every breakpoint, and each XSPICE event is one. The ratio word now goes from the co-simulation to the behavioural divider as logic levels, and the fb pulse was shortened so that its falling edge meets the reference's falling edge in lock, to save two of these bursts a cycle.

The first behavioural divider latched the ratio word with the delayed fb edge. A ratio change that lags the phase wrap by a delay d shifts each period by d(1 - P_k/P_k-1), which does not average to zero over a MASH sequence (the mean of P_k/P_k-1 is 1.017 at N = 13.2) and would have moved the locked VCO frequency by about 540 ppm for d = 250 ps. The word is now latched on the undelayed edge, and the divider delay is added after the latch. The latch and its bridge still take the XSPICE minimum of 1 ps each, which leaves about 5 ppm between the behavioural VCO's own frequency and the divider count. settle_ppm is taken from the divider count.

The settling run showed the loop filter pulled down by about 0.26 V right after the loop closed. The sequencer releases preset in ACQUIRE, but the modulator settings reach the fb_clk domain through the word handshake, so the divider stays at the search ratio 8 for about 12 reference cycles. The pump then sees fb at 1.6 times the reference rate and holds DN. The run keeps this behaviour because it is the logic's, and the comparison with the model starts where the modulator takes over.

No MASH 1-1-1 output steps from 15 to 16 or back at N = 13.2, because consecutive outputs do not differ by one at the top of the range. The ten-cycle run therefore takes a 15/16 crossing to mean two consecutive ratios on opposite sides of the boundary between 15 and 16, which is where the MMD switches between the range extension and the fourth cell. Seed 1920 (top bits of the first accumulator) gives 13, 16, 10 and so crosses both ways within the first six ratios.

ngspice lowers trtol from 7 to 1 whenever XSPICE devices are present, and says so in the log. With ``set xtrtol=7`` the settling run took half the time points but more Newton iterations per point, so it ran no faster (about 210 s of CPU per simulated microsecond, 2.5 ms per iteration with about 230 PSP devices), and it stopped twice on a time step of 3e-22 s, once at 149 ns and once at 4.2 µs. The settling run keeps trtol at 1. The ten-cycle run stopped within the first nanosecond at trtol 5 and 7 and uses 3.

The whole transistor loop has no DC operating point that ngspice finds, with or without the tank kick (gmin and source stepping both fail after about 7 minutes). The ten-cycle run therefore starts with uic from set values of the tank, the gate bias, vtune and the filter nodes, and the logic nodes settle within the first nanosecond. It takes about 600 time points and 20 s of CPU per simulated nanosecond, set by the tank's slew (the differential swing reaches about 5.6 V peak to peak at ladder code 4) rather than by the 6 ps maximum step.

The reference of the ten-cycle run must meet the divider's edges from the start, or the tri-state PFD holds DN from the first fb edge and the pump pulls vctrl down by Icp R1 (about 0.5 V). A first pass runs the first 17 ns with the reference taken from fb_clk through a kit buffer. The second pass replays those reference edges from a 50 ohm source and then continues at 125 MHz with its phase set 1 ns later than the lock point, which is the phase step.

The first settling run at tt lasted 3.5 µs and held +108 ppm over its last microsecond, above the 50 ppm limit. The loop had pulled in within about 1.2 µs, but the filter's R1 C1 zero (1.6 µs) leaves a slow tail, and the search-ratio episode after the loop closes made the start about 1.8% slow instead of the 0.23% of the preset alone. The 6 µs run that followed stopped at 4.2 µs (see the trtol note above), and its last microsecond before the stop held +32 ppm. The run now lasts 4.5 µs at trtol 1 and judges the last microsecond in two halves. At tt it then held +35 ppm, the logic reached LOCKED, and the run took 849 s of ngspice.

With the zero-volt probe between pump and filter taken out of the settling deck, the same run stopped at 149 ns. The probe is back.

The first ten-cycle run at tt did not reach its judged cycles. Its first pass stopped at 9.2 ns when ngspice aborted the transient, and fb_clk had not risen once after the start. A 6 ns probe run of the same deck showed why fb_clk was late. The bias cell starts from uic in its zero-current state, with pb at 1.15 V, so the divide-by-2 has no tail current, its outputs rest near vdd and the MMD clock stays high. The bias current comes up through the start-up leg only after about 5.5 ns, and the MMD clock toggles from then on. The first pass now runs to 17 ns and judges from the first fb edge after 8 ns, which has not been run. The abort at 9.2 ns is not explained. An initial condition on the bias cell's pb node, and on the internal nodes of the decoupling capacitors, should shorten the start and may avoid it.
