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

The range, release, gate, duty, offset and noise figures below come from CI-2, the second whole run of `bash .ci/run` (`signoff run signoff/deskew.toml`) of the previous release on a clean clone with an empty HOME, wherever this release's circuits for that bench are unchanged. The lock detector, the positive-edge detector's pulse-ending devices and the release latch's enable pull-up changed after CI-2, so the model, loop, lockdet, release, offset and noise figures come from `signoff sim signoff/deskew.toml BENCH --corner C` runs of this release (run folders `build/signoff/*_m_*` and `build/signoff/lockdet_*`), as the Run column says. Range, loop, lockdet, release, gate, duty, offset and noise figures are from the transistor schematics in ngspice 45 with the ASAP7 models (no block is drawn, so none is from an extracted layout). Model figures are from the sampled loop model fitted to the block benches of the same corner at 0 °C, at the corner's temperature and at 105 °C, and the ramp runs the RTL in Icarus around that model. The loop bench runs the whole transistor deck at 3.2 GHz from the preset, with the logic's outputs driven from bench sources, through lock, a phase step of 0.1 UI at cycle 50, and on to cycle 80, and compares the model with it cycle by cycle.

| Figure | tt | ss | ff | Limit | Bench | Kind | Run |
|---|---|---|---|---|---|---|---|
| Shortest loop delay, band 0 at its short end, 3.2 GHz | 197.8 ps | 289.2 ps | 141.6 ps | at most 312.5 ps | range | schematic | CI-2 |
| Longest loop delay, slowest band used at 2.0 GHz | 547.6 ps | 549.6 ps | 559.0 ps | at least 500 ps | range | schematic | CI-2 |
| Least overlap of adjacent bands | 37.4% | 23.9% | 47.4% | at least 10% | range | schematic | CI-2 |
| Least preset overlap (band k+1 at vpre_s against band k at vth_lm) | 32.6 ps | 19.3 ps | 30.4 ps | above 0 (project) | range | schematic | CI-2 |
| Band that 3.2 GHz uses | 1 | 0 | 3 |  | loop | schematic | this release |
| Lock from the preset at 3.2 GHz, reference cycles | 10 | 5 | 13 | at most 40 | loop | schematic | this release |
| Largest \|delay − T\| once locked, before the step | 13.3 ps | 13.0 ps | 14.0 ps | at most 15 ps | loop | schematic | this release |
| Settled mean of delay − T | 0.7 ps | 2.2 ps | −0.8 ps |  | loop | schematic | this release |
| Lock ripple, peak to peak over 20 cycles | 0.50 ps | 0.61 ps | 0.56 ps | at most 2 ps (project) | loop | schematic | this release |
| Power of the analog blocks in lock | 0.740 mW | 0.692 mW | 0.857 mW | at most 2 mW at tt | loop | schematic | this release |
| Model against transistors, 20 cycles after a 0.1 UI step | 10.1% | 10.3% | 9.0% | at most 20% | loop | model and schematic | this release |
| Model against transistors, lock transient from the arm | 27.5% | 26.6% | 23.1% |  | loop | model and schematic | this release |
| Lock from the sequencer's preset, worst of 2.0, 2.6 and 3.2 GHz | 20 | 20 | 23 | at most 32 (16 at tt, stretch) | model | model | this release |
| Loop gain g at 3.2 GHz, largest slope of the transfer | 0.158 | 0.096 | 0.170 | 0.118 to 0.196 at tt | model | model | this release |
| Largest 2g over bands, 2.0 to 3.2 GHz and vctrl | 0.439 | 0.508 | 0.383 | below 1 | model | model | this release |
| Closed form against model at π/20, points | 0.0 | 0.0 | 0.0 | at most 1 | model | model | this release |
| Closed form against model at π/10, points | 0.0 | 0.0 | 0.0 | at most 1 | model | model | this release |
| Relock after a 10 µs hold, reference cycles | 0 | 0 | 0 | at most 8 at ss | model | model | this release |
| Peak error through the 0 to 105 °C ramp | 0.0069 UI | 0.0069 UI | 0.0123 UI | at most 0.25 UI | model | model and RTL | this release |
| Lock drops during the ramp | 0 | 0 | 0 | 0 | model | model and RTL | this release |
| Band steps during the ramp | 0 | 0 | 0 | at least 1 | model | model and RTL | this release |
| Least distance of the lock point from a threshold | 39.8 mV | 47.9 mV | 38.4 mV | at least 18 mV (project) | model | model | this release |
| Wrong first corrections after release, of 108 cases | 0 | 0 | 0 | 0 | release | schematic | this release |
| Narrowest high spine pulse while spine_en changes | 156.4 ps | 156.4 ps | 157.0 ps | at least 125 ps | gate | schematic | CI-2 |
| Narrowest low spine pulse while spine_en changes | 156.1 ps | 155.7 ps | 155.5 ps | at least 125 ps | gate | schematic | CI-2 |
| Lowest spine pulse peak while spine_en changes | 0.708 V | 0.671 V | 0.744 V | at least 0.63 V | gate | schematic | CI-2 |
| Lowest spine duty over 20 mismatch seeds, 2.0 and 3.2 GHz | 45.19% | 45.33% | 45.77% | at least 45% | duty | schematic | CI-2 |
| Highest spine duty over 20 mismatch seeds | 53.48% | 53.52% | 53.41% | at most 55% | duty | schematic | CI-2 |
| Static phase error over 20 mismatch seeds, with half the duty error |  | 63.3 ps |  | at most 12 ps at ss (6 ps stretch) | offset | schematic | this release |
| Added rms jitter, 1 MHz to 1.6 GHz at 3.2 GHz | 0.74 ps | 0.73 ps | 0.66 ps | at most 2.5 ps | noise | estimate from schematic | this release |
| Narrowest fine lock half window over 20 mismatch seeds, 3.2 GHz | 18.96 ps | 22.02 ps | 17.97 ps | at least 15 ps (project) | lockdet | schematic | this release |
| Narrowest coarse half window against the widest fine one | 2.107 | 2.044 | 2.150 | at least 2 (project) | lockdet | schematic | this release |

The logic bench (RTL around the model, parameter sets for tt, ss and ff typed in from schematic block runs) gives 1 failure in 20 cases (`signoff sim signoff/deskew.toml logic` of this release): a reference faster than band 0's trial start (6.0 GHz at tt) is acquired at 2T and reads as locked, so `cal_fail` is not set. The reset test found 0 unknown outputs in CI-2. The three planted faults (swapped pump inputs, the filter capacitor left at 1 pF, drift tracking without blanking) were caught in CI-2. The ramp takes no band step at any corner, because the line's delay moves by under 15 ps over temperature near the lock points that the search leaves. The stretch rows are missed: lock within 16 cycles at typical (20 cycles, model) and static phase error within 6 ps (63.3 ps, schematic).

The duty, offset, noise and lockdet benches run their 20 mismatch seeds (σVt = 15 mV on every device) in one process each, one ngspice thread a run. Duty, jitter and both lock-window rows are met at every corner. The static phase error with mismatch is 63.3 ps at ss against 12 ps, although the nominal detector-and-pump zero is −0.12 ps: mismatch in the bias mirrors and the pump's sources unbalances the up and down currents. It stays in `signoff/pending` with its three recorded repairs (`doc/failures.rst`). The jitter is an estimate from `.noise` at the cycle's bias points and simulated impulse sensitivities, never from a noiseless transient.

With every local net's wire load doubled to 0.3 fF (`make wireloads`, runs in `build/wire/`, schematic), the line at ss no longer reaches the 312.5 ps period of 3.2 GHz (band 0's short end moves from 289 ps to 394 ps), so no bench that needs a 3.2 GHz lock point has a figure at ss. The release held its first sign in every case at every corner with doubled loads once the detector's pulse-ending devices and the release latch were widened, and the lock detector's windows move by about 1 ps since its resistor stages were given MOS capacitors. The datasheet's table (`doc/wireloads.rst`, generated with `doc/wireloads.csv` by `bench/wireloads.py`) gives every row's figure and margin at 0.15 fF and 0.3 fF. The crossings of corner, temperature, supply and passives (`make crossings`, `doc/crossings.csv`) are in the datasheet, failures too.

CI-2 took 3109 s (52 minutes) on 8 cores and ended with `SIGNOFF FAIL`, only because the model bench at ss stopped on a file race in the bench script that was repaired after it. CI-3, the whole `bash .ci/run` of this release's circuits and benches on a clean clone with an empty HOME, ended with exit status 0 and `SIGNOFF OPEN` in 2956 s (49 minutes): the spec stage took 2257 s, every failed row is in `signoff/pending`, and the three planted faults were caught in 674 s. Its figures equal those of the `signoff sim` runs in the table. The lockdet bench adds about 9 CPU minutes a corner. The longest parts are the model bench (13 to 21 CPU minutes a corner, in four worker processes), the loop bench (15 to 18 minutes a corner), the offset bench (26 CPU minutes in three threads) and the planted filter fault, which reruns the model bench at tt, so CI is well over the 30 minutes that the plan aims at. The lock transient at tt in `doc/plots/lock_tt.png`, the tuning curves in `doc/plots/tuning_curves.png` and the phase noise by source in `doc/plots/phase_noise.png` are drawn from the `signoff sim` runs of the loop, model and noise benches of this release.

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
