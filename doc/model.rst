Loop model
==========

The loop model in ``model/`` is a sampled loop that advances once per reference cycle. It stands in for the analog blocks wherever a run is too long for transistors: the band search and cold start, the 0 to 105 °C ramp, the relock after a hold and the logic bench. Its parameters are the block benches' figures at one corner, measured at 0 °C, at the corner's temperature and at 105 °C, and you build it either from those benches or from a short table of datasheet figures.

Loop equations
--------------

The model follows vctrl, the control voltage. The spine edge that meets the rising ``ref`` edge of cycle n was launched one period earlier, so with the line's delay at vctrl and temperature θ it has the error

.. math::

   e[n] = \mathrm{delay}_{band}(v_{ctrl}[n], \theta) - T

which is positive when the feedback is late. The detector compares that edge with the reference edge, and the pump turns the error into a charge Q(e) per reference cycle. The charge is in place before the next edge is launched, so it reaches the next edge and never the one that caused it:

.. math::

   v_{ctrl}[n+1] = v_{ctrl}[n] + \frac{Q(e[n])}{C_{LF}}

With the pump disabled, the pump's leakage moves vctrl by leakage·T/C_LF each cycle in place of Q. For a transfer that is linear through zero, Q = 2·I·e, and a line of gain K_vcdl (seconds per volt, taken positive), the error shrinks by exactly (1 − 2g) each cycle, with g = I·K_vcdl/C_LF. This is equation (11) of "A Dual-Edge Triggered Phase Detector for Fast-Lock DLL" (Ryu, Park and Jung, Section 2.2).

By default the rising and falling edges of a cycle are kept apart. An edge takes one period to cross the line, so its delay is the mean of the line's delay at the vctrl of the two half cycles that it spends in the line. Each edge pair's half of Q reaches vctrl when the pair is compared. The rising pair of cycle n therefore moves the rising edge launched at that same ``ref`` edge for its whole transit, and the falling pair half a period later moves it for its second half only. After a phase step in cycle n, the edge of cycle n is unchanged, the edge of cycle n + 1 carries three quarters of the step's correction and the edge of cycle n + 2 all of it, which is what the closed loop on transistors shows (+8.4 ps and +11.2 ps above the settled error at tt after a 0.1 UI step). ``Loop(..., split_edges=False)`` gives the plain equations above, and the closed-form checks use it.

Tuning curve
   The delay per band is linear in vctrl between the points of the measured grid and held at the grid's ends. Between the measured temperatures every parameter is linear in temperature. Below the lowest and above the highest measured temperature the nearest set is used. A point where the line lost its edges is ``nan``, and the feedback is then missing.

Detector and pump
   Q(e) is the measured transfer of the band that 3.2 GHz uses, interpolated in e, with its positive part scaled by the band's up current and its negative part by its down current. The transfer is shifted so that its zero lies at the measured static error, so the loop settles where the loop bench settled. Outside the measured range Q ramps to the detector's constant part, i_up·T or −i_dn·T, reached at ±T/2 (the dual-edge detector holds a constant output from ±π to ±2π). No cycle carries more than a full period of pump current. A missing feedback edge gives the constant UP.

Release and pairing
   The detector compares edges only after ``pd_release`` has released it. Its enable is ``arm`` and ``gate_on``, and ``gate_on``, like the spine's edges, follows ``spine_en`` after two reference cycles. The logic changes ``arm`` just after a rising ``ref`` edge, that of cycle n₀. The first latch of ``pd_release`` is open while ``ref`` is high, so it takes the enable on the falling edge of cycle n₀, and the detector is armed just after the rising edge of cycle n₀ + 1. The release cells then act on the following edges, as the architecture's block description (section Blocks of "Deskew DLL architecture") gives them and the release testbench measures them (1.90 T and 2.38 T after an enable raised 0.64 T after a rising edge with ``trial`` low, 2.38 T and 2.90 T with ``trial`` high):

   .. list-table::
      :header-rows: 1

      * - ``trial``
        - PET released
        - First rising pair compared
        - Release latency in the model
      * - low
        - falling edge of cycle n₀ + 1
        - cycle n₀ + 2
        - 2 cycles
      * - high
        - just after the rising edge of cycle n₀ + 2, once its feedback edge has passed
        - cycle n₀ + 3
        - 3 cycles

   In both modes the NET is released half a period after the PET, so the falling pair of the same cycle is the first one it compares. A later ``gate_on`` moves the whole sequence, and a release with the spine starting together with ``arm`` compares two or three cycles after the first spine edge. A falling enable takes the same latches to reach the release cells, so the pairs of the cycle in which it falls are still compared and none after it. At release the detector fixes which feedback edge it pairs with each reference edge and keeps it until it is disarmed. With ``trial`` high the pairing is right for a delay between 0 and T, and with ``trial`` low for a delay between T/2 and 3T/2. Outside these ranges the model pairs the neighbouring edge, so its corrections have the wrong sign, as on the detector.

Presets
   While ``pre_s``, ``pre_l`` or ``pre_m`` is high, vctrl settles toward ``vpre_s``, ``vpre_l`` or ``vpre_m`` with the preset's time constant, exp(−T/τ) per cycle. A cycle with more than one of them high raises an error, because the drivers would fight.

Outputs
   ``win_hi`` is high when vctrl lies above ``vth_hi``, and ``win_lo`` when it lies below ``vth_lo``, or below ``vth_lm`` while ``trial`` is high. Each trip point is moved inward by the measured comparator offset, the direction that hurts the band search, and ``Loop(..., offset_sign=-1)`` moves it outward. ``in_fine`` and ``in_coarse`` are high when a spine edge lies within the fine or the coarse window of the nearest reference edge. Like the lock detector's window samplers, they can't tell a delay of 2T from lock, and ``harm`` is there to do that. With the reference absent, ``ref_ok`` and ``harm`` are low and nothing moves.

Harmonic samplers
   The line's own delay is the loop delay less D_out (``output_delay``), the delay of ``obuf``, the spine and the feedback receiver. A tap lies at the share s (``tap_shares``) of the line's own delay, so at a rising ``ref`` edge its sampler sees the reference as it was s·(delay − D_out) earlier, and reads high when that falls in the high half of ``ref``:

   .. math::

      h_s[n] = \left[\, \left(-s\,(\mathrm{delay}_{band}(v_{ctrl}[n+1], \theta) - D_{out})\right) \bmod T < T/2 \,\right]

   ``harm`` is high when either ``tap2`` (s = 2/8) or ``tap4`` (s = 4/8) reads high. Locked on T, ``tap4`` sees ``ref`` (T − D_out)/2 back, in its low half with D_out/2 of margin. Locked on 2T it sees ``ref`` D_out/2 after a rising edge, and locked on 3T ``tap2`` sees it (T + D_out)/4 after one, so both harmonics read high. Near T, ``tap4`` flips at a late error of D_out, while an early error of the same size leaves it low. The taps are read from the line at the vctrl that the cycle ends with, ahead of the spine gate, so ``harm`` needs no spine edge. A line that has lost its edges reads low.

Using the model
---------------

You drive ``Loop.step`` once per reference cycle with the logic's outputs, as held over that cycle, and it returns the analog blocks' outputs at the end of the cycle. Its ``error`` is that of the spine edge that meets the cycle's rising ``ref`` edge, the edge that the detector compares in that cycle. A reference phase step is given as ``step(..., phase_step=dt)`` in the cycle where the reference becomes late by dt. The line's input moves with the reference, so the detector sees the step for that one cycle only. The returned ``error`` is the line's own and does not contain dt, so a testbench that measures t_fb − t_ref subtracts dt in that cycle. ``Loop(..., instant_release=True)`` compares from the first cycle, for the ideal detector of the closed-form checks. The comparators' latency is not applied by the model: the harness holds each decision for ``Loop.comparator_latency`` after the ``clk_div`` edge that samples it. For a long hold, ``Loop.advance_hold(cycles)`` applies the leakage in one step and returns the outputs of the last cycle.

.. code-block:: python

   from model.deskew_model import CornerModel, Loop, band_for, lock_cycles

   corner = CornerModel.from_json("corner_tt.json")
   band = band_for(corner, 3.2e9)
   loop = Loop(corner, 3.2e9, temp=25, band=band)
   print(lock_cycles(loop))

``model/typed.py`` builds a model from a datasheet table (``corner_from_table``). Each band's line is straight through its delay at ``vpre_s`` and at ``vth_lo``, and the transfer is linear through zero at the typed slope, given as a ratio to the ideal 2·I·e. A typed table must give ``output_delay_ps`` and ``tap_shares`` itself.

The functions of the model bench are these.

.. list-table::
   :header-rows: 1

   * - Function
     - Result
   * - ``band_for(model, frequency)``
     - The band that the search keeps: the first, from band 0, that starts at ``vpre_s`` shorter than T and reaches T plus the static error before the ``vth_lm`` trip point. A trial that starts above T pairs the wrong edges and leaves as too fast. None where every trial fails and ``cal_fail`` is set
   * - ``lock_point(model, frequency)``
     - That band and the vctrl at which the loop settles
   * - ``lock_cycles(loop)``
     - Reference cycles from the sequencer's preset (eight cycles at ``vpre_s``, then armed with ``trial`` high) until \|delay − T\| stays below 15 ps, release latency included
   * - ``relock_cycles(model, frequency, hold_s)``
     - Reference cycles after a hold with the measured leakage, at the corner's temperature, counted from the first spine edge after a release with ``trial`` low. A vctrl that has left the window during the hold is preset at the nearer preset level first, as the logic does
   * - ``gain(model, band, frequency, vctrl)``
     - g = K_vcdl·dQ/de/(2·C_LF), with the steepest segment of the line at vctrl and the steepest segment of the transfer inside ±T/2
   * - ``dual_edge_gain_max(model)``
     - The largest 2g over every band, 2.0 to 3.2 GHz in 0.1 GHz steps, the measured temperatures and the midpoints between them, and every vctrl from 0 V up to ``vth_hi``
   * - ``closed_form_points(g)``
     - \|model − closed form\| of the lock-time reduction, in points, for an ideal line started at 0.3 T, at 3.2 GHz and 15 ps

Closed form
-----------

``model/closed_form.py`` solves equations (12) to (15) of the same section for the least whole number of cycles to \|delay − T\| < ε. The dual-edge detector moves the delay by g·T per cycle while it gives its constant output (below T/2, and symmetrically above 3T/2), for n_B cycles by equation (14), and then shrinks the error by (1 − 2g) per cycle. The single-edge detector is linear from 0 to 2T and shrinks the error by (1 − g). The reduction is (n_SET − n_DET)/n_SET in percent. ``det_from_set`` gives equation (16), the dual-edge count as a real number that matches a single-edge count. The printed equation writes n_B·T where n_B·g·T is meant and leaves out the n_B constant cycles, and the function uses the corrected form. Note that the paper's Table 1 lists the dual-edge lock time as a share of the single-edge one, not the reduction (its 48.0% is the "52% faster" of Section 3).

``ideal_lock_cycles`` runs the sampled loop itself on a line that is linear from 2T at 0 V to zero at 1 V, with the paper's ideal characteristics, equations (7) and (9), and a detector that always pairs the right edges. It gives exactly the closed form's counts, so the rows ``closed_form_pi20`` and ``closed_form_pi10`` check the loop's arithmetic, not the circuit.

Parameters
----------

Every parameter is given at each measured temperature, in SI units.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - ``vctrl``, ``delay``
     - Loop delay from ``ref`` through the line, buffer, spine and feedback receiver, per band, on a vctrl grid
     - Range bench's tuning curves
   * - ``transfer_error``, ``transfer_charge``
     - Charge per reference cycle into vctrl against e, both detector edges, at one band, frequency and vctrl
     - Detector-and-pump transfer bench
   * - ``i_up``, ``i_dn``, ``leakage``
     - Pump currents per band at mid-window, and the current into vctrl with the pump disabled and the detector disarmed
     - Pump bench
   * - ``c_lf``, ``preset_tau``
     - Loop-filter capacitance and the preset's settling time constant
     - Loop-filter bench
   * - ``levels``
     - ``vth_hi``, ``vth_lo``, ``vth_lm``, ``vpre_s``, ``vpre_l``, ``vpre_m`` in volts (a typed table gives them as shares of vdd)
     - Bias divider
   * - ``comparator_offset``, ``comparator_latency``
     - Worst trip point minus threshold over the seeds, and the delay from the ``clk_div`` edge to a valid decision
     - Window comparator bench
   * - ``fine_window``, ``coarse_window``
     - Half widths of the lock detector's windows
     - Lock detector bench
   * - ``static_error``
     - Settled mean of fb − ref at the detector's inputs in lock
     - Loop bench, or the transfer's own zero where no loop run is made
   * - ``output_delay``
     - D_out, the delay of ``obuf``, the spine and the feedback receiver. It may be left out, and a set without it takes the typed figure of its corner (52 ps at ff, 69 ps at tt, 96 ps at ss). A set of any other corner without it fails
     - Typed in from the schematic. The model bench does not measure it yet, so its models use the typed figure
   * - ``tap_shares``
     - Shares of the line's own delay at ``tap2`` and ``tap4``, given for these two keys only and each between 0 and 1. They default to 2/8 and 4/8, since the line's eight stages are alike
     - The line's stage count

What the model leaves out
-------------------------

- The pump current is taken at mid-window, so the up current's loss of headroom near ``vth_hi`` is not carried.
- The bias settling after power-up is not carried. The sequencer's bias wait must cover it.
- The transfer is measured at one band and one vctrl. Other bands differ from it only by their pump currents.
- The pairing is fixed at release and never slips. A loop driven past ±T by its own wrong pairing settles on the neighbouring edge, as a harmonic lock would.
- Jitter, mismatch between rising and falling edges, and the duty error of the line are not modelled. Their share of the static error enters through the measured static error alone. The line's stages are starved on their falling output only, so the rising and falling edges cross different stages' slow transitions and settle at different errors (+2.5 ps and +0.9 ps at tt, +1.6 ps and −0.6 ps at ff, on transistors). The model gives both edges the same delay.
- Where the static error is taken from the transfer's own zero, the model settles 2.3 ps below the transistor loop's rising-edge error at tt, which is 7% of a 0.1 UI step.
- The line's delay is held at the ends of the measured vctrl grid.
- ``harm`` is exact to D_out and the tap shares. The tap samplers' offset and setup time and any spread between the line's stages are not carried, so the margins of the harmonic check must come from the lock detector's bench, which does not measure them yet.
- The whole loop delay is taken to depend on vctrl over the edge's whole transit. On transistors only the line does, and an edge crosses it first, before the buffer, the spine and the receiver. After a 0.1 UI step at tt the transistor loop's second edge is therefore the larger one (+11.2 ps against +8.4 ps), while the model's first is (+9.8 ps against +9.3 ps).
