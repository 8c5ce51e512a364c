Design review
=============

The plan was reviewed before any circuit was designed. Each finding below has the case that fails, its severity, the fix now in the design, and the test or run that covers it. A second reading of the plan added the cases S1 to S5, the first closed loop on transistors the findings L1 to L8, a review of the revised plan V1 to V6, the reviews of the matched pump and of its revision P1 to P7 and X1 to X4, and a check of the operating range F1. A row that is not met stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - R1
     - ``arm`` comes from the logic clock, so a detector released between an ``fb`` edge and the next ``ref`` edge pairs the wrong edges. At ss, 2.0 GHz, band 0 and a start delay of 290 ps the NET gives UP every cycle, ``vctrl`` leaves through the short-delay edge and ``cal_fail`` is set on a good part.
     - serious
     - ``pd_release`` retimes ``arm`` in the reference domain: the PET is released on a falling ``ref`` edge and the NET on the rising edge after it.
     - Release bench (``release_first_sign``): det_pd at 2.0, 2.6 and 3.2 GHz, both release modes and late ``gate_on``, 108 cases at every corner. Met, and met with the wire loads doubled to 0.3 fF once the PET's pulse-ending devices and the release latch's enable pull-up were widened. The relock row runs in the model at ss.
   * - R2
     - Drift tracking acts on comparator samples taken before its own band step, steps two or three bands and hunts.
     - serious
     - After a step or preset both comparators are ignored until fresh samples arrive and the loop has settled. A new step needs both to read inside first.
     - Logic-bench cases ``one_step_per_crossing`` and ``step_sequence_short_edge`` pass, and the planted fault ``drift_no_blanking`` is caught by them. The ramp takes no band step (``ramp_band_steps`` listed).
   * - R3
     - A comparator of single devices has an offset near the band overlap, so good dice fail the search or start a trial above T.
     - serious
     - Repeated input devices in ``wcomp``, and the overlap row measured at the comparators' worst trip points.
     - Range bench with the trip points of 20 seeds at every corner. Met, with the lower comparator's 3σ at 11.6 mV against 15.1 mV at ss.
   * - R4
     - The 2.0 GHz band has about twice the line gain of the 3.2 GHz band, so 2g exceeds 1 at ff.
     - serious
     - ``cp`` takes the band code and switches binary-weighted legs, so the pump current falls as the band's delay grows.
     - Model row ``gain_bound`` over every measured band, 2.0 to 3.2 GHz and ``vctrl`` from 0 V to ``vth_hi``.
   * - R5
     - Levels made as a current times a resistor drift by up to a third over process and temperature, and a preset from a resistor tap is too slow.
     - serious
     - Levels come from a resistor divider of ``vdd``. The presets are buffered and lie inside the thresholds.
     - Pump bench at ss, 105 °C: up against down is −8.9% at ``vth_hi`` and +9.6% at ``vth_lo``, listed as ``pump_headroom_ss``. The model carries the measured preset settling.
   * - R6
     - Pump mismatch times the reset overlap exceeds the static-error budget.
     - serious
     - At least eight repeated instances of each matched pump device, and a reset overlap of at most 20 ps.
     - Offset bench (``static_phase_error``), 20 seeds at ss: 63.3 ps worst against 12 ps, not met and listed, with the bias and pump mismatch as the main share (see the design failures). The reset overlap is 28 ps at ss, over its 20 ps budget (listed as ``detector_reset_overlap_ss``).
   * - R7
     - Footer mismatch moves rising and falling edges apart, which breaks the duty row and adds half the duty error to the static error.
     - serious
     - The line is starved lightly and its range set by bands. Each footer is six one-fin devices and each pull-down four, so a threshold error moves an edge a sixth as much.
     - Duty bench (``duty_low``, ``duty_high``), 20 seeds at every corner: 45.2% to 53.5% at tt, met at every corner in hand runs. The offset bench adds half the duty error, 6.3 ps at ss.
   * - R8
     - One lock window can't both assert at the allowed static error and hold through jitter.
     - serious
     - Two windows in ``lockdet``: a fine window to assert and a coarse window at least twice as wide to drop.
     - ``ramp_lock_held`` at every corner, and the lockdet bench's rows ``lockdet_fine_holds_error`` and ``lockdet_coarse_ratio`` (20 seeds at every corner). With resistor-set delays into MOS-loaded nodes and clocked comparators the narrowest fine half window is 18.0 ps (ff) against 15 ps, and the narrowest coarse window at least 2.04 times the widest fine one (ss). Met in ``signoff sim`` runs at tt, ss and ff.
   * - R9
     - With no reference the logic stays in reset, and a lost reference leaves ``lock`` set.
     - moderate
     - ``refmon`` gives ``ref_ok`` without a clock, and its fall clears ``lock``.
     - Logic-bench cases ``reference_absent_at_start`` and ``reference_lost_while_locked``. Pass.
   * - R10
     - The ramp model took one temperature per corner, so it showed no drift.
     - moderate
     - The model bench measures the blocks at 0 °C, at the corner's temperature and at 105 °C.
     - The model bench measures the blocks at 0 °C, at the corner's temperature and at 105 °C, and the ramp rows run at every corner.
   * - R11
     - A trial on a band that is too fast drives ``vctrl`` below the window, where the gain is ten times higher and the line can stall.
     - serious
     - A trial ends at the first sample outside the window, and an always-on footer keeps every stage switching.
     - Range bench prints ``stall_ps`` (583 ps at ss against 1000 ps), and ``gain_bound`` covers ``vctrl`` down to 0 V. Met.
   * - R12
     - The planted faults pushed CI past its time.
     - moderate
     - Faults are aimed at short benches, and the model fault at the relock row at ss alone.
     - The loop bench prints its own CPU time. The model fault is aimed at ``gain_typical``, which runs at tt alone, because a leakage fault could not move the relock row past 8 cycles (the hold refresh bounds it).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - S1
     - At ff and 2.0 GHz band 0's short end lies below T/2. A PET released on the falling ``ref`` edge then sees ``ref`` before ``fb``, gives UP, and the search sets ``cal_fail`` on a good part.
     - serious
     - During search trials, where the delay is below T by construction, release the PET just after a rising ``ref`` edge and the NET just after a falling one, so that feedback comes first for every delay below T.
     - Fixed in ``pd_release``. Release bench with ``trial`` high, delays from 0.2 T to 11T/12: 0 wrong at every corner. Logic-bench case ``search_below_half_period`` (ff, 2.0 GHz) passes.
   * - S2
     - ``gate_req`` during a search trial stops the pump, so a band that is too fast looks as if it brackets T.
     - serious
     - ``gate_req`` is deferred until the search and acquisition have ended.
     - Logic-bench case ``gate_in_every_state``. Passes.
   * - S3
     - A long hold lets ``vctrl`` leak towards a rail. With the delay near 1.7T the detector pulls it to 2T, and the lock flag can't tell 2T from T.
     - serious
     - During hold the window comparators are watched, and a ``vctrl`` outside the window is preset inside the band before arming.
     - Logic-bench cases ``hold_1ms`` and ``hold_1ms_leaking_up``. Pass.
   * - S4
     - ``spine_en`` reaches the gate's latch at a fixed time after a ``ref`` edge, which at some frequencies is the line's rising edge, so the latch can put a runt pulse on the spine.
     - serious
     - Retime ``spine_en`` on the line's falling edge before the gate, and release the detectors from the retimed enable.
     - Fixed: ``obuf`` retimes ``spine_en`` with two flops on the line's falling edge. ``bench/tb_gate.sp`` sweeps a rising and a falling enable over one line period in 16 steps at 2.86 and 3.2 GHz (rows ``gate_no_runt_high``, ``gate_no_runt_low`` and ``gate_no_runt_peak``, met at tt). A 1 ps sweep by hand on the gate without retiming gave a 73.5 mV runt at tt and 3.2 GHz. The 16 steps of the bench do not land on that phase, so the rows guard the retimed gate but would not have found the runt alone. The detectors are now released after ``gate_on`` as well (V1).
   * - S5
     - In a band step the live delay jumps by most of a band span while the preset settles, which can exceed 0.25 UI. The ramp model has no preset settling.
     - serious
     - The model carries the measured preset settling, cycle by cycle, and the band span is limited so that this transient stays below 0.25 UI.
     - The model carries the measured preset settling. The ramp takes no band step from a search (``ramp_band_steps`` listed), and the logic-bench crossing case on a stress set with an assumed temperature slope gives a peak of 0.196 UI through one band step.

Findings on the first closed loop
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - L1
     - Once locked at 3.2 GHz, delay − T repeats with a period of three cycles (7.3 ps peak to peak at tt, 11 ps at ff). Near zero error the detector-and-pump slope was about three times the designed one, because pulses of 12 to 23 ps kicked the pump's source gates, so 2g exceeded 1 there.
     - serious
     - A current-steering pump: the sources run all the time and are switched between ``vctrl`` and a dump node that a follower holds at ``vctrl``. The pump's input gates widen both pulses so that they reach the switches fully formed, and the detectors' output stacks were widened so that the later side swings fully within the reset overlap.
     - Loop bench prints ``ripple_pp_ps`` and ``settled_mean_ps`` at every corner, with the project row ``lock_ripple`` (at most 2 ps). Met: 0.62 ps at tt in ``signoff sim signoff/deskew.toml loop --corner tt`` before the filter was resized, see the README for this release's figures. The transfer bench (``bench/transfer.py``) gives a largest slope of 1.30 times the outer slope at tt and 1.29 at ss against a 1.25 target, listed as ``transfer_linearity``.
   * - L2
     - The loop bench armed at 2.9 ns while ``pbias`` settles at 6.7 ns at tt, so the first corrections ran with a moving pump current.
     - moderate
     - The divider taps start at their levels and the loop bench arms after 40 reference cycles (12.75 ns), which covers ``pbias`` settling at ss (about 9 ns).
     - Loop bench at every corner. Done.
   * - L3
     - A reference phase step reaches the detector for one cycle only, so the step response is mostly the loop's recovery from its own correction.
     - moderate
     - The model starts from the transistor run's band and preset and is compared cycle by cycle over the 20 cycles after the step, and over the lock transient from the arm.
     - Row ``model_agreement`` and the printed ``lock_error_pct``. The model carries the detector's release latency and the edge that a correction first reaches; see the README for this release's figures.
   * - L4
     - The first band that brackets T can put the lock point within the comparators' offset of ``vth_lo`` (ff, 3.2 GHz, band 3, 10 mV inside), so drift tracking steps at once or chatters.
     - serious
     - The lock-point margin is part of the search (V2, V3).
     - Model bench prints ``lock_margin_mv`` at every corner with the project row ``lock_margin`` (at least 18 mV: the comparators' worst offset of about 10 mV, 2 ps of ripple and one ramp step's drift). Logic-bench case ``lock_point_margin_ff`` passes.
   * - L5
     - The line was measured at 1 GHz, where slow bands lose edges that they keep at the frequencies that use them, and at ff band 7 reached 540 ps with 500 ps pulses.
     - moderate
     - The range bench runs each band at the frequency that uses it: the short end at 3.2 GHz and the long end at 2.0 GHz.
     - Range bench (rows ``range_short``, ``range_long``, ``band_overlap`` and the project row ``preset_overlap``) at every corner. Met.
   * - L6
     - With no mismatch the loop settled 4.3 ps late at tt, 6.4 ps at ss and 3.5 ps at ff.
     - serious
     - The current-steering pump and re-ratioed switch drivers brought the transfer's zero to −0.78 ps at tt and 0.73 ps at ss. The release's gates loaded ``ref`` alone, which put the zero seen from the pins 7 ps late at ss. ``det_pd`` now hangs the same gates on ``fb``, and the line, divider and reference monitor have their own receiver.
     - Offset bench's nominal zero 0.04 ps at ss. The loop bench at ss settles 2.4 ps late on its rising edges (``signoff sim signoff/deskew.toml loop --corner ss``, hand run).
   * - L7
     - The detector was released from ``arm`` while the spine gate opens two or three line cycles later, so its first pairing could see a missing feedback edge.
     - moderate
     - ``pd_release`` releases only when ``arm`` and ``gate_on`` are both high (V1).
     - Release bench, late ``gate_on`` cases at 2.0, 2.6 and 3.2 GHz, every corner: 0 wrong of 24. Logic-bench case ``gate_release`` passes.
   * - L8
     - The settled error is read at the detector's inputs; at the pins the spine leads ``ref_in`` further, because the feedback receiver sees the spine's slower edge.
     - moderate
     - Rows named as read there.
     - No bench measures it.

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - V1
     - Arming one ``clk_div`` cycle after the retimed enable made relock at ss, 105 °C take 9 cycles.
     - serious
     - ``obuf`` gives its retimed enable as ``gate_on``, ``pd_release`` waits for it, and the logic raises ``arm`` with ``spine_en``.
     - Release bench late cases, row ``release_first_sign`` at every corner, and the relock row at ss. Done.
   * - V2
     - Two comparators can't see the lock-point margin, so a band whose lock point lies 10 mV above ``vth_lo`` is kept.
     - serious
     - A divider tap ``vth_lm`` at the margin above ``vth_lo``, which the low comparator reads while ``trial`` is high.
     - ``wcomp`` has the ``trial`` mux, and ``bias`` the ``vth_lm`` tap at 0.33·vdd (a margin of 0.04·vdd). The trip points against ``vth_lo`` and ``vth_lm`` of one die agree within 0.5 mV over 20 seeds. Done.
   * - V3
     - Moving to the next band after the acquisition takes until about cycle 45, against 32 in the model and 40 on transistors.
     - serious
     - The search rejects a band whose lock point lies within the margin, so the acquisition runs on the final band.
     - Row ``model_lock`` at every corner, counted from the sequencer's preset, and the logic-bench cold starts. Done.
   * - V4
     - At ss band 1 at ``vpre_s`` was 20 ps longer than band 0's long end, so a trial could start above T and lock at 2T.
     - serious
     - The window was widened down to 0.32·vdd (0.29·vdd since F1) and the band step shrunk against the span, so the preset overlap is positive at every corner.
     - Range bench's ``preset_overlap_ps`` (project row ``preset_overlap``, at least 0) at every corner, and the logic-bench search cases at the band boundary with the ss set. Met.
   * - V5
     - Arming after the divider taps' wait would make the loop bench about 100 minutes a corner.
     - serious
     - The taps start at their levels and the bench arms after a count that covers ``pbias`` settling at the worst corner.
     - Loop bench prints its CPU time at every corner. Done.
   * - V6
     - The lock-point margin of about 7.5 ps a side did not fit a 10% overlap of about 9 ps at ss.
     - moderate
     - Band overlap budgeted as O ≥ 2m with the comparators' 3σ at most O/4.
     - Range bench: least overlap 43 ps at ss against 2m of about 20 ps, and each comparator's 3σ below a quarter of the overlap on its own side. Met.

Findings on the logic, model and margins
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - C1
     - The pump's up current differs from its down current by about 15% σ, because its sources and bias mirrors run near threshold and the up path has two more mirror steps. The offset bench gives 63.3 ps worst of 20 seeds at ss against 12 ps.
     - serious
     - The pump matches itself: its units run all the time, ``en`` only steers them into a dump node, and a slow matching loop sets the up current until the dump node draws no current.
     - Open. A current-matched pump of this design was built and run in its own bench (its zero with mismatch reached 16.2 ps over 10 seeds at ss against 63.3 ps for the landed pump's whole path, and a full-window acquisition moved its zero 1.56 ps at ss and 2.50 ps at ff against 1 ps), but the model bench's transfer deck found no operating point with it, so it is not in this release (see the design failures). ``static_phase_error`` is listed. A second matched pump (``cp_matched`` with ``bias_banded``) now stands beside the loop with its own ``pump_match`` and ``pump`` benches in the sign-off. Its matching loop settles in 94 ns at tt, 1.86 µs at ss and 72 ns at ff, and the zero moves -0.04, 0.16 and 0.04 ps after power-up, -0.03, -0.01 and 0.04 ps after a 10 µs hold and -0.54, 0.50 and -0.69 ps after a step from band 0 to band 7 at tt, ss and ff (hand runs of ``signoff sim signoff/deskew.toml pump_match --corner C``, schematic). A full-window acquisition still moves it -2.93 ps at tt and -3.04 ps at ff, and the current spread (95.5% at tt) and the net leakage are missed, so those rows are listed. The planted fault ``matching_sense_swapped`` is caught by the power-up row. The pump is not in the loop.
   * - C2
     - About 64% of a line stage's node capacitance is wire, so with 0.3 fF on every net band 0's short end at ss moves from 289 ps to 394 ps, past the 312.5 ps period.
     - serious
     - A stage whose own capacitance dominates its wiring, with binary-weighted band capacitors on as few plates as the bands need.
     - Fixed. Each stage carries 5.2 fF of its own and one binary-weighted plate a band bit, and doubling the wire moves a stage's delay by 5.8% at ss and 6.2% at ff (single-stage deck). The ``range_wire`` bench runs the range script with the wire doubled, with the project rows ``range_wire_short`` (band 0's short end at ss at most 297 ps) and ``range_wire_long`` (longest delay at ff at least 525 ps).
   * - C3
     - A reference faster than band 0's short end is acquired at 2T, which the lock windows read as lock, so ``cal_fail`` stays low (logic-bench case ``cal_fail_6.0GHz``).
     - serious
     - ``lockdet`` samples the line's taps on the rising ``ref`` edge and gives ``harm``, which the controller reads once, when an acquisition first holds ``in_fine``.
     - Fixed. ``lockdet`` has two samplers on ``tap2`` and ``tap4`` and gives ``harm``, the controller reads it once in each acquisition, and the model carries it. Logic-bench cases ``cal_fail_6.0GHz`` and ``cal_fail_3T_band_7`` pass. The lockdet bench prints ``harm_margin_ps`` with the project row ``lockdet_harm_margin`` (at least 5 ps). No band's path carries 3T at any corner, so that case is named as absent.
   * - C4
     - The receivers have one fin in each first-stage device, and their delay difference adds straight to the static error. The offset bench seeded neither.
     - moderate
     - Repeat the receivers' devices and seed both in the offset bench.
     - Fixed. Each receiver device is repeated (four one-fin devices in each first-stage position, three in each second-stage position), which cut σ of the reference-to-feedback delay difference from 0.73 to 0.28 ps at ss (hand deck, 20 seeds). The offset bench seeds both receivers with the detector, pump and bias of the same die and prints their part.
   * - C5
     - The beta multiplier's core devices are single instances, so the pump current spreads by about 25% σ and 2g at ss reaches about 0.9 at +3σ.
     - serious
     - Repeat the core's devices so that 3σ of the pump current stays within ±25%.
     - Open. The bias of the current-matched pump design repeated its core 16, 16, 16 and 32 times at a ratio of 1:16, and still spread the pump current by 52% (3σ over 20 seeds at tt) against 25%, because the bias and the down mirror run near threshold. The second matched pump's bias (core repeated four times at 1:8) gave 95.5% at tt in the ``pump`` bench. ``pump_current_spread`` is listed.
   * - C6
     - At ss the dump node sits 33 mV above ``vctrl`` at ``vth_lo`` and 30 mV below it at ``vth_hi``, which shifts the zero by about ±4.5 ps, while the offset bench measured at one level.
     - moderate
     - Whatever holds the dump node keeps its headroom at ``vth_lo`` at ss, and the offset bench runs at lock points near both ends of the usable window.
     - Open for the landed pump. The current-matched design has a PMOS-input follower with 4.0% up-to-down difference at the window ends at ss. The offset bench measures at lock points near ``vth_lm`` and near ``vpre_s``.
   * - M1
     - ``settled_error_ps`` is counted from the lock cycle, which is defined by the same 15 ps, so it can't exceed 15 ps.
     - serious
     - The largest \|delay − T\| over the 20 cycles before the phase step.
     - Open: the loop bench still counts from the lock cycle.
   * - M2
     - The arm rises within about 10 ps of the received ``ref``'s falling edge, so the release cycle is a race and the lock-transient comparison can be one cycle out.
     - moderate
     - Arm about T/4 after a received ``ref`` edge, and align both traces on the arm.
     - Open.
   * - M3
     - The step comparison is mostly the static offset between model and transistors (7 of 10.1 points at tt).
     - moderate
     - Remove each trace's mean before the step, and print the static offset with its own row.
     - Open.
   * - M4
     - The closed-form rows run the ideal line through a different path of the model, so a doubled transfer still gives 0.0 points.
     - serious
     - Run the ideal line through the same code as ``lock_cycles``, compare cycle counts as well, and keep a test in which a doubled transfer fails.
     - Open.
   * - M5
     - Relock sees only the pump's and filter's leakage (0.9 nA at ss), not the line's footer gates or the comparators' inputs (about 4.5 nA more).
     - serious
     - The leakage of the whole ``vctrl`` net, and a second relock case at the 5 nA budget.
     - Open. The current-matched pump's bench measured the whole ``vctrl`` net in hold at ss, 105 °C (1.51 nA, almost all of it the pump), but the relock row still takes the landed pump's and filter's leakage.
   * - M6
     - The ramp from a cold start takes no band step, because the search leaves the lock point at least the margin from the edge.
     - serious
     - Also start ramps from a lock point within one ramp's drift of the edge that the drift approaches, through the band override.
     - Open: ``ramp_band_steps`` is listed in ``signoff/pending``.
   * - J1
     - ``ref`` and ``fb`` carry 1 fF in the noise deck and no wire, against about 1.8 fF of detector gates.
     - minor
     - Load them as in the loop.
     - Open.
   * - J2
     - The band switches' channel noise is not counted, and the sweep stops at 1 GHz.
     - minor
     - Kick the plate nodes.
     - Open.
   * - J3
     - The estimate uses one operating point.
     - minor
     - Also run at ``vth_lm`` and report the worse.
     - Open.
   * - J4
     - The time-domain check of the ISF scale is never run in the sign-off.
     - minor
     - Run it at tt with a project row on its ratio.
     - Open.
   * - J5
     - The kit's cards carry no flicker parameters, so the estimate is white-dominated.
     - minor
     - Say so in the datasheet and give the figure with the simulator's default flicker raised a hundredfold.
     - Open: the datasheet says that the estimate is white-dominated. The raised-flicker figure is not made yet.
   * - W1
     - A servo that runs only while the pump is enabled starts untrimmed in the first trial, and one fast enough to settle in a 32-cycle blanking is mistrimmed by the loop's own charge (10 to 24 ps).
     - serious
     - The units run all the time, the same units pump in every band with the band scaling their current through ``bias``, and the matching loop is slow against an acquisition.
     - Open, with C1. The second matched pump's units run all the time and its bias scales them by band, and its own benches meet power-up, hold and band step at every corner, but an acquisition moves its zero by about 3 ps and it is not in the loop.
   * - W2
     - Locked on T, ``tap4`` crosses T/2 at a late error of D_out (52 ps at ff), so a lock test that needs ``harm`` low at all times drops lock after a band step. Locked on 3T, ``tap4`` reads as on T.
     - serious
     - The logic reads ``harm`` once, at the first ``in_fine`` of an acquisition, and a second sampler on ``tap2`` catches 3T.
     - Fixed. The controller reads ``harm`` once, at the first ``in_fine`` of an acquisition (logic-bench cases ``late_error_band_step`` and ``late_error_relock`` pass with errors past D_out), and ``tap2`` catches 3T in the model. The lockdet bench prints the margins on T with the fine window's error either way and on 2T at every corner.
   * - W3
     - The loop bench raises ``pre_s`` at 0.2 ns and arms 40 cycles later, so counted from the preset a good loop reads 45 to 53 cycles.
     - serious
     - Hold the preset until the last ``clk_div`` cycle before the arm and count from it.
     - Open.
   * - W4
     - A trim stored as a code would have to be left at its reset value for the static-error row, which the specification sets before trim.
     - moderate
     - The current-matched pump stores no code, so the IP has no trim and the row is measured as the pump runs.
     - Open, with C1. The landed pump has no trim either, and the datasheet says so.
   * - W5
     - The clean run took 287 CPU minutes and 45 minutes on 8 cores, so a 2-core machine would run past CI's two hours.
     - serious
     - A budget of 160 CPU minutes and 30 minutes on 8 cores for the whole CI, faults included, and every bench prints its CPU time.
     - Met. CI-7, the whole ``bash .ci/run`` on commit f29b71c with an empty HOME, took 122.3 CPU minutes and 24 min 27 s on 8 cores (CI-5 took 250.1 and 40). Each bench's CPU time at each corner is in ``doc/verification.rst``.

Findings on the controller
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - D1
     - ``lock`` and its counters are released by the raw ``ref_ok``, which returns near a ``clk`` edge, so with N = 1 ``lock`` was set again for a cycle on stale synchroniser contents.
     - serious
     - Clear them asynchronously, release them from the synchronised ``ref_s``, and clear the input synchronisers with them.
     - Fixed. Logic-bench case ``reference_return_phases`` (``ref_ok`` returning at five phases of ``clk``) fails on the earlier controller and passes.
   * - D2
     - Writing the band override while locked stopped drift tracking.
     - serious
     - The override is read only when the sequencer leaves WAIT, and only skips the search.
     - Fixed. Logic-bench case ``drift_with_override`` fails on the earlier controller and passes with one step.
   * - D3
     - An N above about 190 sets ``cal_fail`` on a good part, and N or M written as 0 behaves as 1.
     - moderate
     - Clamp N and M to what the acquisition limit allows, and say so in the register table.
     - Fixed. N is clamped to 1 to 128 and M to 1 to 255, as the register table says. Logic-bench case ``lock_count_limits`` passes.
   * - D4
     - A restart written during a hold starts a stopped core's spine.
     - serious
     - A restart waits in the hold states until ``gate_req`` falls.
     - Fixed. Logic-bench case ``restart_in_hold`` fails on the earlier controller and passes in all three hold states.

Findings on the matched pump, the bias and the line's split
-----------------------------------------------------------

A review read every netlist that changed with the matched pump, the rebuilt line and the harmonic check, the pump, offset and duty benches with their logs, and a clean clone's whole CI (P1 to P7). A second reading of the revised plan added X1 to X4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - P1
     - The bias runs its beta multiplier in weak inversion and its mirrors near threshold, so the pump current spreads by 95.5% at 3σ over 20 seeds at tt, and a die at +3σ would take 2g at ss to about 1.3.
     - serious
     - A core with a large K or in strong inversion with many repeats, every mirror at about 0.12 V of overdrive or more, and as few mirror steps as possible, so that 3σ is within ±25% and 2g on a +3σ die stays below 1.
     - Open. ``pump_current_spread`` is listed at 85.1% at 3σ (pump bench at tt, CI-7, schematic). No row on 2g at +3σ is built yet.
   * - P2
     - No bench runs the matching loop on seeded dice, so whether its trim reaches a bad die's raw ratio (about 2.3 to 1 for seed 7 on the plain pump) is not known.
     - serious
     - The trim covers the raw ratio of 20 seeds at ss with a third of its range to spare, and the pump bench prints each seed's trim position and the zero shift left.
     - Open. Not built.
   * - P3
     - The servo reads the dump node's own charge and the filter's charge during an acquisition as mismatch, so a full-window acquisition moves the zero by about 3 ps.
     - serious
     - Hold the sense while a trial or an acquisition pumps, or feed forward both charges, and read the shift at its peak.
     - Open. ``pump_acquisition_shift`` is listed at −2.93, −3.69 and −3.04 ps at tt, ss and ff (pump bench, CI-7, schematic).
   * - P4
     - Half the line's duty split takes 8.6 ps of the 12 ps static-error budget, and which device groups cause it is not known.
     - serious
     - Seed one device group at a time, and repeat the groups that dominate or run them at a larger overdrive until half the split is within 3 ps.
     - Partly done. Seeding one group at a time (``bench/duty.py --group G``, hand runs at tt) found the stage's pull-ups, footers, keepers, input devices and the driver's gate to dominate, and the pull-ups, input devices, footers and taper are now one-fin repeats. Half the split at ss, ``vth_lm`` end, is 4.0 ps against 3 ps (offset bench, CI-7), and the duty rows are met at every corner. The footers now dominate, and the split is not yet within 3 ps.
   * - P5
     - The loop, offset, noise and model benches still use the plain pump, so the static-error row measures a pump that the plan has dropped.
     - serious
     - The matched pump and its bias take the names ``cp`` and ``bias`` in every bench and in the loop.
     - Open. Listed as ``current_matched_pump``.
   * - P6
     - Every repeated device was its own instance (1,193 devices in the loop deck), and the clean run took 245.6 CPU minutes, past CI's two hours on 2 cores.
     - serious
     - Each repeated group is one instance with ``m`` = its count, and the mismatch benches give it one draw of σ/√m.
     - Fixed. Every block in ``spice/`` writes its repeats as multipliers, and ``tests/test_mismatch.py`` builds one mirror both ways (sixteen seeded instances a side against one instance of m = 16) and finds the same spread over 40 seeds within sampling error, and fails a garbled ``m``. The analog top fell from 1,197 devices to 767, and CI-7 took 122.3 CPU minutes and 24 min 27 s on 8 cores.
   * - P7
     - The datasheet runs to over 1,000 lines of run histories and CPU tables between its characteristics.
     - moderate
     - The datasheet holds what a user integrates from, and run histories and CPU tables move to a verification record.
     - Open. The CPU table of this release is in ``doc/verification.rst``, and the datasheet is not yet restructured.
   * - X1
     - The follower's offset moves the switch nodes' charge onto ``vctrl`` at every switch-over, which the servo answers with a DC mismatch of an estimated 1.3 to 2.6 ps σ.
     - serious
     - Repeat the follower's input pair and loads, keep the switch nodes small, and have the offset bench print the follower's share.
     - Open. Not built.
   * - X2
     - The units' output conductance moves their ratio by about 11% across the window at ss, so a preset shifts the zero by about 5 ps until the servo follows, and the band-step case presets ``vctrl`` to a fixed level on the nominal die only.
     - serious
     - Hold the units' drains or let the servo follow within the preset's cycle, and preset ``vctrl`` in the band-step and hold cases as the controller does, on seeded dice too.
     - Open. ``pump_band_step_shift`` and ``pump_hold_shift`` are met on the nominal die as now defined (CI-7, schematic), not yet as redefined.
   * - X3
     - The acquisition shift is read 10 ns after the last pulse, while the servo's time constant is 20 ns, and with up pulses where a real acquisition runs down pulses.
     - moderate
     - Read the peak shift over the servo's whole settling, from ``vpre_s`` down to ``vth_lm`` with down pulses.
     - Open, with P3.
   * - X4
     - The first CPU shares summed to 160 minutes without the build, the unit tests, the logic, reset and flow benches and the faults.
     - moderate
     - Shares that leave about 15 minutes for the build, tests, logic, reset and flow and 20 for the faults, taken mostly from the model and lockdet benches.
     - Met in CI-7 (122.3 CPU minutes and 24 min 27 s on 8 cores, within 160 and 30). The release and lockdet benches stay above their shares, and the gate, range, duty, noise, pump and offset benches below theirs (``doc/verification.rst``).

Findings on the operating range
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test and status
   * - F1
     - At ff, 105 °C band 7 reached 484.8 ps at ``vth_lm``, so 2.0 GHz set ``cal_fail`` on some dice.
     - serious
     - Window's low end moved to 0.29·vdd, ``vth_lm`` to 0.33.
     - ``range_margin_long`` and ``range_margin_long_hot``, at least 512 ps. Met (CI-9).
