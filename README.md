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

The figures below come from CI-9, the whole `bash .ci/run` (`signoff run signoff/deskew.toml`) of this release on a clean clone with an empty HOME, on commit f9fc9ae. CI-11, the same check on commit 39f2b0d, after changes to the documents and to the order in which the release bench runs its decks, gave every one of these figures again. Range, loop, lockdet, release, gate, duty, offset, noise and pump figures are from the transistor schematics in ngspice 45 with the ASAP7 models (no analog block is drawn, so none is from an extracted layout). Model figures are from the sampled loop model fitted to the block benches of the same corner at 0 °C, at the corner's temperature and at 105 °C, and the ramp runs the RTL in Icarus around that model. The loop bench runs the whole transistor deck at 3.2 GHz from the preset, with the logic's outputs driven from bench sources, through lock, a phase step of 0.1 UI at cycle 50, and on to the 20th cycle after it, and compares the model with it cycle by cycle. The flow figures are from the controller's routed and extracted layout.

| Figure | tt | ss | ff | Limit | Bench | Kind |
|---|---|---|---|---|---|---|
| Shortest loop delay, band 0 at its short end, 3.2 GHz | 162.0 ps | 244.9 ps | 112.7 ps | at most 312.5 ps | range | schematic |
| Longest loop delay, slowest band used at 2.0 GHz | 534.2 ps | 674.0 ps | 566.4 ps | at least 500 ps | range | schematic |
| Least overlap of adjacent bands | 44.9% | 37.9% | 51.1% | at least 10% | range | schematic |
| Least preset overlap (band k+1 at vpre_s against band k at vth_lm) | 56.1 ps | 62.4 ps | 43.2 ps | above 0 (project) | range | schematic |
| Slowest band used at 2.0 GHz at vth_lm, low comparator's worst trip point | 516.8 ps | 646.9 ps | 544.7 ps (521.3 ps at 105 °C) | at least 512 ps, and at ff, 105 °C (project) | range | schematic |
| Line gain at the 3.2 GHz lock point | 0.96 ps/mV | 0.98 ps/mV | 0.93 ps/mV |  | range | schematic |
| Shortest loop delay with every wire load doubled to 0.3 fF |  | 258.6 ps |  | at most 297 ps (project) | range_wire | schematic |
| Longest loop delay with every wire load doubled |  |  | 570.9 ps | at least 525 ps (project) | range_wire | schematic |
| Band that 3.2 GHz uses | 1 | 0 | 3 |  | loop | schematic |
| Lock from the preset at 3.2 GHz, reference cycles | 13 | 10 | 15 | at most 40 | loop | schematic |
| Largest \|fb − ref\| at the detector's inputs once locked, before the step | 12.9 ps | 10.8 ps | 14.6 ps | at most 15 ps | loop | schematic |
| Settled mean of fb − ref at the detector's inputs | −1.1 ps | −0.5 ps | −2.5 ps |  | loop | schematic |
| Lock ripple, peak to peak over 20 cycles | 0.70 ps | 0.42 ps | 0.90 ps | at most 2 ps (project) | loop | schematic |
| Power of the analog blocks in lock | 0.877 mW | 0.781 mW | 1.084 mW | at most 2 mW at tt | loop | schematic |
| Model against transistors, 20 cycles after a 0.1 UI step | 4.8% | 5.6% | 5.4% | at most 20% | loop | model and schematic |
| Model against transistors, lock transient from the arm | 14.3% | 23.1% | 40.1% |  | loop | model and schematic |
| Lock from the sequencer's preset, worst of 2.0, 2.6 and 3.2 GHz | 19 | 19 | 21 | at most 32 (16 at tt, stretch) | model | model |
| Loop gain g at 3.2 GHz, largest slope of the transfer | 0.165 | 0.186 | 0.181 | 0.118 to 0.196 at tt | model | model |
| Largest 2g over bands, 2.0 to 3.2 GHz and vctrl | 0.536 | 0.653 | 0.437 | below 1 | model | model |
| Closed form against model at π/20 and π/10, points | 0.0 | 0.0 | 0.0 | at most 1 | model | model |
| Relock after a 10 µs hold, reference cycles | 0 | 0 | 0 | at most 8 at ss | model | model |
| Peak error through the 0 to 105 °C ramp | 0.0108 UI | 0.0049 UI | 0.0155 UI | at most 0.25 UI | model | model and RTL |
| Lock drops during the ramp | 0 | 0 | 0 | 0 | model | model and RTL |
| Band steps during the ramp | 0 | 0 | 0 | at least 1 | model | model and RTL |
| Least distance of the lock point from a threshold | 45.5 mV | 44.8 mV | 40.5 mV | at least 18 mV (project) | model | model |
| Wrong first corrections after release, of 108 cases | 0 | 0 | 0 | 0 | release | schematic |
| Narrowest high spine pulse while spine_en changes | 159.8 ps | 157.3 ps | 160.3 ps | at least 125 ps | gate | schematic |
| Narrowest low spine pulse while spine_en changes | 152.5 ps | 155.1 ps | 151.9 ps | at least 125 ps | gate | schematic |
| Lowest spine pulse peak while spine_en changes | 0.707 V | 0.671 V | 0.743 V | at least 0.63 V | gate | schematic |
| Lowest spine duty over 20 mismatch seeds, 2.0 and 3.2 GHz | 47.20% | 47.45% | 47.43% | at least 45% | duty | schematic |
| Highest spine duty over 20 mismatch seeds | 53.00% | 52.69% | 52.65% | at most 55% | duty | schematic |
| Static phase error over 20 mismatch seeds, with half the duty error |  | 66.2 ps |  | at most 12 ps at ss (6 ps stretch) | offset | schematic |
| Added rms jitter, 1 MHz to 1.6 GHz at 3.2 GHz | 0.51 ps | 0.53 ps | 0.46 ps | at most 2.5 ps | noise | estimate from schematic |
| Matched pump: zero shift after power-up | −0.04 ps | −0.01 ps | 0.03 ps | within ±1 ps (project) | pump_match | schematic |
| Matched pump: zero shift after a step from band 0 to band 7 | −0.54 ps | 0.50 ps | −0.69 ps | within ±1 ps (project) | pump_match | schematic |
| Matched pump: zero shift after a 10 µs hold | −0.03 ps | −0.01 ps | 0.04 ps | within ±1 ps (project) | pump_match | schematic |
| Matched pump: zero shift after a full-window acquisition | −3.12 ps | −3.77 ps | −3.10 ps | within ±1 ps (project) | pump | schematic |
| Matched pump: up against down current at the window ends, worse end | 0.32% | −0.98% | 0.21% | within ±5% at ss (project) | pump | schematic |
| Matched pump: current spread, 3σ over 20 seeds | 85.1% |  |  | at most 25% at tt (project) | pump | schematic |
| Matched pump: whole vctrl net's leakage in hold, worse window end |  | 0.35 nA |  | at most 5 nA at ss (project) | pump | schematic |
| Narrowest fine lock half window over 20 mismatch seeds, 3.2 GHz | 18.84 ps | 21.86 ps | 17.84 ps | at least 15 ps (project) | lockdet | schematic |
| Narrowest coarse half window against the widest fine one | 2.099 | 2.016 | 2.148 | at least 2 (project) | lockdet | schematic |
| Least harm sampler margin, on T with the fine window's error either way and on 2T | 8.75 ps | 12.54 ps | 6.99 ps | at least 5 ps (project) | lockdet | schematic |

The two loop rows of `fb` − `ref` are read between the receivers' outputs, which are the detector's inputs. At the pins the spine leads `ref_in` by a further few picoseconds, because the feedback receiver sees the spine's slower edge; no bench measures this part, and the static phase error figure does not include it.

| Logic figure | Value | Limit | Bench | Kind |
|---|---|---|---|---|
| Failed cases of the logic bench | 0 of 28 | 0 | logic | model and RTL |
| Unknown outputs after reset | 0 | 0 | reset | RTL |
| Worst setup slack, slow and fast corners, 5% derate, 400 MHz | 1222.4 ps | at least 0 | flow | extracted layout |
| Worst hold slack, slow and fast corners, 5% derate | 25.4 ps | at least 0 | flow | extracted layout |
| Routing violations | 0 | 0 | flow | layout |
| Cells, fill and taps aside | 811 |  | flow | layout |
| Power of the logic at 400 MHz, OpenSTA's default activity | 0.096 mW | at most 2 mW | flow | extracted layout |
| Analog and logic power together at tt | 0.973 mW | at most 2 mW | loop and flow | schematic and extracted layout |

At 0.735 V the line is faster hot than cold near the window's low end, so at ff, 105 °C the slowest band reached only 484.8 ps at `vth_lm` with the low comparator's worst trip point, and a 2.0 GHz search could set `cal_fail` on a good die. The window's low end now sits at 0.29 of vdd and `vth_lm` at 0.33 (0.32 and 0.36 before), where the line's always-on footers carry most of the fall, and band 7 reaches 521.3 ps there (the row at ff, 105 °C above). The line itself is unchanged; seven resizings of its loads were tried first and each broke another row (`doc/failures.rst`). The move widened the band overlaps, and the model and loop figures moved by a few percent, since the model's tuning grid follows the new levels (`doc/verification.rst` lists the moves).

The controller goes through the stock OpenROAD flow for asap7 (`make flow`) and meets its timing with positive slack at the slow and fast corners. The flow's own `make lvs` fails as installed, so LVS is not run on the controller. All 28 logic cases pass, and the reset test finds 0 unknown outputs. In CI-9 and CI-11 all five planted faults were caught: `swapped_up_dn` by release_first_sign, `filter_capacitor_1p` by gain_typical, `drift_no_blanking` by its step-sequence case, `matching_sense_swapped` by the matched pump's power-up row, and `clock_period_in_ns`, a 400 MHz period written in ns in the controller's SDC, by logic_setup_slack.

The current-matched pump (`cp_matched` with `bias_banded`) has two benches in the sign-off and is not in the loop yet. It meets its power-up, hold, band-step, headroom and leakage rows at every corner where they are set. The pump bench at ss now finishes in about 20 CPU s, since its leakage deck starts the comparators' latches reset and no longer hangs a 1 GΩ shunt on every node, which had read 7.3 nA where the net draws 0.35 nA. A full-window acquisition still moves the zero by about 3 ps, and the current spread is 85.1% at tt. These rows are listed.

The static phase error with mismatch is 66.2 ps at ss at the `vth_lm` end against 12 ps, with the landed band-weighted pump (62.5 ps with `vth_lm` at 0.36 of vdd). The pump and bias part reaches 28.2 ps, half the line's duty split 4.7 ps, the detector's part 3.8 ps and the receivers' 0.7 ps (offset bench, CI-9). The offset bench drives both receivers from like 50 Ω sources. At the pins the spine leads `ref_in` by a further few picoseconds, because the feedback receiver sees the spine's slower edge; no bench measures this part, and the static phase error figure does not include it. The jitter estimate is white-dominated, since the kit's cards carry no flicker parameters.

CI-11 took 23 min 38 s on 8 cores and 151.3 CPU minutes (149.5 min user and 1.9 min system, under `time`) and ended with `SIGNOFF OPEN`, every failing item on the pending list. That is within the 160 CPU minutes and 30 minutes that the project allows. CI-10, on the commit before it, with the benches of CI-9, took 32 min 18 s and 155.3 CPU minutes, over the 30 minutes: the fault that swaps up and down waited on the release bench at three corners in turn, 108 one-case decks each, and the lock detector bench, the longest of the project's own rows, started last. The release bench now runs its decks three at a time, and the lock detector bench is the first of the project's rows. CPU time on this machine moves with its load (CI-7 took 122.3 CPU minutes and CI-9 149.3 for nearly the same work), so the 8.7 CPU minutes left at CI-11 are a thin margin. CI-12, the same check on commit 10d1b36, whose code differs from CI-11's only in a unit test, gave every figure again and took 25 min 27 s but 162.9 CPU minutes (161.0 min user and 1.9 min system), over the 160 CPU minutes: every bench read 5% to 20% more CPU than in CI-11. The CPU limit is listed in `signoff/pending` until the benches take less work. Each bench's CPU time at each corner is in `doc/verification.rst`.

![Lock at 3.2 GHz, tt](doc/plots/lock_tt.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`, the loop model's guide `doc/model.rst`, the design review `doc/design_review.rst`, the run times and the figures that moved between releases `doc/verification.rst`, and the design failures met so far `doc/failures.rst`.

## Set-up

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with OSDI, the ASAP7 kit under `PDK_ROOT`, Icarus Verilog 13 for the controller's benches (cocotb comes from PyPI), and OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME` for the controller's layout. Only `SIGNOFF PASS`, the last line of `signoff run`, means that the design is signed off.

```
make lock     # closed loop at typical on transistors, compared with the model
make model    # loop model from the block benches at typical
make logic    # controller in Icarus around the model
make flow     # controller through the stock asap7 flow, timed at its slow and fast corners
make test     # unit tests, then signoff run signoff/deskew.toml
```

`make` makes a Python virtual environment in `.venv` from `requirements.txt` on first use. `make bench-NAME CORNER=ss` runs the block deck `bench/tb_NAME.sp` by hand, and `make plots` redraws the lock transient and the tuning curves from the last `make lock` and `make model` runs (`CORNER=ss` and so on for the other corners).
