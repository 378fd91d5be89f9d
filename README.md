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

This part makes the tank hold the band search's changes of band at its class-C code. With the first bank, a bank that turned off left its inner nodes about 0.45 V below vss, and at ff the search's first change, band 7 to band 3 at code 7, stopped the tank. Each bank's off nodes now take their bias from `vbank` through an NMOS driven by the inverted band bit, bank 2's feeds are 20 kΩ and `vbank` has 2 pF (VCO notes, section Band changes under a running tank). The `vco_startup` bench now also runs the walk as the logic steps it, under a running tank with the whole `gate_bias`, and the search's first two changes at that walk's class-C code (own row band_change). The stepped walk marks the same failing codes as the hold points, so the class-C codes that the chip reaches are 10, 12 and 7 at tt, ss and ff, no search or recheck raises them, and the core power and cold-start lock time below are those of these codes.

The figures below come from `.ci/run` on 47901ac in a fresh clone with an empty HOME on this machine (8 cores, nothing else running), on the schematic cells (no layout is drawn yet). Phase noise, jitter and the start from noise are estimates from simulated sensitivities and device noise. Open rows are in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO range low, GHz | ≤ 3.20 | 3.056 | 2.993 | 3.135 | `vco` |
| VCO range high, GHz | ≥ 3.36 | 3.452 | 3.414 | 3.505 | `vco` |
| Band overlap, % | ≥ 30 | 66.5 | 64.5 | 68.3 | `vco` |
| Thin-oxide stress, V (own row) | ≤ 1.6 | 1.529 | 1.457 | 1.577 | `vco` |
| Thick-oxide stress, V (own row) | ≤ 3.0 | 2.477 | 2.291 | 2.827 | `vco` |
| Narrowest band step, MHz, and band 7's span, MHz | | 35.45, 105.5 | 38.0, 106.4 | 32.5, 103.9 | `vco` |
| Room left to the search's half step and acceptance, sixteenths (own rows) | ≥ 0 | 3, 1 | 5, 2 | 0, 0 | `vco` |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -111.7 | -111.1 | -112.4 | `vco_noise` |
| VCO core power at the class-C code, mW | ≤ 3 | 2.94 | 2.58 | 3.10 | `vco_noise` |
| Class-C current cut, % | ≥ 35 | 43.3 | 39.2 | 48.3 | `vco_startup` |
| Class-C amplitude, V diff peak | ≥ 0.6 | 2.01 | 1.70 | 2.17 | `vco_startup` |
| Start-up failures from a 30 fC kick (own row) | 0 | 0 | 0 | 0 | `vco_startup` |
| Failing code of band 7 and class-C code, hold points and stepped walk (own row classc_code, error 0) | | 7, 10 | 9, 12 | 4, 7 | `vco_startup` |
| Bands that lose the class-C code (own row) | 0 | 0 | 0 | 0 | `vco_startup` |
| Band changes 7 to 3 and 3 to 5 that stop the tank (own row band_change) | 0 | 0 | 0 | 0 | `vco_startup` |
| Amplitude 150 to 160 ns after 7 to 3 and after 3 to 5, V diff peak | | 2.03, 2.01 | 1.71, 1.68 | 2.22, 2.20 | `vco_startup` |
| Growth after the kick at the start-up code, e-folds a ns | | 1.045 | 0.714 | 1.252 | `vco_startup` |
| Drift: lowest lock vtune, V (own row) | ≥ 0.30 | 0.507 | 0.510 | 0.448 | `vco_drift` |
| Drift: highest lock vtune, V (own row) | ≤ 0.85 | 0.742 | 0.782 | 0.726 | `vco_drift` |
| Drift: cases with amp_ok lost, floor case included (own row) | 0 | 0 | 0 | 0 | `vco_drift` |
| Drift: margin needed, codes | ≤ 3 | 3 | 2 | 3 | `vco_drift` |
| MMD ratio errors | 0 | 0 | 0 | 0 | `divider` |
| Reference spur, dBc | ≤ -42 | -59.6 | -61.8 | -56.9 | `pfd_cp` |
| Reference spur, 6 mismatch samples at tt, dBc | ≤ -42 | -60.0 to -59.5 | | | `pfd_cp` |
| Lock window margin, ns (own row) | ≥ 0.2 | 0.600 | 0.472 | 0.554 | `pfd_cp` |
| Cycles for 1000 ppm to leave the window (own row) | ≤ 500 | 231 | 235 | 249 | `pfd_cp` |
| Smallest pump offset, % (own row) | ≥ 15 | 20.30 | 20.01 | 20.22 | `pfd_cp` |
| vtune offset from the preset in the band search, mV (own row) | ≤ 10 | 0.000 | 0.003 | 0.000 | `pfd_cp` |
| Integrated jitter, ps (model, estimate, with a 0.3 ps allowance for the dividers, PFD and buffers, not simulated) | ≤ 2.0 | 1.45 | 1.73 | 1.26 | `model` |
| Cold-start lock time, µs (model, from the RTL's cycles, with the start from noise an estimate) | ≤ 20 | 15.04 | 15.82 | 15.14 | `model` |
| Loop bandwidth, lowest and highest, MHz (model) | 0.7 to 1.4 | 0.96, 1.20 | 0.96, 1.29 | 0.98, 1.12 | `model` |
| Peaking, dB (model) | ≤ 2 | 1.13 | 0.98 | 1.27 | `model` |
| Fractional spur, dBc (model, stretch) | ≤ -40 | -67.0 | -67.0 | -66.0 | `model` |
| Settling, ppm | ≤ 50 | 5.6 | 15.5 | 5.4 | `loop` |
| Ten-cycle count errors, wrong-sign cycles | 0 | 0, 0 | 0, 0 | 0, 0 | `loop` |
| Ten-cycle start against the target, ppm (own row) | ≤ 50 | 0.9 | 2.4 | 64.6 | `loop` |
| Model against ten-cycle run, % | ≤ 20 | 6.01 | 6.43 | 2.89 | `loop` |
| Model against settling run, % | ≤ 20 | 11.5 | 10.7 | 12.8 | `loop` |
| Total power in lock, mW | ≤ 50 | 7.52 | 6.83 | 8.23 | `loop` |
| clk_out duty cycle, % | 45 to 55 | 49.5 | 49.9 | 49.5 | `loop` |

In the same run the logic bench passed its 34 cases with no unknown output after reset, the planted logic fault was caught, and the OpenROAD flow routed the logic with no violation, with 0.688 ns of setup slack and 0.095 ns of hold slack. 44 of the 46 specification items passed. core_power missed at ff (3.10 mW) and the own row ten_start_ppm at ff (64.6 ppm, trimmed from 551 ppm); both are in `signoff/pending` with their attempts. The stretch row on jitter (at most 1.5 ps) is missed at ss with 1.73 ps. ten_start_ppm moved from 31.7, 12.5 and 50.02 ppm at tt, ss and ff in the part before to 0.9, 2.4 and 64.6 ppm. `signoff sim` of the loop bench at ff on the same code with the first bank bias read 50.0 ppm, so the new bank moved the ff figure by 14.6 ppm, inside the ten-cycle start's wander of about 30 ppm over its 2 ns window (pending row ten_start_ppm). The other figures that moved are in the table below.

The run ended with SIGNOFF OPEN and exit 0 after 4480 s. Its signoff run took 73.9 minutes and its 33 timed runs 563.6 CPU-minutes, against 38.1 minutes and 287.8 CPU-minutes in the `.ci/run` on 7785870 on the machine of the part before. This machine ran the unchanged benches 1.5 to 2 times slower: `vco` took 21.0 to 23.5 CPU-minutes a corner against 11.4 to 12.7, `divider` 9.0 to 9.4 against 5.3 to 5.7 and `loop` 51.1 to 55.5 against 31.9 to 34.1. `vco_startup` took 28.1 to 28.9 against 7.8 to 8.7, and in `signoff sim` runs of the three corners at once its stepped walk and band changes took 11.6 to 13.1 CPU-minutes a corner (cost notes, section Band changes). A corner took, in CPU-minutes: `vco` 21.0 to 23.5, `vco_noise` 3.5 to 3.8, `vco_startup` 28.1 to 28.9, `vco_drift` 35.5 to 47.1, `divider` 9.0 to 9.4, `pfd_cp` 3.9 to 4.2 (2.5 to 3.8 a mismatch sample), `model` 14.2 to 17.3 and `loop` 51.1 to 55.5; the flow took 15.8 and the logic 0.7. The longest single runs were the three `loop` runs, 56.6 to 63.5 minutes of wall time, against the plan's 20. On a machine of 2 cores the sign-off would take far beyond CI's 120 minutes, and `signoff/pending` lists it (ci-duration).

The table below is of the part before (`.ci/run` on 11d02b4, whose figures the `.ci/run` on 7785870 repeated) where its figures differ, and is kept for comparison.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO range high, GHz | ≥ 3.36 | 3.450 | 3.413 | 3.503 | `vco` |
| Band overlap, % | ≥ 30 | 67.5 | 65.4 | 69.0 | `vco` |
| Thin-oxide stress, V (own row) | ≤ 1.6 | 1.530 | 1.458 | 1.578 | `vco` |
| Thick-oxide stress, V (own row) | ≤ 3.0 | 2.481 | 2.294 | 2.833 | `vco` |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -111.9 | -111.2 | -112.4 | `vco_noise` |
| VCO core power at the class-C code, mW | ≤ 3 | 2.93 | 2.57 | 3.10 | `vco_noise` |
| Class-C current cut, % | ≥ 35 | 43.2 | 39.1 | 48.1 | `vco_startup` |
| Drift: lowest lock vtune, V (own row) | ≥ 0.30 | 0.512 | 0.457 | 0.457 | `vco_drift` |
| Reference spur, dBc | ≤ -42 | -59.6 | -61.9 | -56.9 | `pfd_cp` |
| Lock window margin, ns (own row) | ≥ 0.2 | 0.600 | 0.453 | 0.554 | `pfd_cp` |
| Cycles for 1000 ppm to leave the window (own row) | ≤ 500 | 231 | 238 | 249 | `pfd_cp` |
| Cold-start lock time, µs (model) | ≤ 20 | 15.10 | 15.85 | 15.14 | `model` |
| Loop bandwidth, lowest and highest, MHz (model) | 0.7 to 1.4 | 0.96, 1.20 | 0.94, 1.27 | 0.98, 1.13 | `model` |
| Peaking, dB (model) | ≤ 2 | 1.12 | 0.98 | 1.27 | `model` |
| Fractional spur, dBc (model, stretch) | ≤ -40 | -67.1 | -67.0 | -66.0 | `model` |
| Settling, ppm | ≤ 50 | 6.1 | 20.2 | 3.6 | `loop` |
| Ten-cycle start against the target, ppm (own row) | ≤ 50 | 31.7 | 12.5 | 50.02 | `loop` |
| Model against ten-cycle run, % | ≤ 20 | 4.50 | 9.21 | 2.82 | `loop` |
| Model against settling run, % | ≤ 20 | 11.2 | 11.0 | 12.8 | `loop` |

The runs of earlier parts (f64eefb, 408.5 CPU-minutes; the fourth version's 8ddc352 and 47f1f1a, 433.2 and 453.8; the third version's e744af6, 402.4) are described in the design notes and the cost notes; their tables are in this README's history.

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
