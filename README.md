# jiafrac

jiafrac is a fractional-N clock synthesizer IP on IHP SG13G2 (1.2 V ±5%, -40 to 125 °C) that clocks the PHY of a wide memory interface. A class-C, tail-less, cross-coupled NMOS LC VCO runs at 3.20 to 3.36 GHz, a CML divide-by-2 gives the 1.60 to 1.68 GHz output, and a TSPC multi-modulus divider driven by a MASH 1-1-1 locks the VCO to a 125 MHz reference. The control logic starts the VCO with its gate bias above threshold, steps the bias down to class C, searches the eight capacitor bands, detects lock and holds the registers.

```
 ref_clk ─► PFD ─up/dn─► CP ─► loop filter ─vtune─► vco_core ◄─► coil (pi model, Q 11)
 125 MHz     ▲  └► lock_sampler  ▲ iref     ▲ preset  ▲ band[2:0] ▲ vgate ◄─ gate_bias ◄─ ladder[3:0]
             │ fb               cp_ref                │ 3.20 to 3.36 GHz      ▲ vboost
             │                                        │             gate_boost ◄─ ref_clk, boost_en
             │                                        ▼
            MMD ◄─ cml2cmos ◄─ div2 ─► cml2cmos ─► clk_out 1.60 to 1.68 GHz
      (4 × div23, extension)   peak_det ─► comparator ─► amp_ok
             ▲ P[4:0]
            jiafrac_ctrl on ref_clk and fb_clk: sequencer, band search, lock, registers, MASH
```

## Results

This part adds the pumped start level (`gate_boost` and code 15 of `gate_bias`), a temperature offset on every ladder tap behind a unity-gain buffer, the walk on band 7 with a margin of 4, a vgate filter with its corner near 1.5 kHz, stress rows at the kit models' 1.6 V and 3.0 V, and a lower varactor section and bank bias in the core, with small cmims on the bank nodes, so that no thin-oxide pair passes 1.6 V at the ff start-up swing. Each class-C VCO point is now 42 ns long: settle aids bring the pair's gates and the varactor bias string to their final levels in 20 ns, and the point runs the output stage of `gate_bias` without the start-path devices that keep still at a class-C code (design notes, VCO tuning bench, sections Ladder equivalent and Settle aids). The figures below come from `.ci/run` on 8ddc352 in a fresh clone with an empty HOME on this machine (8 cores), on the schematic cells (no layout is drawn yet). Phase noise and jitter are estimates from simulated sensitivities and device noise. Open rows are in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO range low, GHz | ≤ 3.20 | 3.037 | 2.978 | 3.114 | `vco` |
| VCO range high, GHz | ≥ 3.36 | 3.425 | 3.392 | 3.475 | `vco` |
| Band overlap, % | ≥ 30 | 67.3 | 65.2 | 68.6 | `vco` |
| Thin-oxide stress, V (own row) | ≤ 1.6 | 1.530 | 1.458 | 1.578 | `vco` |
| Thick-oxide stress, V (own row) | ≤ 3.0 | 2.481 | 2.294 | 2.835 | `vco` |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -111.9 | -111.3 | -112.8 | `vco_noise` |
| VCO core power at the class-C code, mW | ≤ 3 | 3.13 | 2.74 | 3.32 | `vco_noise` |
| Class-C current cut, % | ≥ 35 | 39.5 | 35.2 | 44.6 | `vco_startup` |
| Class-C amplitude, V diff peak | ≥ 0.6 | 2.06 | 1.77 | 2.25 | `vco_startup` |
| Start-up failures from a 30 fC kick (own row) | 0 | 0 | 0 | 0 | `vco_startup` |
| Failing code of band 7 and class-C code (own row classc_code, error 0) | | 7, 11 | 9, 13 | 4, 8 | `vco_startup` |
| Bands that lose the class-C code (own row) | 0 | 0 | 0 | 0 | `vco_startup` |
| Drift: lowest lock vtune, V (own row) | ≥ 0.30 | 0.432 | 0.443 | 0.429 | `vco_drift` |
| Drift: highest lock vtune, V (own row) | ≤ 0.85 | 0.652 | 0.780 | 0.590 | `vco_drift` |
| Drift: cases with amp_ok lost (own row) | 0 | 0 | 0 | 0 | `vco_drift` |
| MMD ratio errors | 0 | 0 | 0 | 0 | `divider` |
| Reference spur, dBc | ≤ -42 | -59.6 | -63.1 | -56.9 | `pfd_cp` |
| Reference spur, 6 mismatch samples at tt, dBc | ≤ -42 | -59.9 to -59.6 | | | `pfd_cp` |
| Integrated jitter, ps (model, estimate, with a 0.3 ps allowance for the dividers, PFD and buffers, not simulated) | ≤ 2.0 | 1.47 | 1.76 | 1.24 | `model` |
| Cold-start lock time, µs (model) | ≤ 20 | 18.4 | 19.7 | 17.6 | `model` |
| Loop bandwidth, lowest and highest, MHz (model) | 0.7 to 1.4 | 1.02, 1.19 | 1.03, 1.25 | 0.99, 1.11 | `model` |
| Peaking, dB (model) | ≤ 2 | 1.08 | 0.94 | 1.27 | `model` |
| Fractional spur, dBc (model, stretch) | ≤ -40 | -66.8 | -66.8 | -66.2 | `model` |
| Settling, ppm | ≤ 50 | 6.9 | 6.4 | 6.4 | `loop` |
| Ten-cycle count errors, wrong-sign cycles | 0 | 0, 0 | 0, 0 | 0, 0 | `loop` |
| Model against ten-cycle run, % | ≤ 20 | 35.8 | 28.9 | 33.9 | `loop` |
| Model against settling run, % | ≤ 20 | 11.7 | 14.0 | 10.2 | `loop` |
| Total power in lock, mW | ≤ 50 | 7.64 | 6.97 | 8.35 | `loop` |
| clk_out duty cycle, % | 45 to 55 | 49.5 | 49.9 | 49.5 | `loop` |

The settling run lasts 8 µs: at 6 µs it held 65.6 ppm at ss in the CI run on ba0a935, where the preset lay 6514 ppm from the lock point. The offset buffer, the larger PTAT cell and the longer vgate filter resistor answer the CI run on ba0a935, where a mismatch sample of `pfd_cp` gave no value and the jitter read 2.08 to 2.97 ps (design notes). With them the drift bench needs a margin of 3 at tt and 2 at ss and ff. The section and bank bias answer the CI run on 2d71896, where a varactor's gate-bulk reached 1.655 V at ff (design notes; VCO notes, section Section bias at the start-up swing). The `gate_bias` check outside CI (`benches/checks/ladder.py`) reads 10.45 µA at ff, 125 °C, 1.14 V against the plan's 10 µA, which `signoff/pending` lists.

That `.ci/run` ended with SIGNOFF OPEN and exit 0 after 3609 s. 40 of the 42 specification items passed; core_power and agreement_step, which `signoff/pending` lists, missed, and the logic fault was caught. Its signoff run took 59.7 minutes and its 30 timed bench runs 433.2 CPU-minutes, within the 440 CPU-minutes that this part aimed at and above the plan's 180. A second `.ci/run`, on 47f1f1a in a fresh clone on the same machine, ran the same benches (it changed only how the loop bench parses an operating-point listing, and the docs), gave the same figures to the last digit, and took 3725 s and 453.8 CPU-minutes, so the 440 is not met with any margin and the figure moves by about 5% from run to run. On a machine of 2 cores either would take about 220 minutes of wall time (an estimate from the CPU-minutes, not a run), beyond CI's 120 minutes. A corner took: `vco` 17.2 to 18.8, `vco_noise` 5.1 to 5.3, `vco_startup` 11.4 to 12.2, `vco_drift` 31.7 to 37.2, `divider` 8.9 to 10.2, `pfd_cp` 2.6 to 3.0 (1.5 to 1.6 a mismatch sample), `model` 13.6 to 17.6 and `loop` 42.4 to 43.6 CPU-minutes. The longest single runs were the three `loop` runs, 42.4 to 44.1 minutes of wall time. The logic and the flow printed no time. Nothing else ran on the machine. The .ci/run on 1253154, before the VCO points were cut, took 5723 s and 726.8 CPU-minutes (design notes, section Sign-off cost before cutting). The 402-CPU-minute run of the third version is in the table below.

The table below is of the third version (CI run on e744af6) and is kept for comparison.

The VCO has its second core (thick-oxide pair, 8.0 nH coil) with a gate-bias ladder whose every tap is referred to a thick-oxide replica, and each corner's class-C code is the code that the sequencer ends at. The figures below come from the `signoff run` of `.ci/run` on commit e744af6 in a fresh clone with an empty HOME, on the schematic cells (no layout is drawn yet). It ended after 3247 s with SIGNOFF OPEN and exit 0 (36 of 41 specification items passed, every failing item listed in `signoff/pending`). The CI run on 9c5a105 gave the same figures in 3142 s. The two CI runs on 8d2f564 on a slower machine gave the same figures where their benches finished, and ended with SIGNOFF FAIL because bench runs passed their time-outs (see the design notes). Every VCO point is a short transient from its own operating point with the static ladder as its Thevenin equivalent, which the `vco` bench checks against the whole cell at every corner. Model figures come from the z-domain loop model fitted to the transistor cells at the same corner in the same run. Phase noise and jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. Rows that are not met are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO range low, GHz | ≤ 3.20 | 3.054 | 2.983 | 3.125 | `vco` |
| VCO range high, GHz | ≥ 3.36 | 3.466 | 3.424 | 3.503 | `vco` |
| Band overlap, % | ≥ 30 | 68.3 | 67.1 | 69.5 | `vco` |
| Thin-oxide stress, V (own row) | ≤ 1.65 | 1.379 | 1.175 | 1.600 | `vco` |
| Thick-oxide stress, V (own row) | ≤ 3.3 | 2.437 | 2.093 | 2.825 | `vco` |
| Ladder equivalent against the whole cell, ppm | within 100 | -33 | -11 | -18 | `vco` |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -111.6 | -110.6 | -112.6 | `vco_noise` |
| VCO core power at the class-C code, mW | ≤ 3 | 2.79 | 2.50 | 3.04 | `vco_noise` |
| Class-C current cut, % | ≥ 35 | 41.6 | 23.2 | 51.6 | `vco_startup` |
| Class-C amplitude, V diff peak | ≥ 0.6 | 1.97 | 1.69 | 2.16 | `vco_startup` |
| Start-up failures from a 30 fC kick (own row) | 0 | 0 | 0 | 0 | `vco_startup` |
| Class-C code against the sequencer's (own row) | 0 | 0 (code 9) | 0 (code 13) | 0 (code 5) | `vco_startup` |
| Drift: lowest lock vtune, V (own row) | ≥ 0.30 | 0.532 | 0.510 | 0.428 | `vco_drift` |
| Drift: highest lock vtune, V (own row) | ≤ 0.85 | 1.077 | 1.086 | 1.029 | `vco_drift` |
| Drift: cases with amp_ok lost (own row) | 0 | 2 | 2 | 2 | `vco_drift` |
| MMD ratio errors | 0 | 0 | 0 | 0 | `divider` |
| Reference spur, dBc | ≤ -42 | -59.4 | -61.5 | -58.2 | `pfd_cp` |
| Integrated jitter, ps (model, estimate, with a 0.3 ps allowance for the dividers, PFD and buffers, not simulated) | ≤ 2.0 | 1.54 | 1.90 | 1.33 | `model` |
| Cold-start lock time, µs (model, with a 1.5 µs allowance for the VCO's start from noise, not simulated) | ≤ 20 | 17.6 | 18.5 | 16.9 | `model` |
| Loop bandwidth, lowest, MHz (model) | ≥ 0.7 | 1.12 | 1.17 | 1.00 | `model` |
| Loop bandwidth, highest, MHz (model) | ≤ 1.4 | 1.27 | 1.34 | 1.19 | `model` |
| Peaking, dB (model) | ≤ 2 | 1.03 | 0.92 | 1.26 | `model` |
| Fractional spur, dBc (model, stretch) | ≤ -40 | -66.6 | -66.6 | -65.3 | `model` |
| Settling, ppm | ≤ 50 | 12.7 | 23.6 | 21.6 | `loop` |
| Ten-cycle count errors | 0 | 0 | 0 | 0 | `loop` |
| Ten-cycle wrong-sign cycles | 0 | 0 | 0 | 0 | `loop` |
| Model against ten-cycle run, % | ≤ 20 | 29.6 | 17.3 | 25.7 | `loop` |
| Model against settling run, % | ≤ 20 | 11.5 | 11.1 | 13.5 | `loop` |
| Total power in lock, mW | ≤ 50 | 7.31 | 6.73 | 8.07 | `loop` |
| clk_out duty cycle, % | 45 to 55 | 49.5 | 49.9 | 49.4 | `loop` |
| Lock window margin, ns (own row) | ≥ 0.2 | 0.600 | 0.452 | 0.548 | `pfd_cp` |
| Cycles for 1000 ppm to leave the window (own row) | ≤ 500 | 231 | 238 | 250 | `pfd_cp` |
| Smallest pump offset, % (own row) | ≥ 15 | 20.30 | 20.01 | 20.22 | `pfd_cp` |
| vtune offset from the preset in the band search, mV (own row) | ≤ 10 | 0.000 | 0.003 | 0.000 | `pfd_cp` |
| Reference spur, 6 mismatch samples at tt, dBc | ≤ -42 | -59.4 to -59.2 | | | `pfd_cp` |

In the same run the logic bench passed all its cases with no unknown output after reset (failures 0, unknown outputs 0), and the planted logic fault was caught; the OpenROAD flow routed the logic with no violation, with 0.710 ns of setup slack and 0.096 ns of hold slack over the slow and fast corners with the derate. The stretch row on jitter (at most 1.5 ps) is missed at tt with 1.54 ps and at ss with 1.90 ps. The start-up kick reached amp_ok within 4.4 to 12.8 ns at every corner. The drift bench needs a margin of 8 codes at tt and ss and 9 at ff for a part calibrated cold to hold hot, while the sequencer's margin is 3 (see `signoff/pending`).

The whole `.ci/run` took 3247 s (54 minutes) on 8 cores in that run, within the 60 minutes that the corners work sets but above the 30 minutes that the specification aims at. The signoff run took 53.7 minutes, and the 30 bench runs that printed a time took 402.4 CPU-minutes. Per corner the benches took: `vco` 16.5 to 18.8, `vco_noise` 3.5, `vco_startup` 6.2 to 7.5, `vco_drift` 23.8 to 26.0, `divider` 9.2 to 10.3, `pfd_cp` 3.9 to 4.1 (2.9 to 3.2 a mismatch sample), `model` 17.4 to 23.5 CPU-minutes, and `loop` 37.4 to 43.9 CPU-minutes and 37.9 to 46.7 minutes of wall time. The flow, which now routes on four threads, started about 34 minutes into the signoff run and took 14.5 minutes, 9 of them in detailed routing; in the CI run on 9c5a105, on one thread, it took 22 minutes and ended last. The `vco_drift` and `model` benches, which start last, ended the run. The same benches took 746.6 CPU-minutes in the CI run on 8d2f564 on a machine that ran one VCO point (tt, code 9, band 0, 0.85 V) in about twice the CPU-seconds. The CI time is listed in `signoff/pending`, with the `divider` and `model` benches, which are over their budgets.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and its flow scripts in `$FLOW_HOME`) and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do the rest, each installing the Python packages of `requirements.txt` first:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the main job: netlists the schematics, builds the co-simulation libraries and runs the `loop` bench at one corner |
| `make test` | builds the same and runs the project's tests with pytest |

Other targets are `make model N=13.2` (the loop model at one corner), `make logic` (the logic bench), `make flow` (the OpenROAD flow on the logic), `make bench-NAME CORNER=tt` (any bench of `signoff/jiafrac.toml`), `make sweeps CORNER=tt` (the full class-C walk on transistors with the logic co-simulated, about 15 CPU-hours a band, which writes its result under `doc/sweeps/`), `make sweeps-drift CORNER=tt` (the drift bench's full scan in three quasi-static steps, also written under `doc/sweeps/`) and `make signoff` (the whole sign-off).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (read `signoff help`). It runs every bench of `signoff/jiafrac.toml` at the typical, slow and fast corners and holds each figure to the limits of the specification in `signoff/jiafrac.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) installs the packages, builds everything from source, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. After each `signoff run` the CI log prints one line for every bench run with its CPU and wall time, taken from the line that the bench prints at its end, and the total. Each bench starts at most four ngspice processes, and the plan's fourth version gives it a CPU budget a corner (vco 6, vco_noise 3, vco_startup 5, vco_drift 8, divider 2, pfd_cp 2, model 4 and loop 22 CPU-minutes, 1 a mismatch sample), 180 CPU-minutes for the whole sign-off.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics, netlisted into `build/spice/` |
| `spice/` | hand-written SPICE: the MMD, the coil model, the top level and the behavioural blocks of the settling run |
| `rtl/` | control logic in SystemVerilog, and its d_cosim wrappers in `rtl/cosim/` |
| `benches/` | the benches that `signoff` runs, and the block checks |
| `model/` | the sampled z-domain loop model |
| `flow/` | the OpenROAD flow script for the logic |
| `tests/` | pytest tests of every measurement the project writes, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design notes and the design review |
