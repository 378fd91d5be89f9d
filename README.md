# jiafrac

jiafrac is a fractional-N clock synthesizer IP on IHP SG13G2 (1.2 V ±5%, -40 to 125 °C) that clocks the PHY of a wide memory interface. A class-C, tail-less, cross-coupled NMOS LC VCO runs at 3.20 to 3.36 GHz, a CML divide-by-2 gives the 1.60 to 1.68 GHz output, and a TSPC multi-modulus divider driven by a MASH 1-1-1 locks the VCO to a 125 MHz reference. The control logic starts the VCO with its gate bias above threshold, steps the bias down to class C, searches the eight capacitor bands, detects lock and holds the registers.

```
 ref_clk ─► PFD ─up/dn─► CP ─► loop filter ─vtune─► vco_core ◄─► coil (pi model, Q 11)
 125 MHz     ▲  └► lock_sampler  ▲ iref     ▲ preset  ▲ band[2:0] ▲ vgate ◄─ gate_bias ◄─ ladder[3:0]
             │ fb               cp_ref                │ 3.20 to 3.36 GHz
             │                                        ▼
            MMD ◄─ cml2cmos ◄─ div2 ─► cml2cmos ─► clk_out 1.60 to 1.68 GHz
      (4 × div23, extension)   peak_det ─► comparator ─► amp_ok
             ▲ P[4:0]
            jiafrac_ctrl on ref_clk and fb_clk: sequencer, band search, lock, registers, MASH
```

## Results

The VCO has its second core (thick-oxide pair, 8.0 nH coil, calibrated class-C code). The figures below come from the `signoff run` of `.ci/run` on commit b60a4db in a fresh clone, on the schematic cells (no layout is drawn yet), which ended after 5442 s with SIGNOFF FAIL. A dash marks a figure that run did not print: the `vco` bench at tt timed out after 60 minutes while it reran a stopped chain at a tighter reltol, which failed the met rows range_low, range_high and band_overlap at tt, so CI is red on that commit; the `model`, `loop` and `vco_drift` figures were not read from its report. "stopped" marks a bench that ended without its figure: the `vco_startup` bench stopped at every corner because its guard read the tank ripple on vgate (5.6 to 8.7 mV) as a moving bias. With the guard on means, `signoff sim signoff/jiafrac.toml vco_startup --corner tt` gives a class-C cut of 31.7% and a class-C amplitude of 1.99 V; ss and ff have not been re-run. "refused" marks the drift bench at ss and ff, which sign-off leaves out for CPU time. Figures marked * come from `signoff sim signoff/jiafrac.toml loop --corner tt` on the same cells (the commit before b60a4db, which differs only in the pump bench's Kvco settle, the drift bench's corners and the bench time limits). Model figures come from the z-domain loop model fitted to those cells at the same corner. Phase noise and jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. Rows that are not met or not measured are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO range low, GHz | ≤ 3.20 | — | 2.976 | 3.106 | `vco` |
| VCO range high, GHz | ≥ 3.36 | — | 3.412 | 3.474 | `vco` |
| Band overlap, % | ≥ 30 | — | 66.6 | 68.1 | `vco` |
| Thin-oxide stress, V (own row) | ≤ 1.65 | — | 1.173 | 1.556 | `vco` |
| Thick-oxide stress, V (own row) | ≤ 3.3 | — | 2.026 | 2.832 | `vco` |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -111.9 | -111.2 | -112.8 | `vco_noise` |
| VCO core power at the class-C code, mW | ≤ 3 | 3.10 | 2.63 | 3.37 | `vco_noise` |
| Class-C current cut, % | ≥ 35 | stopped | stopped | stopped | `vco_startup` |
| Class-C amplitude, V diff peak | ≥ 0.6 | stopped | stopped | stopped | `vco_startup` |
| Drift: lowest lock vtune, V (own row) | ≥ 0.30 | — | refused | refused | `vco_drift` |
| Drift: highest lock vtune, V (own row) | ≤ 0.85 | — | refused | refused | `vco_drift` |
| Drift: steps with amp_ok lost (own row) | 0 | — | refused | refused | `vco_drift` |
| MMD ratio errors | 0 | 0 | 0 | 0 | `divider` |
| Reference spur, dBc | ≤ -42 | -59.2 | -62.1 | -56.6 | `pfd_cp` |
| Integrated jitter, ps (model, estimate) | ≤ 2.0 | — | — | — | `model` |
| Cold-start lock time, µs (model) | ≤ 20 | — | — | — | `model` |
| Loop bandwidth, lowest, MHz (model) | ≥ 0.7 | — | — | — | `model` |
| Loop bandwidth, highest, MHz (model) | ≤ 1.4 | — | — | — | `model` |
| Peaking, dB (model) | ≤ 2 | — | — | — | `model` |
| Fractional spur, dBc (model, stretch) | ≤ -40 | — | — | — | `model` |
| Settling, ppm | ≤ 50 | 14.8* | — | — | `loop` |
| Ten-cycle count errors | 0 | 0* | — | — | `loop` |
| Ten-cycle wrong-sign cycles | 0 | 0* | — | — | `loop` |
| Model against ten-cycle run, % | ≤ 20 | 1.85* | — | — | `loop` |
| Model against settling run, % | ≤ 20 | 2.45* | — | — | `loop` |
| Total power in lock, mW | ≤ 50 | 7.56* | — | — | `loop` |
| clk_out duty cycle, % | 45 to 55 | 49.5* | — | — | `loop` |
| Lock window margin, ns (own row) | ≥ 0.2 | 0.608 | 0.436 | 0.552 | `pfd_cp` |
| Cycles for 1000 ppm to leave the window (own row) | ≤ 500 | 230 | 240 | 250 | `pfd_cp` |
| Smallest pump offset, % (own row) | ≥ 15 | 20.30 | 20.02 | 20.22 | `pfd_cp` |
| Reference spur, 6 mismatch samples at tt, dBc | ≤ -42 | -59.8 to -59.1 | | | `pfd_cp` |

The logic bench passed all 19 cases with no unknown output after reset in the same run, and the flow had not reported. The model rows of the first core (bandwidth 1.03 to 1.39 MHz, peaking at most 1.26 dB, lock time 14.2 to 15.9 µs, jitter 1.38 to 2.30 ps) have not been measured on the second core at ss and ff. At tt the model bench inside the `loop` run above gave a bandwidth of 1.02 to 1.12 MHz over 21 lock points.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and its flow scripts in `$FLOW_HOME`) and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do the rest, each installing the Python packages of `requirements.txt` first:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the main job: netlists the schematics, builds the co-simulation libraries and runs the `loop` bench at one corner |
| `make test` | builds the same and runs the project's tests with pytest |

Other targets are `make model N=13.2` (the loop model at one corner), `make logic` (the logic bench), `make flow` (the OpenROAD flow on the logic), `make bench-NAME CORNER=tt` (any bench of `signoff/jiafrac.toml`), `make sweeps CORNER=tt` (the full class-C walk on transistors with the logic co-simulated, about 15 CPU-hours a band, which writes its result under `doc/sweeps/`) and `make signoff` (the whole sign-off).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (read `signoff help`). It runs every bench of `signoff/jiafrac.toml` at the typical, slow and fast corners and holds each figure to the limits of the specification in `signoff/jiafrac.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) installs the packages, builds everything from source, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. With the second core it takes well over an hour on 8 cores: every VCO point now settles its bias for 150 ns at about 1.5 CPU-seconds a simulated nanosecond, and the `vco`, `vco_startup`, `model`, `pfd_cp` and `loop` benches all sweep the VCO. The last run, on b60a4db, had not finished after about 80 minutes when this was written.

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
