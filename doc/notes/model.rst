Loop model
==========

The model fits its parameters at each corner from its own decks of the pfd (reset pulse), the loop_filter loaded by the VCO varactors (R1, C1, C2, R3 and C3 by a least-squares fit of the AC response, and the preset voltage), the cp with cp_ref (.noise in each held pump state), and from the pump bench's current sweep and the VCO bench's tuning sweep. The free-running VCO phase noise comes from the VCO noise bench's own estimate (impulse sensitivity and .noise) in the band that holds N at the corner, and is printed as vco_pn_1mhz_dbc. Two inputs are allowances and are printed apart from the fitted values. The dividers, PFD and buffers carry no device noise in the model, so the jitter includes the plan's allowance of 0.3 ps for them. The time from power-up to the first amp_ok is the plan's allowance of 1.5 µs, because the vco_startup bench measures it and benches share no results. A development run with plan values (python3 -m model.bench --plan all) takes the VCO at the specification's limit of -106 dBc/Hz at 1 MHz with a 1/f³ corner assumed at 300 kHz, and prints its figures in a form that no bench reads.

The fractional spur is the largest line in the spectrum of the VCO phase from a run of 32768 reference cycles with the MASH, the fitted offset and mismatch. Each peak is measured as a phase modulation sideband over its window's main lobe. When no discrete line stands out (frac_spur_above_floor_db is then only a few dB), the figure is the level that a line hidden in the noise could have, so it bounds every spur from above.

The fb edge search in the time-domain loop did not converge in long runs. The VCO phase was kept as an absolute count that reached about a million cycles, so double precision could not resolve the 1e-10 cycle tolerance. The phase is now kept relative to the current fb cycle.

The first pump deck gave no noise, because ngspice aborts .noise when the input source has no AC value. The UP control source now carries AC 1. The gain to the output is not used, only the output density.

The exact sampled loop gain differed from the continuous gain with a half-period delay by up to 7° at 5 MHz. Charge delivered as an impulse at the ref edge reaches the integral path of the filter without delay and the proportional path half a period late, so the continuous form is only an approximation. The two agree within about 1° at crossover. Crossover, margin, bandwidth and peaking are now taken from the sampled model, and the test compares the two forms below 2 MHz only.

A full VCO sweep of 8 bands at 6 control voltages would have taken 20 minutes or more at tt, because one point of the VCO tuning deck took 29 s in the first trials. The bench now measures each band at the preset voltage, walking out from band 4 until the bands bracket 3.20 to 3.36 GHz by one count, and then sweeps only the bands that the search can return at 0.30 and 0.85 V. Kvco at a lock point comes from the quadratic through these three points. The fitted tt run measured 13 points, and its block simulations took about 200 s.

With the plan's pump offset of 5% of Icp, the time-domain run showed the phase error wandering from -0.69 to 1.49 ns around a static error of 0.4 ns, so the pump changed sides in many cycles and UP/DN mismatch could fold MASH noise into the band. The pump now carries an offset above 15% of Icp, which places the static error near 1.5 ns at tt.

With the pump as first drawn, its own noise was the largest jitter term: 1.44 ps of 1.67 ps in the tt run of the model bench, whose VCO noise estimate gave -107.6 dBc/Hz at 1 MHz. At ss the pump gave 1.95 ps of 2.30 ps, which misses the specification's 2.0 ps, and the VCO noise estimate gave -102.5 dBc/Hz at 1 MHz and 1.02 ps. The UP and DN sources are each noisier when on than the offset source, and UP is on for the static error plus the reset pulse, about 23% of the cycle. Their flicker noise sets the in-band floor near -93 dBc/Hz at the VCO. This is open.

With the first VCO that covered the range, the fitted tt run gave a largest bandwidth of 1.77 MHz, above the specification's 1.4 MHz, and a phase margin down to 53°. Kvco at the lock points was near 300 MHz/V against the plan's 220 MHz/V, and 444 MHz/V at ss. The VCO was then reworked. With the reworked VCO the bandwidth lies within 1.09 to 1.17 MHz at tt, 1.25 to 1.39 MHz at ss and 1.03 to 1.13 MHz at ff, with Kvco of 206 to 257 MHz/V at the worst lock points at tt and ff and up to 317 MHz/V at ss. The ss maximum is within 1% of the row, so Kvco at ss has almost no margin left.

With the first VCO, band 7 stayed above 3.20 GHz at 0.30 V at ff, so the bench stopped with no figures, as it must when a band that the search can return has no lock point. The reworked VCO covers the range there.

The VCO sweep reruns points at a tighter tolerance at some corners, and the VCO noise estimate takes about 6 minutes, so the bench took 9.7 minutes at tt, 7.7 at ss and 12.5 at ff, which is over its budget of 10 CPU-minutes at ff. The VCO points are already cut to about 13 a corner.

Pump noise in lock
------------------

The model weighted the pump's whole noise density by its on-time. A source switched on for a fraction d of each cycle passes d of its white density, but its flicker hardly moves within a cycle, so it passes d in amplitude and d squared in density. The model now splits each of the UP and DN excess densities at the median of its 1 to 10 MHz band: the part below it is white and weighted by d, the excess above it is flicker and weighted by d squared. With the tuning curve of the short VCO points, the model at ss gave 2.13 ps of jitter with the old weighting (pump 1.85 ps) and 1.86 ps with the split (pump 1.53 ps), against the 2.0 ps of the specification (``signoff sim`` of the ``model`` bench, schematic, estimate from device noise).
