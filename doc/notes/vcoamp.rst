Amplitude detector, comparator and start-up bench
==================================================

The peak detector takes each tank node through a capacitive divider of cmim, about 7 fF in series into 9 fF to vss, which passes 0.38 of the swing to the gate of a 1 µm / 0.5 µm source follower. Both gates are biased at ``vb``, 0.78 of vdd, through 50 kΩ rhigh resistors. The two followers share one rhigh load and a 300 fF hold capacitor on ``vpk``. A replica of two followers with their gates at ``vr`` sets ``vref``, so both sides carry the same current density and ``vpk - vref`` starts at ``vb - vr`` whatever the threshold. ``vr`` sits 0.04 of vdd above ``vb`` on the same rhigh ladder, and that gap sets the threshold at 0.8 V differential peak. The tank sees about 5 fF a side from the detector.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip
     - Input load
     - Power
     - Vgs / Vgd / Vds / Vgb at 1.0 V
     - Vgs / Vgd / Vds / Vgb at 2.7 V
   * - tt
     - 0.81 V
     - 4.8 fF
     - 51 µW
     - 0.53 / 0.46 / 0.63 / 1.13
     - 0.65 / 0.78 / 0.45 / 1.45
   * - ss
     - 0.81 V
     - 5.3 fF
     - 45 µW
     - 0.53 / 0.45 / 0.62 / 1.08
     - 0.68 / 0.77 / 0.45 / 1.41
   * - ff
     - 0.85 V
     - 4.5 fF
     - 60 µW
     - 0.52 / 0.47 / 0.65 / 1.18
     - 0.69 / 0.79 / 0.46 / 1.49
   * - ss_cold
     - 0.61 V
     - 5.2 fF
     - 33 µW
     - 0.57 / 0.45 / 0.64 / 1.08
     - 0.68 / 0.77 / 0.44 / 1.41
   * - ff_hot_low
     - 1.01 V
     - 4.5 fF
     - 67 µW
     - 0.49 / 0.45 / 0.59 / 1.08
     - 0.65 / 0.76 / 0.44 / 1.39
   * - ss_bcs
     - 0.92 V
     - 4.5 fF
     - 50 µW
     - 0.56 / 0.44 / 0.65 / 1.07
     - 0.70 / 0.75 / 0.50 / 1.39
   * - ff_wcs
     - 0.73 V
     - 5.2 fF
     - 56 µW
     - 0.51 / 0.48 / 0.62 / 1.18
     - 0.74 / 0.80 / 0.41 / 1.51

The trip is in volts of differential peak at 3.3 GHz. The voltages are the largest over both followers, with the drain at vdd and the bulk at vss (``benches/checks/run.py``, schematic, corners as in the CML notes).

You can reproduce these figures with ``benches/checks/run.py``, which drives the detector at 3.3 GHz with a sine around vdd, holds each amplitude for 150 ns and reads ``vpk - vref`` over the last 16 ns. The trip is where that difference rises through zero, interpolated between amplitudes 0.1 V apart, and the comparator's decision at each amplitude is checked against the sign of the difference wherever it exceeds 10 mV. Near the trip ``vpk - vref`` grows by only about 0.1 V per volt of amplitude, so the comparator's offset of 4.0 mV rms moves the trip by about 40 mV rms.

The trip moves with temperature more than the first detector's did, because the divided gate swing at the trip (0.16 V a side) is only a few times the followers' thermal voltage, and the rectified level scales with it. The crossings give 0.61 V at ss and -40 °C and 1.01 V at ff, 125 °C and 1.14 V. Both lie below the 1.6 V that the core is expected to hold at its class-C code, but the calibrated code will sit higher at hot, fast parts than the trip at tt suggests.

The first peak detector tripped at 1.1 V differential peak instead of 0.8 V. Only 0.71 of the tank swing reached the follower gates, because the 100 kΩ bias resistors and the gates added about 4 fF to a 10 fF coupling capacitor. The body effect of the followers then halved the gain from swing to ``vpk`` (0.49 V/V). The coupling capacitors were doubled to 20 fF and the bias resistors shortened to 50 kΩ, which passes 0.86 of the swing, and the gate bias divider was retuned to 0.78 of vdd. A sine drive of known amplitude on the schematic now trips it at 0.80 V (tt), 0.78 V (ss) and 0.84 V (ff).

The follower gates of that detector reached 2.08 V to bulk and 1.67 V gate-source at 2.7 V differential peak (scratch deck, tt, first schematic), and the review of the first loop found 2.14 V. The inputs are now divided to 0.38 and the gates biased at 0.78 of vdd, which keeps every terminal pair below 1.55 V at the ff start-up swing.

The first divided version used a single replica follower at ``vr``. With two followers on ``vpk`` and one on ``vref`` the current densities differed by two, and the offset this left depended on the process. The trip came out at 0.65 V at tt, near 0.58 V at ss and 0.75 V at ff (scratch deck, schematic). A second replica follower removed that offset, and the gap between ``vr`` and ``vb`` was cut from 0.069 to 0.043 of vdd, which put the trip at 0.81 V at tt and ss and 0.85 V at ff.

The first comparator drove a NAND set-reset latch straight from the StrongARM outputs and showed ±7 mV of hysteresis on a slow input ramp. The input capacitance of the NAND gates depends on the state the latch holds, so each decision loaded the next one unevenly. Two low-threshold inverters now sit between the StrongARM and a NOR latch, and they are always in the same state when a decision starts. The hysteresis fell below the 0.1 mV resolution of the ramp.

With the cross-coupled latch at 2 µm / 0.26 µm the offset was 5.5 mV rms over 40 mismatch samples (kit models with mismatch at tt), and the latch alone gave 4.9 mV of it. The latch devices were lengthened to 0.5 µm and the input pair widened to 16 µm / 1 µm, which brought the offset to 4.0 mV rms over 20 samples. That meets 10 mV at 2.5 sigma but not at 3 sigma. Lengthening the latch NMOS further to 1 µm raised it to 4.9 mV over the same 20 samples, so that step was undone. The offset is estimated by running 20 or 40 instances with independent kit mismatch, each fed the same slow input ramp, and reading the input at which each output first goes high.

The transistor start-up run is far slower than its budget. The kit's NQS varactor model needs ``reltol=1e-4``, which holds the time step below 1 ps while the tank oscillates, and each step takes several milliseconds. One band at tt with a dwell of 2 reference cycles took 2970 CPU-seconds for 229 ns, about 13 CPU-seconds a nanosecond. With the product dwell of 16 cycles a band needs about 1.5 µs. The dwell can't be shortened from the co-simulation wrapper, because Verilator rejects a ``defparam`` that reaches below the top module. The bench therefore sets ``DWELL_CYCLES`` as a top-level parameter, which ``jiafrac_ctrl`` and ``ctrl_cosim`` must pass down to the sequencer. The run above used a copy of ``jiafrac_ctrl`` in the work folder that passes it.

In that run (band 4, tt, schematic) the VCO started during the supply ramp, ``amp_ok`` rose at 12.5 ns and held while the ladder stepped from code 14 to code 4. The core drew 8.40 mA at the start-up code and 7.95 mA at code 4, a cut of 5.3% against the 35% required, with 2.69 V and 2.60 V of differential peak amplitude. The tail-less core swings until its drains bottom near ground whatever the gate bias, so the ladder moves its current little. This is not fixed here.
