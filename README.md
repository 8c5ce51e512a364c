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

RESULTS

## Set-up

The project needs the `signoff` command (the project's sign-off tool), ngspice 45 with OSDI, and the ASAP7 kit under `PDK_ROOT`. Only `SIGNOFF PASS`, the last line of `signoff run`, means that the design is signed off.

```
make lock     # closed loop at typical on transistors; prints lock_cycles, settled_error_ps, power_mw
make test     # unit tests, then signoff run signoff/deskew.toml
```

`make` makes a Python virtual environment in `.venv` from `requirements.txt` on first use. `make bench-NAME CORNER=ss` runs the block deck `bench/tb_NAME.sp` by hand, and `make plots` redraws the lock transient from the last loop run.
