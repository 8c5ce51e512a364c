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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the ASAP7 models by the benches of `signoff/deskew.toml` in one `signoff run` of this release. The loop bench runs the whole transistor deck at 3.2 GHz from the preset, with the logic's outputs driven from bench sources, through lock, a phase step of 0.1 UI at cycle 50, and on to cycle 80.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Band chosen by the bench's line measurement | 1 | 0 | 3 | | loop |
| Lock from the preset, reference cycles to \|delay − T\| < 15 ps | 5 | 4 | 5 | at most 40 | loop |
| Largest \|delay − T\| once locked, before the step | 10.8 ps | 13.8 ps | 8.3 ps | at most 15 ps | loop |
| Peak error after the 0.1 UI step (31.25 ps) | 24.4 ps | 25.4 ps | 27.0 ps | | loop |
| Power of the analog blocks in lock | 0.384 mW | 0.339 mW | 0.459 mW | at most 2 mW at tt | loop |
| CPU time of the loop bench (one thread) | 686 s | 697 s | 701 s | plan: 20 min a corner | loop |
| First corrections of the wrong sign after release, of 144 cases | 0 | | | 0 | release |
| Narrowest spine pulse, high and low, while `spine_en` changes | 156.1 ps, 156.2 ps | | | at least 125 ps | gate |
| Lowest spine pulse peak while `spine_en` changes | 0.708 V | | | at least 0.63 V | gate |

The lock transient at tt is in `doc/plots/lock_tt.png`, made by `bench/plot_lock.py` from the loop bench's `loop_errors.csv`. The loop settles to a small positive error with a three-cycle ripple of about 7 ps, which is most likely the pump's residual imbalance on short pulses (equal 20 ps pulses leave 9% of one pulse's charge at tt). A whole `bash .ci/run` on a clean clone took about 17 minutes of wall time on 8 cores, with the same loop figures and loop CPU times of 614 s (tt), 599 s (ss) and 636 s (ff). The three loop runs and the planted fault's rerun of the release bench are its longest parts.

![Lock at 3.2 GHz, tt](doc/plots/lock_tt.png)

What is not met or not built yet is listed in `signoff/pending`, which CI prints. The datasheet is `doc/datasheet.rst`, the design review `doc/design_review.rst`, and the design failures met so far `doc/failures.rst`.

## Set-up

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with OSDI, and the ASAP7 kit under `PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means that the design is signed off.

```
make lock     # closed loop at typical on transistors; prints lock_cycles, settled_error_ps, power_mw
make test     # unit tests, then signoff run signoff/deskew.toml
```

`make` makes a Python virtual environment in `.venv` from `requirements.txt` on first use. `make bench-NAME CORNER=ss` runs the block deck `bench/tb_NAME.sp` by hand, and `make plots` redraws the lock transient from the last loop run.
