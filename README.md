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

Every figure below comes from a schematic simulation of the first-cut transistor cells (no layout is drawn yet), run by `signoff sim signoff/jiafrac.toml BENCH --corner C` on this tree, unless the last column says otherwise. Model figures come from the z-domain loop model fitted to those schematic cells at the same corner. Phase noise and jitter are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis. Rows that are not met or not measured are listed with their reasons in `signoff/pending`.

| Row | Limit | tt | ss | ff | Run | Status |
|---|---|---|---|---|---|---|
| VCO range low, GHz | ≤ 3.20 | 3.021 | 2.948 | 3.071 | `vco` | met |
| VCO range high, GHz | ≥ 3.36 | 3.595 | 3.626 | 3.590 | `vco` | met |
| Band overlap, % | ≥ 30 | 52.95 | 56.59 | 55.73 | `vco` | met |
| Phase noise at 1 MHz, dBc/Hz (estimate) | ≤ -106 | -107.6 | -102.5 | -110.1 | `vco_noise` | missed at ss |
| VCO core power in class C, mW | ≤ 3 | 7.66 | 5.22 | 9.51 | `vco_noise` | missed |
| Class-C current cut, % | ≥ 35 | 5.3 | | | run by hand, band 4 | missed, bench not run in sign-off |
| Class-C amplitude, V diff peak | ≥ 0.6 | 2.60 | | | run by hand, band 4 | bench not run in sign-off |
| MMD ratio errors, 8 to 31 and sequence | 0 | 0 | 0 | 0 | `divider` | met |
| Reference spur, dBc | ≤ -42 | -62.2 | -62.6 | -59.0 | `pfd_cp` | met |
| Reference spur, 6 mismatch samples, dBc | ≤ -42 | -62.37 to -62.10 | | | `pfd_cp` | met |
| Integrated jitter, ps (model, estimate) | ≤ 2.0 | 1.67 | 2.30 | 1.38 | `model` | missed at ss |
| Integrated jitter, stretch, ps | ≤ 1.5 | 1.67 | 2.30 | 1.38 | `model` | stretch, missed at tt and ss |
| Cold-start lock time, µs (model) | ≤ 20 | 15.2 | 15.9 | 14.2 | `model` | met |
| Loop bandwidth, MHz (model) | 0.7 to 1.4 | 1.09 to 1.15 | 1.25 to 1.39 | 1.03 to 1.13 | `model` | met |
| Peaking, dB (model) | ≤ 2 | 1.07 | 0.99 | 1.26 | `model` | met |
| Fractional spur, dBc (model) | ≤ -40 | -67.6 | -66.4 | -66.5 | `model` | stretch, met |
| Settling, ppm | ≤ 50 | +35.4 | | | `loop`, settling run | met at tt, ss and ff not run |
| Ten-cycle count errors, wrong-sign cycles | 0, 0 | 0, 0 | | | `loop`, ten-cycle run | met at tt, ss and ff not run |
| Total power in lock, mW | ≤ 50 | 11.97 | | | `loop`, ten-cycle run | met at tt, ss and ff not run |
| clk_out duty cycle, % | 45 to 55 | 49.6 | | | `loop`, ten-cycle run | met at tt, ss and ff not run |
| Model against transistors, phase step, % | ≤ 20 | 15.8 | | | `loop`, ten-cycle run and model | met at tt, ss and ff not run |
| Model against settling run, % | ≤ 20 | 1.87 | | | `loop`, settling run and model | met at tt, ss and ff not run |
| Lock window beyond static error and MASH wander, ns (own row) | ≥ 0.2 | 0.611 | 0.436 | 0.559 | `pfd_cp` | met |
| Cycles for a 1000 ppm error to leave the window (own row) | ≤ 500 | 230 | 240 | 249 | `pfd_cp` | met |
| Smallest pump offset over the control range, % (own row) | ≥ 15 | 20.30 | 20.02 | 20.22 | `pfd_cp` | met |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | `logic` | met |
| Flow: route violations, setup and hold slack, ns | 0, ≥ 0, ≥ 0 | 0, 0.677, 0.096 | | | `flow` (slow and fast Liberty, 5% derate) | met |

The settling run of the `loop` bench joins a behavioural VCO and dividers, fitted to the VCO bench at tt, around the transistor PFD, pump, filter and lock sampler with the logic co-simulated. At tt it held +35.4 ppm and agreed with the model within 1.87%. The ten-cycle run puts every block on transistors, with the modulator co-simulated, and starts at the lock point that the `vco` bench gives, with a phase step aimed at 1 ns (833 ps from the settling run's lock point at tt) and a seed whose ratios cross 15/16 both ways. At tt every divider period counted its commanded ratio, every cycle corrected with the right sign, and the phase response agreed with the model within 15.8% of the step. Both agreement rows stay in `signoff/pending`, because ss and ff are not run and no test yet shows that their measures fail a model of half or twice the loop gain. The bench refuses ss and ff until their whole-loop runs are brought up.

## Getting started

You need the tools of this machine kind on PATH (ngspice 45, xschem, Verilator, Icarus Verilog, Yosys, OpenROAD and its flow scripts in `$FLOW_HOME`) and the IHP SG13G2 kit under `$PDK_ROOT`. Two commands do the rest, each installing the Python packages of `requirements.txt` first:

| Command | What it does |
|---|---|
| `make loop CORNER=tt` | the main job: netlists the schematics, builds the co-simulation libraries and runs the `loop` bench at one corner |
| `make test` | builds the same and runs the project's tests with pytest |

Other targets are `make model N=13.2` (the loop model at one corner), `make logic` (the logic bench), `make flow` (the OpenROAD flow on the logic), `make bench-NAME CORNER=tt` (any bench of `signoff/jiafrac.toml`) and `make signoff` (the whole sign-off).

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine kind (read `signoff help`). It runs every bench of `signoff/jiafrac.toml` at the typical, slow and fast corners and holds each figure to the limits of the specification in `signoff/jiafrac.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) installs the packages, builds everything from source, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. On 8 cores it takes 30 to 35 minutes (1783 s and 2086 s in the last two runs), and the `loop` bench at tt, with its ten-cycle run on transistors, takes 25 to 30 minutes of that on its own.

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
