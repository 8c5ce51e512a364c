Design review
=============

The plan was reviewed before any circuit was designed. Each finding below has the case that fails, its severity, the fix now in the design, and the test or run that covers it. A second reading of the plan added the cases S1 to S5. A status of pending names the part of the work that will build the test, and the row stands in ``signoff/pending`` until then.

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
     - Release bench (``release_first_sign``): det_pd at 2.0, 2.6 and 3.2 GHz over the release phase and start delays of T/2 to 3T/2. Met at tt. The relock run after a hold comes with the logic (pending).
   * - R2
     - Drift tracking acts on comparator samples taken before its own band step, steps two or three bands and hunts.
     - serious
     - After a step or preset both comparators are ignored until fresh samples arrive and the loop has settled. A new step needs both to read inside first.
     - Logic-bench case and the ramp rows. Pending, with the logic and the model.
   * - R3
     - A comparator of single devices has an offset near the band overlap, so good dice fail the search or start a trial above T.
     - serious
     - Repeated input devices in ``wcomp``, and the overlap row measured at the comparators' worst trip points.
     - Range bench and a comparator offset run. Pending, with the corner benches.
   * - R4
     - The 2.0 GHz band has about twice the line gain of the 3.2 GHz band, so 2g exceeds 1 at ff.
     - serious
     - ``cp`` takes the band code and switches binary-weighted legs, so the pump current falls as the band's delay grows.
     - Model row ``gain_bound``. Pending, with the model.
   * - R5
     - Levels made as a current times a resistor drift by up to a third over process and temperature, and a preset from a resistor tap is too slow.
     - serious
     - Levels come from a resistor divider of ``vdd``. The presets are buffered and lie inside the thresholds.
     - Pump bench at both window ends at ss, 105 °C, and the model's preset settling. Pending, with the corner benches and the model.
   * - R6
     - Pump mismatch times the reset overlap exceeds the static-error budget.
     - serious
     - At least eight repeated instances of each matched pump device, and a reset overlap of at most 20 ps.
     - Offset bench, 20 seeds at ss. Pending, with the corner benches.
   * - R7
     - Footer mismatch moves rising and falling edges apart, which breaks the duty row and adds half the duty error to the static error.
     - serious
     - The line is starved lightly and its range set by bands.
     - Duty and offset benches, 20 seeds. Pending, with the corner benches.
   * - R8
     - One lock window can't both assert at the allowed static error and hold through jitter.
     - serious
     - Two windows in ``lockdet``: a fine window to assert and a coarse window at least twice as wide to drop.
     - Lockdet bench with seeds, and ``ramp_lock_held``. Pending, with the corner benches and the logic.
   * - R9
     - With no reference the logic stays in reset, and a lost reference leaves ``lock`` set.
     - moderate
     - ``refmon`` gives ``ref_ok`` without a clock, and its fall clears ``lock``.
     - Logic-bench cases with the reference absent and lost. Pending, with the logic.
   * - R10
     - The ramp model took one temperature per corner, so it showed no drift.
     - moderate
     - The model bench measures the blocks at 0 °C, at the corner's temperature and at 105 °C.
     - Ramp rows. Pending, with the model.
   * - R11
     - A trial on a band that is too fast drives ``vctrl`` below the window, where the gain is ten times higher and the line can stall.
     - serious
     - A trial ends at the first sample outside the window, and an always-on footer keeps every stage switching.
     - Range bench (longest delay at ``vctrl`` = 0) and ``gain_bound``. Pending, with the corner benches and the model.
   * - R12
     - The planted faults pushed CI past its time.
     - moderate
     - Faults are aimed at short benches, and the model fault at the relock row at ss alone.
     - The loop bench prints its own CPU time (see the README's results). The fault of this release is aimed at the release bench.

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
     - A hand run of ``det_pd`` at 2.0 GHz, tt, with a delay of 190 ps gave UP first at all four release phases tried, so the case holds. Logic bench with edge order modelled, and a search-trial release. Not built yet (listed as ``search_release_below_half_period``).
   * - S2
     - ``gate_req`` during a search trial stops the pump, so a band that is too fast looks as if it brackets T.
     - serious
     - ``gate_req`` is deferred until the search and acquisition have ended.
     - Logic bench, ``gate_req`` in every sequencer state. Not built yet (listed as ``gate_during_search``).
   * - S3
     - A long hold lets ``vctrl`` leak towards a rail. With the delay near 1.7T the detector pulls it to 2T, and the lock flag can't tell 2T from T.
     - serious
     - During hold the window comparators are watched, and a ``vctrl`` outside the window is preset inside the band before arming.
     - Logic bench with a hold of at least 1 ms. Not built yet (listed as ``hold_refresh``).
   * - S4
     - ``spine_en`` reaches the gate's latch at a fixed time after a ``ref`` edge, which at some frequencies is the line's rising edge, so the latch can put a runt pulse on the spine.
     - serious
     - Retime ``spine_en`` on the line's falling edge before the gate, and release the detectors from the retimed enable.
     - Fixed: ``obuf`` retimes ``spine_en`` with two flops on the line's falling edge. ``bench/tb_gate.sp`` sweeps a rising and a falling enable over one line period in 16 steps at 2.86 and 3.2 GHz (rows ``gate_no_runt_high``, ``gate_no_runt_low`` and ``gate_no_runt_peak``, met at tt). A 1 ps sweep by hand on the gate without retiming gave a 73.5 mV runt at tt and 3.2 GHz. The 16 steps of the bench do not land on that phase, so the rows guard the retimed gate but would not have found the runt alone. The detectors are still released from ``arm``, not from the retimed enable, which waits for the logic.
   * - S5
     - In a band step the live delay jumps by most of a band span while the preset settles, which can exceed 0.25 UI. The ramp model has no preset settling.
     - serious
     - The model carries the measured preset settling, cycle by cycle, and the band span is limited so that this transient stays below 0.25 UI.
     - Ramp rows. Not built yet (listed as ``ramp_preset_settling``).
