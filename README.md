# spurlessdeskew

spurlessdeskew is an analog delay-locked loop that aligns a core's gated clock spine to a global clock of 2.0 to 3.2 GHz, one instance in each core of a many-core accelerator. It delays the global clock by exactly one period through an eight-stage current-starved line with switched-capacitor load bands, so that the far end of the 100 fF spine switches with the global clock at the core's pin, and it relocks within a few cycles after clock gating. Its phase detector is the dual-edge triggered TSPC detector of "A Dual-Edge Triggered Phase Detector for Fast-Lock DLL" (Ryu, Park and Jung, Section 2.1), which doubles the detector gain between -π and π and holds a constant output out to ±2π, so the loop can't lock on a harmonic. It is designed on the ASAP7 predictive FinFET models at 0.7 V, 0 to 105 °C.

## Block diagram

```
 ref_in ──► rx ──► ref ──┬──────────────────────────────► det_pd ◄── fb ◄── rx ◄──┐
 (50 Ω,          │       │                     arm ──►   (PET+NET+merge,           │
  15 ps edges)   │       ▼                               release retimed)       spine
                 │     vcdl (8 starved stages, 3-bit bands)  │ up dn            (100 fF)
                 │       │                                  cp ──► vctrl ◄── lf     │
                 │       └────────► obuf (gate, taper) ─────┼──────────────────────┘
                 │                                          ├──► wcomp ──► win_hi, win_lo
                 ├──► div8 ──► clk_div (≤ 400 MHz) ──► deskew_ctrl (logic)
                 ├──► lockdet (ref samples fb) ──► in_fine, in_coarse
                 └──► refmon ──► ref_ok
 bias (beta multiplier, vdd divider) ──► pump currents, preset levels, window thresholds
```

## Results

The figures below come from CI-5, the whole `bash .ci/run` (`signoff run signoff/deskew.toml`) of this release on a clean clone with an empty HOME, on commit 9c54c84. Range, loop, lockdet, release, gate, duty, offset, noise and pump figures are from the transistor schematics in ngspice 45 with the ASAP7 models (no block is drawn, so none is from an extracted layout). Model figures are from the sampled loop model fitted to the block benches of the same corner at 0 °C, at the corner's temperature and at 105 °C, and the ramp runs the RTL in Icarus around that model. The loop bench runs the whole transistor deck at 3.2 GHz from the preset, with the logic's outputs driven from bench sources, through lock, a phase step of 0.1 UI at cycle 50, and on to the 20th cycle after it, and compares the model with it cycle by cycle.

| Figure | tt | ss | ff | Limit | Bench | Kind |
|---|---|---|---|---|---|---|
| Shortest loop delay, band 0 at its short end, 3.2 GHz | 162.4 ps | 245.6 ps | 113.1 ps | at most 312.5 ps | range | schematic |
| Longest loop delay, slowest band used at 2.0 GHz | 616.4 ps | 656.6 ps | 551.7 ps | at least 500 ps | range | schematic |
| Least overlap of adjacent bands | 43.7% | 36.2% | 49.7% | at least 10% | range | schematic |
| Least preset overlap (band k+1 at vpre_s against band k at vth_lm) | 44.9 ps | 46.8 ps | 34.2 ps | above 0 (project) | range | schematic |
| Line gain at the 3.2 GHz lock point | 0.93 ps/mV | 1.00 ps/mV | 1.28 ps/mV |  | range | schematic |
| Shortest loop delay with every wire load doubled to 0.3 fF |  | 259.5 ps |  | at most 297 ps (project) | range_wire | schematic |
| Longest loop delay with every wire load doubled |  |  | 555.3 ps | at least 525 ps (project) | range_wire | schematic |
| Band that 3.2 GHz uses | 1 | 0 | 3 |  | loop | schematic |
| Lock from the preset at 3.2 GHz, reference cycles | 12 | 9 | 14 | at most 40 | loop | schematic |
| Largest \|delay − T\| once locked, before the step | 12.6 ps | 12.8 ps | 14.4 ps | at most 15 ps | loop | schematic |
| Settled mean of delay − T | 1.3 ps | 2.6 ps | −0.2 ps |  | loop | schematic |
| Lock ripple, peak to peak over 20 cycles | 0.64 ps | 0.47 ps | 0.55 ps | at most 2 ps (project) | loop | schematic |
| Power of the analog blocks in lock | 0.877 mW | 0.781 mW | 1.083 mW | at most 2 mW at tt | loop | schematic |
| Model against transistors, 20 cycles after a 0.1 UI step | 14.2% | 15.9% | 10.8% | at most 20% | loop | model and schematic |
| Model against transistors, lock transient from the arm | 9.4% | 31.0% | 34.4% |  | loop | model and schematic |
| Lock from the sequencer's preset, worst of 2.0, 2.6 and 3.2 GHz | 19 | 19 | 21 | at most 32 (16 at tt, stretch) | model | model |
| Loop gain g at 3.2 GHz, largest slope of the transfer | 0.155 | 0.176 | 0.175 | 0.118 to 0.196 at tt | model | model |
| Largest 2g over bands, 2.0 to 3.2 GHz and vctrl | 0.552 | 0.657 | 0.443 | below 1 | model | model |
| Closed form against model at π/20 and π/10, points | 0.0 | 0.0 | 0.0 | at most 1 | model | model |
| Relock after a 10 µs hold, reference cycles | 0 | 0 | 0 | at most 8 at ss | model | model |
| Peak error through the 0 to 105 °C ramp | 0.0107 UI | 0.0049 UI | 0.0153 UI | at most 0.25 UI | model | model and RTL |
| Lock drops during the ramp | 0 | 0 | 0 | 0 | model | model and RTL |
| Band steps during the ramp | 0 | 0 | 0 | at least 1 | model | model and RTL |
| Least distance of the lock point from a threshold | 40.4 mV | 39.2 mV | 40.5 mV | at least 18 mV (project) | model | model |
| Wrong first corrections after release, of 108 cases | 0 | 0 | 0 | 0 | release | schematic |
| Narrowest high spine pulse while spine_en changes | 154.3 ps | 148.8 ps | 156.3 ps | at least 125 ps | gate | schematic |
| Narrowest low spine pulse while spine_en changes | 158.0 ps | 163.6 ps | 156.0 ps | at least 125 ps | gate | schematic |
| Lowest spine pulse peak while spine_en changes | 0.707 V | 0.670 V | 0.742 V | at least 0.63 V | gate | schematic |
| Lowest spine duty over 20 mismatch seeds, 2.0 and 3.2 GHz | 45.78% | 45.68% | 45.80% | at least 45% | duty | schematic |
| Highest spine duty over 20 mismatch seeds | 51.93% | 52.11% | 52.14% | at most 55% | duty | schematic |
| Static phase error over 20 mismatch seeds at the vth_lm end, with half the duty error |  | 77.4 ps |  | at most 12 ps at ss (6 ps stretch) | offset | schematic |
| Added rms jitter, 1 MHz to 1.6 GHz at 3.2 GHz | 0.50 ps | 0.52 ps | 0.45 ps | at most 2.5 ps | noise | estimate from schematic |
| Matched pump: zero shift after power-up (pump_match bench) | −0.04 ps | 0.16 ps | 0.03 ps | within ±1 ps (project) | pump_match | schematic |
| Matched pump: zero shift after a step from band 0 to band 7 | −0.54 ps | 0.50 ps | −0.69 ps | within ±1 ps (project) | pump_match | schematic |
| Matched pump: zero shift after a 10 µs hold | −0.03 ps | −0.01 ps | 0.04 ps | within ±1 ps (project) | pump_match | schematic |
| Matched pump: zero shift after a full-window acquisition | −2.93 ps | not measured | −3.04 ps | within ±1 ps (project) | pump | schematic |
| Matched pump: up against down current at the window ends | 0.32% | not measured | 0.21% | within ±5% at ss (project) | pump | schematic |
| Matched pump: current spread, 3σ over 20 seeds | 95.5% |  |  | at most 25% at tt (project) | pump | schematic |
| Narrowest fine lock half window over 20 mismatch seeds, 3.2 GHz | 19.18 ps | 21.72 ps | 17.91 ps | at least 15 ps (project) | lockdet | schematic |
| Narrowest coarse half window against the widest fine one | 2.109 | 2.042 | 2.178 | at least 2 (project) | lockdet | schematic |
| Least harm sampler margin, on T with the fine window's error either way and on 2T | 9.56 ps | 14.46 ps | 7.86 ps | at least 5 ps (project) | lockdet | schematic |

The logic bench runs the RTL around the model, with parameter sets for tt, ss and ff typed in from the model stage at each corner. Every drift band step now presets the middle level `vpre_m` (0.50·vdd, a new tap of the bias divider with a third preset driver in the filter), while the search and the acquisition keep their end presets. All 28 cases pass (CI-5). The drift cases peak at 0.148 UI against 0.259 UI with the end-level rule, and the new case `warming_step_faster` at 0.218 UI against 0.477 UI. The reset test finds 0 unknown outputs. In CI-5 all four planted faults were caught: `swapped_up_dn` by release_first_sign, `filter_capacitor_1p` by gain_typical, `drift_no_blanking` by its step-sequence case and `matching_sense_swapped` by the matched pump's power-up row.

The current-matched pump (`cp_matched` with `bias_banded`) has two benches in the sign-off. `pump_match` meets its power-up, hold and band-step rows at every corner, after the pulse reading was taken from up and down pulses together, as at lock, and half of the trim split's reference was fixed so that a band step no longer moves the needed trim. A full-window acquisition still moves the zero by about 3 ps, the current spread is 95.5% at tt, and at ss the `pump` bench ran past its 10-minute limit in its leakage deck, so its ss figures are missing. These rows are listed, and the pump is not in the loop yet.

The static phase error with mismatch is 77.4 ps at ss at the `vth_lm` end against 12 ps. The offset bench now finds each seed's zero with a secant search from a slope measured once, and runs each case in a deck of its own. The earlier figure of 74.7 ps was read low across a 72 ps bracket. The pump and bias part reaches 21.0 ps, half the line's duty split 8.6 ps, the detector's part 3.8 ps and the receivers' 0.7 ps. The offset bench still seeds the landed band-weighted pump. The jitter estimate is white-dominated, since the kit's cards carry no flicker parameters.

CI-5 took 40 minutes on 8 cores and 250.1 CPU minutes (249.1 min user and 1.0 min system, under `time`) and ended with `SIGNOFF OPEN`, every failing item on the pending list. That is against the 160 CPU minutes and 30 minutes that the project allows, so `ci_cpu_budget` stays open. The offset bench fell from 1548 to 850 CPU s, the gate deck to about 500 s a corner at 2 ps steps, and the duty, noise, range and model benches by a sixth to a third, but the matched pump's benches, the middle preset's longer preset deck and a machine whose 8 cores share their time under load took part of that back. The largest items are the model bench (670 to 940 CPU s a corner), the lockdet bench (634 to 682 s), the loop bench (583 to 670 s), the offset bench and the faults, which rerun the release bench at three corners, the model bench at tt and the matched pump's matching bench at three corners.

![Lock at 3.2 GHz, tt](doc/plots/lock_tt.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`, the loop model's guide `doc/model.rst`, the design review `doc/design_review.rst`, and the design failures met so far `doc/failures.rst`.

## Set-up

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, and Icarus Verilog 13 for the controller's benches (cocotb comes from PyPI). Only `SIGNOFF PASS`, the last line of `signoff run`, means that the design is signed off.

```
make lock     # closed loop at typical on transistors, compared with the model
make model    # loop model from the block benches at typical
make logic    # controller in Icarus around the model
make test     # unit tests, then signoff run signoff/deskew.toml
```

`make` makes a Python virtual environment in `.venv` from `requirements.txt` on first use. `make bench-NAME CORNER=ss` runs the block deck `bench/tb_NAME.sp` by hand, and `make plots` redraws the lock transient and the tuning curves from the last `make lock` and `make model` runs (`CORNER=ss` and so on for the other corners).
