spurlessdeskew datasheet
========================

spurlessdeskew is an analog DLL that delays a 2.0 to 3.2 GHz global clock by exactly one period and drives a core's 100 fF clock spine with it, so that the far end of the spine switches with the global clock. It is designed on the ASAP7 predictive FinFET models at 0.7 V ± 5%, 0 to 105 °C. This release is the first closed loop: every analog block is a first-cut transistor schematic, the logic is not written yet, and the loop is driven from the logic's outputs by bench sources.

Operation
---------

The reference passes an input receiver (``rx``) and an eight-stage current-starved delay line (``vcdl``). The line's output is gated and buffered (``obuf``) onto the spine, and the far end of the spine returns through a second receiver as ``fb``, so both receivers' delays cancel. The dual-edge TSPC detector (``det_pd``) compares ``ref`` with ``fb`` on both edges, and a single-ended charge pump (``cp``) moves the control voltage ``vctrl`` on a 1 pF capacitor (``lf``). Raising ``vctrl`` shortens the delay. A three-bit band code loads every stage with 0 to 7 unit capacitors and sets the pump's current, so that the loop gain stays near π/20 in every band.

At start-up the logic chooses the band that brackets the period, presets ``vctrl`` at that band's short-delay end through the filter's buffered preset switch, and then arms the detector. ``pd_release`` releases the positive-edge detector on a falling ``ref`` edge and the negative-edge detector on the rising edge after it, so that each detector pairs the right edges whenever the delay lies between T/2 and 3T/2.

Pins
----

The analog top ``deskew_analog`` has these pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``ref_in``
     - in
     - Global clock, 2.0 to 3.2 GHz, 50% duty
   * - ``spine``
     - out and in
     - Spine driver output, and the feedback from the spine's far end
   * - ``band0``, ``band1``, ``band2``
     - in
     - Load band, 0 fastest to 7 slowest
   * - ``pre_s``, ``pre_l``
     - in
     - Preset ``vctrl`` at the short-delay or long-delay level
   * - ``pump_en``
     - in
     - Enables the charge pump; low holds ``vctrl``
   * - ``arm``
     - in
     - Releases the detector through ``pd_release``
   * - ``spine_en``
     - in
     - Spine gate enable, retimed inside ``obuf`` on the line's falling edge (gating follows in 2 to 3 line cycles)
   * - ``clk_div``
     - out
     - Reference divided by 8, the logic clock
   * - ``win_hi``, ``win_lo``
     - out
     - ``vctrl`` above 0.64·vdd or below 0.40·vdd, sampled on ``clk_div``
   * - ``in_fine``, ``in_coarse``
     - out
     - Feedback edge within the fine (about ±17.5 ps) or coarse (about ±47 ps) window of the reference edge, at tt
   * - ``ref_ok``
     - out
     - Low within a few nanoseconds after the reference stops
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ± 5%

Results
-------

Every figure is from the schematic, in one ``signoff run signoff/deskew.toml`` of this release, unless a line says otherwise. Loop figures are at 3.2 GHz from the preset, with the logic's outputs driven from bench sources.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Bench
   * - Lock from the preset (reference cycles)
     - 5
     - 4
     - 5
     - at most 40
     - loop
   * - Largest \|delay − T\| once locked
     - 10.8 ps
     - 13.8 ps
     - 8.3 ps
     - at most 15 ps
     - loop
   * - Peak error after a 0.1 UI reference step
     - 24.4 ps
     - 25.4 ps
     - 27.0 ps
     -
     - loop
   * - Power of the analog blocks in lock
     - 0.384 mW
     - 0.339 mW
     - 0.459 mW
     - at most 2 mW at tt
     - loop
   * - Wrong first corrections after release (144 cases)
     - 0
     -
     -
     - 0
     - release
   * - Narrowest spine pulse while ``spine_en`` changes
     - 156.1 ps
     -
     -
     - at least 125 ps
     - gate

Block figures from the hand-run block decks (``make bench-NAME CORNER=tt``, and ss or ff where a corner is named), schematic:

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
   * - ``vcdl`` with ``rx``, ``obuf`` and the spine
     - loop delay 238 ps at the short-delay preset and 330 ps at the long-delay edge in band 1 (loop bench's line measurement); gain 0.61 ps/mV mid-window in band 1
   * - ``cp``
     - 257.9 µA up and 255.4 µA down in band 1 at mid-window; 281 µA in band 0 and 118 µA in band 7
   * - ``det_pd``
     - reset overlap 15.5 ps at tt, 20.9 ps at ss and 12.6 ps at ff; gain doubled between -π and π
   * - ``lockdet``
     - fine window ±17.5 ps, coarse window ±47 ps
   * - ``div8``, ``refmon``, ``wcomp``
     - divides by 8 from 2.0 to 3.2 GHz at every corner; ``ref_ok`` falls 2.8 to 3.2 ns after the reference stops; comparator trip within 0.3 mV of its threshold

Wire loads
----------

The loop bench was run once more at tt with the wire load on every local net doubled to 0.3 fF (``signoff sim signoff/deskew.toml loop --corner tt --at cwire=0.3e-15``), schematic. The line slows, so the bench chose band 0 in place of band 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - 0.15 fF
     - 0.3 fF
     - Margin moves
   * - Lock from the preset
     - 5 cycles
     - 4 cycles
     - from 35 to 36 cycles
   * - Largest \|delay − T\| once locked
     - 10.8 ps
     - 14.5 ps
     - from 4.2 ps to 0.5 ps
   * - Power in lock
     - 0.384 mW
     - 0.432 mW
     - from 1.62 mW to 1.57 mW

The settled error is the figure that the wire load moves most, and it has little margin left. The other rows are not measured yet, so their margins are not reported.

Rules for the logic
-------------------

The logic and the loop model are not written yet. These rules come from the design review and hold for them.

- The sequencer waits for the bias (``pbias`` settles in about 7 ns at tt and 9 ns at ss) and for the divider taps (about 0.4 µs) before the first preset.
- Search trials start below T by construction. During a trial the positive-edge detector is released just after a rising ``ref`` edge and the negative-edge detector just after a falling one, so that feedback comes first for any delay below T, also below T/2.
- ``gate_req`` is deferred until the search and acquisition have ended.
- In hold the window comparators are still read. A ``vctrl`` that has left the window is preset inside the band before the detector is armed again.
- A band step holds the pump and disarms the detector while the preset settles, and the model carries that settling cycle by cycle.

Limitations of this release
---------------------------

Every row that is not met yet stands in ``signoff/pending`` with its reason, and CI prints that list. The main open points of the circuits are these.

- The slow bands (4 to 7) drop pulses at 3.2 GHz, because only falling transitions are starved and the heavy band loads stretch them past half a period. The delay range rows are not measured yet.
- The pump's up current falls 8.7% below its down current at the top of the window at ss, 105 °C, against a 5% budget. A replica-biased or cascoded source is needed.
- Equal 20 ps up and down pulses leave 9% of one pulse's charge at tt, which shows as a positive static error of a few picoseconds in lock.
- ``pbias`` settles 6.7 ns after power-up at tt (``bench/tb_bias_start.sp``). The loop bench arms the detector at 2.9 ns, so its first cycles run with the pump current still moving. The sequencer's bias wait will cover this.
- At ff and 2.0 GHz band 0's short end can lie below T/2, where the detector's release gives the wrong first correction (case S1 of the design review). Search trials need their own release.
