Amplitude detector, comparator and start-up bench
==================================================

The first peak detector tripped at 1.1 V differential peak instead of 0.8 V. Only 0.71 of the tank swing reached the follower gates, because the 100 kΩ bias resistors and the gates added about 4 fF to a 10 fF coupling capacitor. The body effect of the followers then halved the gain from swing to ``vpk`` (0.49 V/V). The coupling capacitors were doubled to 20 fF and the bias resistors shortened to 50 kΩ, which passes 0.86 of the swing, and the gate bias divider was retuned to 0.78 of vdd. A sine drive of known amplitude on the schematic now trips it at 0.80 V (tt), 0.78 V (ss) and 0.84 V (ff).

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs and showed ±7 mV of hysteresis on a slow input ramp. The input capacitance of the NAND gates depends on the state the latch holds, so each decision loaded the next one unevenly. Two low-threshold inverters now sit between the StrongARM and a NOR latch, and they are always in the same state when a decision starts. The hysteresis fell below the 0.1 mV resolution of the ramp.

With the cross-coupled latch at 2 µm / 0.26 µm the offset was 5.5 mV rms over 40 mismatch samples (kit models with mismatch at tt), and the latch alone gave 4.9 mV of it. The latch devices were lengthened to 0.5 µm and the input pair widened to 16 µm / 1 µm, which brought the offset to 4.0 mV rms over 20 samples. That meets 10 mV at 2.5 sigma but not at 3 sigma. Lengthening the latch NMOS further to 1 µm raised it to 4.9 mV over the same 20 samples, so that step was undone. The offset is estimated by running 20 or 40 instances with independent kit mismatch, each fed the same slow input ramp, and reading the input at which each output first goes high.

The transistor start-up run is far slower than its budget. The kit's NQS varactor model needs ``reltol=1e-4``, which holds the time step below 1 ps while the tank oscillates, and each step takes several milliseconds. One band at tt with a dwell of 2 reference cycles took 2970 CPU-seconds for 229 ns, about 13 CPU-seconds a nanosecond. With the product dwell of 16 cycles a band needs about 1.5 µs. The dwell can't be shortened from the co-simulation wrapper, because Verilator rejects a ``defparam`` that reaches below the top module. The bench therefore sets ``DWELL_CYCLES`` as a top-level parameter, which ``jiafrac_ctrl`` and ``ctrl_cosim`` must pass down to the sequencer. The run above used a copy of ``jiafrac_ctrl`` in the work folder that passes it.

In that run (band 4, tt, schematic) the VCO started during the supply ramp, ``amp_ok`` rose at 12.5 ns and held while the ladder stepped from code 14 to code 4. The core drew 8.40 mA at the start-up code and 7.95 mA at code 4, a cut of 5.3% against the 35% required, with 2.69 V and 2.60 V of differential peak amplitude. The tail-less core swings until its drains bottom near ground whatever the gate bias, so the ladder moves its current little. This is not fixed here.
