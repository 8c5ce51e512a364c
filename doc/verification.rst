Verification record
===================

This record keeps the run times and the moves of figures between releases. The characteristics themselves are in the datasheet, and the design failures in ``doc/failures.rst``.

Whole CI
--------

CI runs ``bash .ci/run`` on a clean clone with an empty HOME. It builds the Python environment, runs the unit tests and then ``signoff run signoff/deskew.toml``, which runs every bench at tt, ss and ff and plants each fault in a copy of the project. The project allows 160 CPU minutes and 30 minutes on 8 cores, so that a machine of 2 cores still finishes inside CI's two hours.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Wall time
     - CPU time
     - Verdict
   * - CI-5
     - 9c54c84
     - 40 min
     - 250.1 min
     - ``SIGNOFF OPEN``, 4 of 4 faults caught
   * - CI-7
     - f29b71c
     - 24 min 27 s
     - 122.3 min
     - ``SIGNOFF OPEN``, 5 of 5 faults caught
   * - CI-8
     - 47267cb
     - 28 min 25 s
     - 139.2 min
     - ``SIGNOFF OPEN``, 5 of 5 faults caught, the same figures as CI-7
   * - CI-9
     - f9fc9ae
     - 29 min 35 s
     - 149.3 min
     - ``SIGNOFF OPEN``, 44 of 48 spec items, 5 of 5 faults caught
   * - CI-10
     - 844e248
     - 32 min 18 s
     - 155.3 min
     - ``SIGNOFF OPEN``, 44 of 48 spec items, 5 of 5 faults caught; over the 30 minutes
   * - CI-11
     - 39f2b0d
     - 23 min 38 s
     - 151.3 min
     - ``SIGNOFF OPEN``, 44 of 48 spec items, 5 of 5 faults caught, every spec figure equal to CI-10's
   * - CI-12
     - 10d1b36
     - 25 min 27 s
     - 162.9 min
     - ``SIGNOFF OPEN``, 44 of 48 spec items, 5 of 5 faults caught, every spec figure equal to CI-11's; over the 160 CPU minutes

CI-10 ran the benches of CI-9 (its commit changed documents and one comment). Its spec stage took 1243 s and its faults stage 656 s. The spec stage starts the benches of the specification's rows first and then the project's own rows in file order, so the lock detector bench, the longest of the project's (460 to 505 s a corner), started last, at 734 s. In the faults stage ``swapped_up_dn`` runs the release row at tt, ss and ff in turn, and took 654 s while the other faults were done by 366 s. For CI-11 the release bench runs its 108 one-case decks three at a time (``--jobs 3``), each thread with its own copy of the setup and each run charged its own CPU time when it is reaped, and the lock detector block heads the project's rows in ``signoff/deskew.toml``. The spec stage then took 1054 s, with the lock detector bench from 541 s to 1054 s, and the faults stage 323 s, set by the flow's fault (321 s); ``swapped_up_dn`` took 186 s. CI-12 ran the code of CI-11 with one unit test changed: its spec stage took 1155 s and its faults stage 338 s, and every bench read 5% to 20% more CPU than in CI-11 (the closed loop 462 / 442 / 499 s against 437 / 399 / 461 s, the model bench 624 / 434 / 603 s against 601 / 422 / 554 s), which took the whole check to 162.9 CPU minutes, over the 160 allowed.

CI-6, on the commit before CI-7, took 23 min 7 s and 116.4 CPU minutes, caught 5 of 5 faults and ended ``SIGNOFF FAIL``: the noise bench at ff stopped in its kick linearity check and the range bench with doubled wires at ss in its stall run. Both are described in ``doc/failures.rst`` and were repaired before CI-7.

CPU time by bench
-----------------

Each bench prints its own CPU time, which includes its ngspice runs. The figures are CPU seconds at tt / ss / ff. The gate deck's figures for CI-9 and CI-11 are ngspice's analysis time, which its log gives. CPU time on this machine moves by 20% to 50% with the load of other runs, so compare large changes only.

.. list-table::
   :header-rows: 1

   * - Bench
     - CI-5
     - CI-7
     - CI-9
     - CI-11
   * - model
     - 940 / 670 / 892
     - 447 / 338 / 419
     - 533 / 379 / 499
     - 601 / 422 / 554
   * - loop
     - 634 / 583 / 670
     - 326 / 310 / 363
     - 385 / 368 / 404
     - 437 / 399 / 461
   * - lockdet
     - 657 / 634 / 682
     - 352 / 368 / 392
     - 416 / 449 / 489
     - 396 / 388 / 426
   * - gate
     - about 500 at each corner
     - 105 / 99 / 111 (transient only)
     - 147 / 150 / 155 (ngspice analysis time)
     - 123 / 110 / 122 (ngspice analysis time)
   * - offset (ss)
     - 850
     - 448
     - 534
     - 567
   * - range
     - 264 / 215 / 392
     - 80 / 66 / 121
     - 88 / 76 / 159, and 142 at ff, 105 °C
     - 102 / 92 / 166, and 135 at ff, 105 °C
   * - range_wire (ss, ff)
     - 214 / 361
     - 61 / 103
     - 63 / 149
     - 65 / 131
   * - duty
     - 239 / 235 / 262
     - 104 / 94 / 101
     - 113 / 112 / 116
     - 117 / 117 / 134
   * - noise
     - 228 / 207 / 268
     - 115 / 97 / 118
     - 139 / 104 / 145
     - 148 / 128 / 151
   * - release
     - 156 / 153 / 152
     - 133 / 136 / 133
     - 196 / 198 / 201
     - 164 / 175 / 172, three decks at a time
   * - pump_match
     - 57 / 184 / 47
     - 10 / 8 / 8
     - 10 / 11 / 11
     - 9 / 8 / 8
   * - pump
     - 128 / stopped at its 10-minute limit / 96
     - 21 / 18 / 16
     - 31 / 27 / 41
     - 24 / 21 / 33
   * - logic (no corners)
     - 66
     - 72
     - 80
     - 87
   * - flow (no corners)
     - not built
     - 223
     - 298
     - 260
   * - faults, wall time of the whole check
     - not recorded by bench
     - 454 s for five faults: release at three corners, the model bench at tt, the logic case, the matching bench at three corners and the flow
     - 511 s for the same five faults
     - 323 s for the same five faults, ``swapped_up_dn`` 186 s

Most of the cut came from writing every group of repeated devices as one instance with ``m``: the analog top fell from 1,197 devices to 767, the line stage from 26 to 7, the window comparators from 196 to 64 and the matched pump from 310 to 59. The benches were then shortened where no figure moved by more than its solver noise (0.1 ps, 0.1 mV, 1%, 0.001 for a gain):

- the gate deck takes its sixteen enable phases in turn on one path a frequency, four line cycles apart, in place of eight paths;
- the lockdet bench halves each window edge and flip time within a reach of the value expected, and each seed's copy of the detector is read only by its own decks;
- the model bench's preset deck runs at steps of up to 10 ps with a 4 ps and a 2 ps retry, its transfer starts after 50 ps, and the loop model's slot is computed inline (2.5 million outputs are bit-identical);
- the range bench's band ramps run without a hold and reuse the half span's comparator decisions;
- the offset bench reads its line splits on the duty bench's shorter runs;
- the pump bench's leakage deck starts the comparators' latches reset.

The release bench stays above its share of 100 s a corner, and since CI-11 runs three decks at a time, which shortens its wall time but not its CPU time. Its cases already stop 10 ps after their first correction, and at 3 or 4 ps steps a fifth to a third of them stop at the 50 Ω input nodes and run again at 1 ps, which costs more. The lockdet bench stays above its share of 200 s, since each seed already takes about four runs of four cycles at the 2 ps step that its windows need.

Figures that moved
------------------

Every nominal figure of CI-7 that moved by more than its solver noise from CI-5 is listed here with its cause. The figures are from CI-7 (schematic, and model where the bench is ``model``).

Seeded figures take new draws, because a multiplied instance has one draw of σ/√m in place of m draws of σ:

- lowest and highest spine duty, before the duty repair: 43.67% and 52.81% at tt (``signoff sim`` run on the multiplied netlists), against 45.78% and 51.93% in CI-5;
- static phase error at ss: 62.5 ps against 77.4 ps, with the pump and bias part 28.2 ps against 21.0 ps;
- matched pump current spread at tt: 85.1% against 95.5%;
- lock windows: narrowest fine half window 18.84 / 21.86 / 17.84 ps against 19.18 / 21.72 / 17.91 ps, coarse ratio 2.099 / 2.016 / 2.148 against 2.109 / 2.042 / 2.178;
- figures at the comparators' worst trip points: preset overlap 46.8 / 47.4 / 35.7 ps against 44.9 / 46.8 / 34.2 ps, band 0's short end 162.0 / 244.9 / 112.7 ps against 162.4 / 245.6 / 113.1 ps, and the doubled-wire short end at ss 258.6 ps against 259.5 ps.

The duty repair changed the spine driver's gate, which moves the output path's edges and so the lock points:

- loop lock from the preset 13 / 10 / 15 cycles against 12 / 9 / 14, held error 12.9 / 10.8 / 14.6 ps against 12.6 / 12.8 / 14.4 ps, settled mean −1.1 / −0.5 / −2.5 ps against 1.3 / 2.6 / −0.2 ps, ripple 0.70 / 0.42 / 0.90 ps against 0.64 / 0.47 / 0.55 ps;
- model against transistors after the phase step 5.7 / 5.3 / 3.7% against 14.2 / 15.9 / 10.8%, and over the lock transient 15.8 / 22.6 / 40.6% against 9.4 / 31.0 / 34.4%;
- at ff the model's search now takes band 4 for 3.2 GHz, where g is 0.204 (0.175 in band 3 in CI-5); the gain row is set at tt, where g is 0.155 as before, and the largest 2g at ff is 0.442;
- the line gain at the range bench's 3.2 GHz lock point is 0.90 / 0.98 / 0.85 ps/mV, and the lock point's distance from a threshold 39.2 / 40.1 / 44.7 mV against 40.4 / 39.2 / 40.5 mV;
- harm margins 8.75 / 12.53 / 6.95 ps against 9.56 / 14.46 / 7.86 ps;
- the gate's narrowest high and low pulses 159.8 / 157.3 / 160.3 ps and 152.5 / 155.1 / 151.9 ps against 154.3 / 148.8 / 156.3 ps and 158.0 / 163.6 / 156.0 ps, since the driver's high pulses widened and its low pulses narrowed as the duty was centred.

Other causes:

- the matched pump's power-up shift at ss is −0.01 ps against 0.16 ps, since its pulse decks now converge at the default current tolerance (CI-5 read them at 0.1 nA);
- the matched pump's leakage at ss is 0.35 nA, measured for the first time without node shunts, and its headroom at ss −0.98%;
- the added jitter is 0.51 / 0.53 / 0.46 ps against 0.50 / 0.52 / 0.45 ps, from the driver change and the noise bench's 1 ps steps.

Figures that moved in CI-9
--------------------------

CI-9 is the first whole run after the window's low end moved from 0.32 to 0.29 of vdd and ``vth_lm`` from 0.36 to 0.33 (``doc/failures.rst``, slowest band short at ff, 105 °C). The line, the detector, the pump and the lock detector are unchanged. Each figure is CI-7 → CI-9 at tt / ss / ff (schematic, and model where the bench is ``model``):

- longest loop delay, slowest band used at 2.0 GHz: 616.8 / 654.4 / 552.5 → 534.2 / 674.0 / 566.4 ps; the range bench now goes on to the first band that reaches 512 ps at the margin level, which is band 3 at tt (band 4 before), band 2 at ss and band 7 at ff;
- least band overlap: 43.7 / 36.1 / 49.8 → 44.9 / 37.9 / 51.1%, and least preset overlap 46.8 / 47.4 / 35.7 → 56.1 / 62.4 / 43.2 ps, since every band's long end moved out;
- the slowest band's delay at ``vth_lm`` with the worst trip point, new: 516.8 / 646.9 / 544.7 ps and 521.3 ps at ff, 105 °C (484.8 ps there with the old levels, hand run);
- longest delay with doubled wires at ff: 557.2 → 570.9 ps;
- line gain at the 3.2 GHz lock point: 0.90 / 0.98 / 0.85 → 0.96 / 0.98 / 0.93 ps/mV, a fit over ramp samples that now start lower;
- the model's gain at 3.2 GHz: 0.155 / 0.176 / 0.204 → 0.165 / 0.186 / 0.181, and its largest 2g 0.553 / 0.655 / 0.442 → 0.536 / 0.653 / 0.437; the model's tuning grid moved with the levels (0.29, 0.33, 0.37, ... of vdd in place of 0.32, 0.36, 0.40, ...), which changes the slope that it interpolates at the lock point, and at ff 3.2 GHz is back in band 3;
- model against transistors after the step: 5.7 / 5.3 / 3.7 → 4.8 / 5.6 / 5.4%, and over the lock transient 15.8 / 22.6 / 40.6 → 14.3 / 23.1 / 40.1%;
- least lock-point distance from a threshold: 39.2 / 40.1 / 44.7 → 45.5 / 44.8 / 40.5 mV;
- lowest spine duty: 47.70 / 48.33 / 47.48 → 47.20 / 47.45 / 47.43%, as the duty bench's 2.0 GHz lock points now lie lower;
- static phase error at ss: 62.5 → 66.2 ps, at the ``vth_lm`` end, which is now 219.5 mV in place of 239.4 mV;
- matched pump's acquisition shift: −2.93 / −3.69 / −3.04 → −3.12 / −3.77 / −3.10 ps, since its acquisition spans the wider window.

The loop, lockdet, gate, release, noise and other pump figures are within solver noise of CI-7. CI-9 took 149.3 CPU minutes against CI-8's 139.2 for the same benches and the range bench's new run at ff, 105 °C (142 CPU s); most benches read 10% to 30% more CPU than in CI-7, as CPU time moves with the machine's load.
