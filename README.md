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

The figures below come from CI-4, the whole `bash .ci/run` (`signoff run signoff/deskew.toml`) of this release on a clean clone with an empty HOME, on commit 0e0762e, except the loop figures at ff and the release figures at tt and ff, which come from `signoff sim signoff/deskew.toml BENCH --corner C` runs after the repairs described below, and the model bench's figures, which come from `signoff sim signoff/deskew.toml model --corner C` runs with the 1.7 pF filter. The loop bench's figures in the table were made with the 2.2 pF filter and were not rerun by hand. Range, loop, lockdet, release, gate, duty, offset and noise figures are from the transistor schematics in ngspice 45 with the ASAP7 models (no block is drawn, so none is from an extracted layout). Model figures are from the sampled loop model fitted to the block benches of the same corner at 0 °C, at the corner's temperature and at 105 °C, and the ramp runs the RTL in Icarus around that model. The loop bench runs the whole transistor deck at 3.2 GHz from the preset, with the logic's outputs driven from bench sources, through lock, a phase step of 0.1 UI at cycle 50, and on to cycle 70, and compares the model with it cycle by cycle.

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
| Lock from the preset at 3.2 GHz, reference cycles | 15 | 11 | 17 | at most 40 | loop | schematic |
| Largest \|delay − T\| once locked, before the step | 13.1 ps | 12.6 ps | 14.2 ps | at most 15 ps | loop | schematic |
| Settled mean of delay − T | 1.0 ps | 2.5 ps | −0.5 ps |  | loop | schematic |
| Lock ripple, peak to peak over 20 cycles | 1.26 ps | 0.88 ps | 1.37 ps | at most 2 ps (project) | loop | schematic |
| Power of the analog blocks in lock | 0.877 mW | 0.780 mW | 1.083 mW | at most 2 mW at tt | loop | schematic |
| Model against transistors, 20 cycles after a 0.1 UI step | 13.0% | 14.5% | 10.6% | at most 20% | loop | model and schematic |
| Model against transistors, lock transient from the arm | 8.9% | 28.4% | 33.8% |  | loop | model and schematic |
| Lock from the sequencer's preset, worst of 2.0, 2.6 and 3.2 GHz | 19 | 19 | 21 | at most 32 (16 at tt, stretch) | model | model |
| Loop gain g at 3.2 GHz, largest slope of the transfer | 0.156 | 0.176 | 0.174 | 0.118 to 0.196 at tt | model | model |
| Largest 2g over bands, 2.0 to 3.2 GHz and vctrl | 0.553 | 0.655 | 0.444 | below 1 | model | model |
| Closed form against model at π/20 and π/10, points | 0.0 | 0.0 | 0.0 | at most 1 | model | model |
| Relock after a 10 µs hold, reference cycles | 0 | 0 | 0 | at most 8 at ss | model | model |
| Peak error through the 0 to 105 °C ramp | 0.0107 UI | 0.0049 UI | 0.0154 UI | at most 0.25 UI | model | model and RTL |
| Lock drops during the ramp | 0 | 0 | 0 | 0 | model | model and RTL |
| Band steps during the ramp | 0 | 0 | 0 | at least 1 | model | model and RTL |
| Least distance of the lock point from a threshold | 40.0 mV | 39.0 mV | 40.2 mV | at least 18 mV (project) | model | model |
| Wrong first corrections after release, of 108 cases | 0 | 0 | 0 | 0 | release | schematic |
| Narrowest high spine pulse while spine_en changes | 154.4 ps | 148.8 ps | 156.4 ps | at least 125 ps | gate | schematic |
| Narrowest low spine pulse while spine_en changes | 158.1 ps | 163.6 ps | 156.0 ps | at least 125 ps | gate | schematic |
| Lowest spine pulse peak while spine_en changes | 0.708 V | 0.671 V | 0.744 V | at least 0.63 V | gate | schematic |
| Lowest spine duty over 20 mismatch seeds, 2.0 and 3.2 GHz | 45.78% | 45.68% | 45.80% | at least 45% | duty | schematic |
| Highest spine duty over 20 mismatch seeds | 51.93% | 52.11% | 52.14% | at most 55% | duty | schematic |
| Static phase error over 20 mismatch seeds at the vth_lm end, with half the duty error |  | 74.7 ps |  | at most 12 ps at ss (6 ps stretch) | offset | schematic |
| Added rms jitter, 1 MHz to 1.6 GHz at 3.2 GHz | 0.46 ps | 0.49 ps | 0.41 ps | at most 2.5 ps | noise | estimate from schematic |
| Narrowest fine lock half window over 20 mismatch seeds, 3.2 GHz | 19.21 ps | 21.77 ps | 17.96 ps | at least 15 ps (project) | lockdet | schematic |
| Narrowest coarse half window against the widest fine one | 2.106 | 2.052 | 2.160 | at least 2 (project) | lockdet | schematic |
| Least harm sampler margin, on T with the fine window's error either way and on 2T | 9.47 ps | 14.41 ps | 7.59 ps | at least 5 ps (project) | lockdet | schematic |

The logic bench runs the RTL around the model, with parameter sets for tt, ss and ff typed in again in this release from the model stage at each corner with the 1.7 pF filter. It gives 2 failures in 27 cases (a hand run of `signoff sim signoff/deskew.toml logic` on the final commit). The two drift cases take exactly one band step per crossing, but their error peaks at 0.259 UI against 0.25 UI, because a step to the slower band presets `vpre_s`, and in the rebuilt line that level lies 0.26 UI below T in the next band. The other 25 cases pass. They include the harmonic acquisitions at 2T (6.0 GHz, on the ss set, since the rebuilt line reaches 6.0 GHz on T at tt) and 3T (band 7 through the override), late errors after a band step and a relock that must not set `cal_fail`, and the repaired controller's cases. The reset test finds 0 unknown outputs. In CI-4 the planted faults `filter_capacitor_1p` (caught by gain_typical) and `drift_no_blanking` (caught by its logic-bench cases) were caught, and `swapped_up_dn` could not be judged, because its row release_first_sign had stopped in two release cases without the fault. After the release repair, the fault applied to a copy of the tree gave 108 wrong first corrections of 108 at tt (`signoff sim signoff/deskew.toml release --corner tt` on the copy).

This release rebuilt the line, so that its own capacitance dominates its wiring: band 0's short end at ss moves from 245.6 ps to 259.5 ps when every wire load doubles, where the earlier line went from 289 ps to 394 ps and lost 3.2 GHz. The filter went from 1.75 pF to 2.2 pF for the new line's gain and then to 1.7 pF, which puts the model's gain at tt at 0.156, near π/20 (it was 0.121 with 2.2 pF). A second current-matched pump (`cp_matched` with `bias_banded`) has its own `pump` bench in the sign-off. It is not in the loop yet, and its rows are open. The lock detector gained the two `harm` samplers, the receivers repeat their devices, and the controller reads `harm` once in each acquisition. No band's path carries 3T at any corner, so the lockdet bench names that case as absent.

The static phase error with mismatch is 74.7 ps at ss at the `vth_lm` end against 12 ps: the pump and bias part reaches 20.5 ps, half the line's duty split 8.6 ps, the detector's part 3.7 ps and the receivers' 0.7 ps, and a die's zero follows its pump with a transfer that flattens far from zero. A current-matched pump, whose zero with mismatch reached 16.2 ps over 10 seeds at ss in its own bench, was designed for this release and is not in it, because the model bench's transfer deck found no operating point with it (doc/failures.rst). The `vpre_s` end of the offset bench is printed too. The jitter estimate is white-dominated, since the kit's cards carry no flicker parameters.

The last whole CI of this release (`bash .ci/run` on a clean clone of commit ad2f40c with an empty HOME) took 41 minutes on 8 cores and 267.7 CPU minutes (266.8 min user, 0.8 min system, under `time`), against the 160 CPU minutes and 30 minutes that the project allows, so `ci_cpu_budget` stays open. It ended with `SIGNOFF FAIL`, only because the planted fault `drift_no_blanking` ran the drift cases, which now miss on their peak without the fault. The fault now runs the step-sequence case, which passes without it and fails with it (both checked by hand), and the whole CI was not run again after that change. CI-4 took 54 minutes on 8 cores and 337 CPU minutes (336 min user, 0.9 min system, under `time`), against the 160 CPU minutes and 30 minutes that the project allows, and it ended with `SIGNOFF FAIL`. The transfer deck of the model and loop benches found no operating point at ff and 0 °C in band 3 with the repeated receivers, and two release cases (one at tt, one at ff) stopped at the 2 ps largest step. The transfer deck now starts its receivers low, and a release case that stops at 2 ps runs again at 1 ps. After these repairs `signoff sim signoff/deskew.toml model --corner ff`, `loop --corner ff` and `release --corner tt` and `--corner ff` were run alone, and their figures are in the table. On the repaired commit, the model and loop benches at tt and ss and the release bench at ss were also run alone and gave CI-4's figures. The whole CI has not been run again on the repaired commit. The largest CPU items of CI-4 were the lockdet bench (1227 to 1334 CPU s a corner, with the harmonic cases), the model bench (854 to 1164 CPU s a corner), the offset bench at both window ends, the duty bench with the heavier line, and the filter fault, which reruns the model bench at tt.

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
