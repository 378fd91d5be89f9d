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

The VCO has its second core (thick-oxide pair, 8.0 nH coil, calibrated class-C code). The figures below come from the `signoff run` of `.ci/run` on commit 4bff497 in a fresh clone with an empty HOME, on the schematic cells (no layout is drawn yet). It ended after 5472 s with SIGNOFF OPEN and exit 0: 26 of 38 specification items passed, and every item that failed is listed in `signoff/pending`. A dash marks a figure the run did not print: the `loop` bench runs ss and ff only once their whole-loop runs are brought up, and refuses them until then. "refused" marks the drift bench at ss and ff, which sign-off leaves out for CPU time, and "failed" its run at tt, which stopped with "no band holds 3.360 GHz" at the cold end (-40 °C, 1.26 V). Model figures come from the z-domain loop model fitted to the transistor cells at the same corner in the same run. Phase noise and jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. Rows that are not met or not measured are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| VCO range low, GHz | ≤ 3.20 | 3.035 | 2.976 | 3.106 | `vco` |
| VCO range high, GHz | ≥ 3.36 | 3.435 | 3.412 | 3.474 | `vco` |
| Band overlap, % | ≥ 30 | 67.6 | 67.3 | 68.3 | `vco` |
| Thin-oxide stress, V (own row) | ≤ 1.65 | 1.332 | 1.173 | 1.556 | `vco` |
| Thick-oxide stress, V (own row) | ≤ 3.3 | 2.411 | 2.026 | 2.832 | `vco` |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -111.9 | -111.1 | -112.8 | `vco_noise` |
| VCO core power at the class-C code, mW | ≤ 3 | 3.10 | 2.63 | 3.37 | `vco_noise` |
| Class-C current cut, % | ≥ 35 | 31.7 | 9.9 | 41.0 | `vco_startup` |
| Class-C amplitude, V diff peak | ≥ 0.6 | 1.99 | 1.66 | 2.25 | `vco_startup` |
| Drift: lowest lock vtune, V (own row) | ≥ 0.30 | failed | refused | refused | `vco_drift` |
| Drift: highest lock vtune, V (own row) | ≤ 0.85 | failed | refused | refused | `vco_drift` |
| Drift: steps with amp_ok lost (own row) | 0 | failed | refused | refused | `vco_drift` |
| MMD ratio errors | 0 | 0 | 0 | 0 | `divider` |
| Reference spur, dBc | ≤ -42 | -59.2 | -62.1 | -56.6 | `pfd_cp` |
| Integrated jitter, ps (model, estimate) | ≤ 2.0 | 1.61 | 1.99 | 1.37 | `model` |
| Cold-start lock time, µs (model) | ≤ 20 | 17.8 | 18.6 | 17.1 | `model` |
| Loop bandwidth, lowest, MHz (model) | ≥ 0.7 | 1.02 | 1.07 | 0.94 | `model` |
| Loop bandwidth, highest, MHz (model) | ≤ 1.4 | 1.12 | 1.20 | 1.09 | `model` |
| Peaking, dB (model) | ≤ 2 | 1.08 | 0.93 | 1.31 | `model` |
| Fractional spur, dBc (model, stretch) | ≤ -40 | -67.5 | -67.5 | -66.5 | `model` |
| Settling, ppm | ≤ 50 | 14.9 | — | — | `loop` |
| Ten-cycle count errors | 0 | 0 | — | — | `loop` |
| Ten-cycle wrong-sign cycles | 0 | 0 | — | — | `loop` |
| Model against ten-cycle run, % | ≤ 20 | 1.85 | — | — | `loop` |
| Model against settling run, % | ≤ 20 | 2.45 | — | — | `loop` |
| Total power in lock, mW | ≤ 50 | 7.56 | — | — | `loop` |
| clk_out duty cycle, % | 45 to 55 | 49.5 | — | — | `loop` |
| Lock window margin, ns (own row) | ≥ 0.2 | 0.608 | 0.436 | 0.552 | `pfd_cp` |
| Cycles for 1000 ppm to leave the window (own row) | ≤ 500 | 230 | 240 | 250 | `pfd_cp` |
| Smallest pump offset, % (own row) | ≥ 15 | 20.30 | 20.02 | 20.22 | `pfd_cp` |
| Reference spur, 6 mismatch samples at tt, dBc | ≤ -42 | -59.8 to -59.1 | | | `pfd_cp` |

In the same run the logic bench passed all its cases with no unknown output after reset (failures 0, unknown outputs 0), the planted logic fault was caught, and the flow on the logic routed with no violations, 0.937 ns of setup slack and 0.095 ns of hold slack. The stretch row on jitter (at most 1.5 ps) is missed at ss with 1.99 ps, and the model's bandwidth at tt is 1.02 to 1.12 MHz over its lock points.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and its flow scripts in `$FLOW_HOME`) and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do the rest, each installing the Python packages of `requirements.txt` first:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the main job: netlists the schematics, builds the co-simulation libraries and runs the `loop` bench at one corner |
| `make test` | builds the same and runs the project's tests with pytest |

Other targets are `make model N=13.2` (the loop model at one corner), `make logic` (the logic bench), `make flow` (the OpenROAD flow on the logic), `make bench-NAME CORNER=tt` (any bench of `signoff/jiafrac.toml`), `make sweeps CORNER=tt` (the full class-C walk on transistors with the logic co-simulated, about 15 CPU-hours a band, which writes its result under `doc/sweeps/`) and `make signoff` (the whole sign-off).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (read `signoff help`). It runs every bench of `signoff/jiafrac.toml` at the typical, slow and fast corners and holds each figure to the limits of the specification in `signoff/jiafrac.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) installs the packages, builds everything from source, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. With the second core it takes about 90 minutes on 8 cores (5472 s on 4bff497): every VCO point settles its bias for 150 ns at about 1.5 CPU-seconds a simulated nanosecond, and the `vco`, `vco_startup`, `vco_drift`, `model` and `loop` benches all simulate the VCO on transistors.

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
