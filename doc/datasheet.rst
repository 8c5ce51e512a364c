spurlessdeskew datasheet
========================

spurlessdeskew is an analog DLL that delays a 2.0 to 3.2 GHz global clock by exactly one period and drives a core's 100 fF clock spine with it, so that the far end of the spine switches with the global clock. It is designed on the ASAP7 predictive FinFET models at 0.7 V ± 5%, 0 to 105 °C. Every analog block is a transistor schematic, and the controller ``deskew_ctrl`` is synthesisable SystemVerilog. No block is drawn yet.

Operation
---------

The reference passes an input receiver (``rx``) and an eight-stage current-starved delay line (``vcdl``). The line's output is gated and buffered (``obuf``) onto the spine, and the far end of the spine returns through a second receiver as ``fb``, so both receivers' delays cancel. The dual-edge TSPC detector (``det_pd``) compares ``ref`` with ``fb`` on both edges, and a single-ended charge pump (``cp``) moves the control voltage ``vctrl`` on a 1.75 pF capacitor (``lf``). Raising ``vctrl`` shortens the delay. A three-bit band code loads every stage with 0 to 7 unit capacitors and sets the pump's current, so that the loop gain stays near π/20 in every band.

The pump steers each source's current either onto ``vctrl`` or into a dump node that a follower holds at ``vctrl``. The sources therefore run all the time, and the short pulses of lock reach ``vctrl`` with the same current as long ones, so the detector-and-pump transfer is close to linear through zero and the loop settles to a fixed point.

At start-up the controller searches the bands from the fastest, presets ``vctrl`` at the chosen band's short-delay end and acquires. ``pd_release`` releases the detectors only once both ``arm`` and the spine gate's retimed enable ``gate_on`` are high, in one of two modes. With ``trial`` high (search and acquisition) the positive-edge detector is released just after a rising ``ref`` edge and the negative-edge detector just after a falling one, which pairs the right edges for any delay between 0 and T. With ``trial`` low (relock and band steps) they are released on a falling and the next rising edge, which pairs the right edges for a delay between T/2 and 3T/2. While ``trial`` is high the window comparator's low side reads ``vth_lm`` in place of ``vth_lo``, so a band whose lock point would lie within the lock-point margin of its long-delay edge is rejected during the search.

Window and preset levels come from one resistor divider of vdd.

.. list-table::
   :header-rows: 1

   * - Level
     - Share of vdd
     - Use
   * - ``vth_hi``
     - 0.64
     - short-delay edge of the window
   * - ``vpre_s``
     - 0.60
     - preset at a band's short-delay end
   * - ``vpre_l``
     - 0.40
     - preset at a band's long-delay end
   * - ``vth_lm``
     - 0.36
     - lock-point margin, read by the low comparator during the search
   * - ``vth_lo``
     - 0.32
     - long-delay edge of the window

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
     - Releases the detector through ``pd_release`` once ``gate_on`` is also high
   * - ``trial``
     - in
     - Release mode and low comparator reference, high during the search and the acquisition
   * - ``spine_en``
     - in
     - Spine gate enable, retimed inside ``obuf`` by two flops on the line's falling edge
   * - ``clk_div``
     - out
     - Reference divided by 8, the logic clock
   * - ``win_hi``, ``win_lo``
     - out
     - ``vctrl`` above ``vth_hi``, or below ``vth_lo`` (``vth_lm`` while ``trial`` is high), sampled on ``clk_div``
   * - ``in_fine``, ``in_coarse``
     - out
     - Feedback edge within the fine (about ±16 ps) or coarse (about ±46 ps) window of the reference edge, at tt
   * - ``ref_ok``
     - out
     - Low within a few nanoseconds after the reference stops
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ± 5%

The controller's pins are those of ``rtl/deskew_ctrl.sv``: ``clk`` (``clk_div``), ``rst_n``, ``gate_req`` from the core, the monitor outputs above as inputs, the analog top's control inputs above as outputs, ``lock`` and ``cal_fail``, and the register port ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we`` and ``reg_rdata[7:0]``.

Loop controller
---------------

``deskew_ctrl`` (``rtl/deskew_ctrl.sv``) runs on ``clk_div``, the reference divided by 8. Its reset ``rst_n`` is asserted asynchronously and released on the second ``clk_div`` edge after it rises. ``gate_req`` and every input from the analog blocks pass a two-flop synchroniser, so the controller acts on a comparator decision three ``clk_div`` edges after the edge that sampled it. Every output comes straight from a flop.

Start-up and band search
~~~~~~~~~~~~~~~~~~~~~~~~

After reset the controller waits 4·``WAIT`` + 1 ``clk_div`` cycles (257 with the default of 64, which is 0.64 µs at 400 MHz) for ``pbias`` and the divider taps to settle. It then enables the spine and searches the bands from band 0, the fastest, one band slower for each trial. A trial holds ``trial`` high throughout, so the low comparator reads ``vth_lm``.

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - Outputs
   * - Preset at the short-delay end
     - 1 cycle
     - ``pre_s`` high, pump off, detector disarmed
   * - Blanking
     - 3 cycles
     - pump on, detector armed, comparators ignored
   * - Watch
     - up to 16 cycles
     - the trial ends at the first sample outside the window

A trial that leaves through the long-delay edge (``win_lo``) moves to the next slower band. A trial that stays inside for its 16 cycles brackets T, and the controller presets that band's short-delay end again and acquires with ``trial`` high. You will see ``cal_fail`` set, with the pump off and the detector disarmed, in these cases:

- any trial leaves through the short-delay edge (``win_hi``);
- band 7 leaves through the long-delay edge, so the reference is too slow;
- the acquisition leaves the window or does not lock within 200 cycles.

Note that a reference faster than band 0's trial start is not caught. Every trial then starts above T, band 0 leaves through ``win_lo`` as for a slow reference, and the search acquires the first band that holds 2T, which the lock detector reads as lock. Keep the reference within 2.0 to 3.2 GHz.

Lock flag
~~~~~~~~~

``lock`` is set after N consecutive ``in_fine`` samples and cleared after M consecutive samples outside ``in_coarse``, one sample per ``clk_div`` cycle. Both counts are registers and default to 4. Counting pauses during presets, during blanking and in hold, so the flag keeps its value through a band step and through clock gating. When ``ref_ok`` falls, ``lock`` is cleared at once without a clock, and the controller restarts from the bias wait once the reference returns.

Drift tracking
~~~~~~~~~~~~~~

Once locked, ``trial`` is low and the comparators read ``vth_hi`` and ``vth_lo``. When ``win_hi`` is seen the controller steps to the next faster band and presets the long-delay level (``pre_l``). When ``win_lo`` is seen it steps to the next slower band and presets the short-delay level (``pre_s``). The band and the preset change on the same ``clk_div`` edge, the pump is held and the detector disarmed for the one preset cycle, and the loop then re-arms with ``trial`` low. After a step both comparators are ignored for 4 cycles, and a further step in the same direction needs one sample with both comparators inside first, or 8 fresh samples in a row outside. A step back the other way needs only the 4 cycles, so a band that turns out not to bracket T is left again at once. Band 0 never steps faster and band 7 never steps slower.

Clock gating
~~~~~~~~~~~~

Raise ``gate_req`` to stop the spine. The request is taken only in tracking, outside the blanking after a step, so a request made during the bias wait, the search, the acquisition or a band step waits until these have ended. The pump stops and the detector is disarmed on one edge, and ``spine_en`` falls on the next. During the hold the comparators are still read. A ``vctrl`` that has leaked past ``vth_lo`` is preset to ``vpre_l``, and one past ``vth_hi`` to ``vpre_s``, for one cycle each time. When you drop ``gate_req``, ``spine_en``, ``arm`` and ``pump_en`` rise on the same edge with ``trial`` low, and ``pd_release`` releases the detector once ``gate_on`` follows. A calibration failure also honours ``gate_req`` by closing the spine gate.

Registers
~~~~~~~~~

Registers are written on the rising ``clk_div`` edge while ``reg_we`` is high, and ``reg_rdata`` follows ``reg_addr`` without a clock. Writes in the two cycles after reset are ignored.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0
     - STATUS
     - read
     - 0x00
     - bit 0 ``lock``, bit 1 ``cal_fail``, bit 2 reference present (synchronised ``ref_ok``), bits 7:4 sequencer state
   * - 1
     - BAND
     - read
     - 0x00
     - bits 2:0 the band in use
   * - 2
     - OVERRIDE
     - read and write
     - 0x00
     - bit 3 enables the override, bits 2:0 the band. With the override enabled the next start skips the search, acquires on that band and never steps
   * - 3
     - LOCK_N
     - read and write
     - 0x04
     - fine samples in a row that set ``lock`` (0 acts as 1)
   * - 4
     - LOCK_M
     - read and write
     - 0x04
     - coarse misses in a row that clear ``lock`` (0 acts as 1)
   * - 5
     - WAIT
     - read and write
     - 0x40
     - bias wait in units of 4 ``clk_div`` cycles
   * - 6
     - COMMAND
     - write
     - 
     - writing 1 to bit 0 restarts the sequencer from the bias wait and clears ``cal_fail``; reads as 0
   * - 7 to 15
     -
     - read
     - 0x00
     - reserved

The sequencer states in STATUS are 0 bias wait, 1 trial preset, 2 trial, 3 acquisition preset, 4 acquisition, 5 tracking, 6 band-step preset, 7 hold entry, 8 hold, 9 hold preset and 10 calibration failed.

Results
-------

The range, release, gate, duty, offset and noise figures in this table come from the second whole run of ``bash .ci/run`` (``signoff run signoff/deskew.toml``) on a clean clone of the previous release, called CI-2 here. None of those benches holds the lock detector, the only block that has changed since. The model, loop and lockdet figures come from ``signoff sim signoff/deskew.toml BENCH --corner C`` runs of this release, after the lock detector changed. The Bench column names the bench of ``signoff/deskew.toml`` that printed each figure. CI-3, the whole ``bash .ci/run`` of this release on a clean clone, ended with ``SIGNOFF OPEN`` and gave the same figures as those ``signoff sim`` runs. Range, loop, release and gate figures are from the transistor schematics, model figures from the loop model fitted to the block benches of the same corner, and the ramp from the RTL in Icarus around that model. The loop bench drives the logic's outputs from bench sources, arms 40 reference cycles after power-up and steps the reference by 0.1 UI at cycle 50.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Bench
     - Kind
     - Run
   * - Shortest loop delay, band 0 at its short end, 3.2 GHz
     - 197.8 ps
     - 289.2 ps
     - 141.6 ps
     - at most 312.5 ps
     - range
     - schematic
     - CI-2
   * - Longest loop delay, slowest band used at 2.0 GHz
     - 547.6 ps
     - 549.6 ps
     - 559.0 ps
     - at least 500 ps
     - range
     - schematic
     - CI-2
   * - Least overlap of adjacent bands
     - 37.4%
     - 23.9%
     - 47.4%
     - at least 10%
     - range
     - schematic
     - CI-2
   * - Least preset overlap (band k+1 at vpre_s against band k at vth_lm)
     - 32.6 ps
     - 19.3 ps
     - 30.4 ps
     - above 0 (project)
     - range
     - schematic
     - CI-2
   * - Band that 3.2 GHz uses
     - 1
     - 0
     - 3
     -
     - loop
     - schematic
     - this release
   * - Lock from the preset at 3.2 GHz, reference cycles
     - 10
     - 5
     - 13
     - at most 40
     - loop
     - schematic
     - this release
   * - Largest \|delay − T\| once locked, before the step
     - 13.3 ps
     - 13.0 ps
     - 14.0 ps
     - at most 15 ps
     - loop
     - schematic
     - this release
   * - Settled mean of delay − T
     - 0.7 ps
     - 2.2 ps
     - −0.8 ps
     -
     - loop
     - schematic
     - this release
   * - Lock ripple, peak to peak over 20 cycles
     - 0.50 ps
     - 0.61 ps
     - 0.56 ps
     - at most 2 ps (project)
     - loop
     - schematic
     - this release
   * - Power of the analog blocks in lock
     - 0.740 mW
     - 0.692 mW
     - 0.857 mW
     - at most 2 mW at tt
     - loop
     - schematic
     - this release
   * - Model against transistors, 20 cycles after a 0.1 UI step
     - 10.1%
     - 10.3%
     - 9.0%
     - at most 20%
     - loop
     - model and schematic
     - this release
   * - Model against transistors, lock transient from the arm
     - 27.5%
     - 26.6%
     - 23.1%
     -
     - loop
     - model and schematic
     - this release
   * - Lock from the sequencer's preset, worst of 2.0, 2.6 and 3.2 GHz
     - 20
     - 20
     - 23
     - at most 32 (16 at tt, stretch)
     - model
     - model
     - this release
   * - Loop gain g at 3.2 GHz, largest slope of the transfer
     - 0.158
     - 0.096
     - 0.170
     - 0.118 to 0.196 at tt
     - model
     - model
     - this release
   * - Largest 2g over bands, 2.0 to 3.2 GHz and vctrl
     - 0.439
     - 0.508
     - 0.383
     - below 1
     - model
     - model
     - this release
   * - Closed form against model at π/20, points
     - 0.0
     - 0.0
     - 0.0
     - at most 1
     - model
     - model
     - this release
   * - Closed form against model at π/10, points
     - 0.0
     - 0.0
     - 0.0
     - at most 1
     - model
     - model
     - this release
   * - Relock after a 10 µs hold, reference cycles
     - 0
     - 0
     - 0
     - at most 8 at ss
     - model
     - model
     - this release
   * - Peak error through the 0 to 105 °C ramp
     - 0.0069 UI
     - 0.0069 UI
     - 0.0123 UI
     - at most 0.25 UI
     - model
     - model and RTL
     - this release
   * - Lock drops during the ramp
     - 0
     - 0
     - 0
     - 0
     - model
     - model and RTL
     - this release
   * - Band steps during the ramp
     - 0
     - 0
     - 0
     - at least 1
     - model
     - model and RTL
     - this release
   * - Least distance of the lock point from a threshold
     - 39.8 mV
     - 47.9 mV
     - 38.4 mV
     - at least 18 mV (project)
     - model
     - model
     - this release
   * - Wrong first corrections after release, of 108 cases
     - 0
     - 0
     - 0
     - 0
     - release
     - schematic
     - this release
   * - Narrowest high spine pulse while spine_en changes
     - 156.4 ps
     - 156.4 ps
     - 157.0 ps
     - at least 125 ps
     - gate
     - schematic
     - CI-2
   * - Narrowest low spine pulse while spine_en changes
     - 156.1 ps
     - 155.7 ps
     - 155.5 ps
     - at least 125 ps
     - gate
     - schematic
     - CI-2
   * - Lowest spine pulse peak while spine_en changes
     - 0.708 V
     - 0.671 V
     - 0.744 V
     - at least 0.63 V
     - gate
     - schematic
     - CI-2
   * - Lowest spine duty over 20 mismatch seeds, 2.0 and 3.2 GHz
     - 45.19%
     - 45.33%
     - 45.77%
     - at least 45%
     - duty
     - schematic
     - CI-2
   * - Highest spine duty over 20 mismatch seeds
     - 53.48%
     - 53.52%
     - 53.41%
     - at most 55%
     - duty
     - schematic
     - CI-2
   * - Static phase error over 20 mismatch seeds, with half the duty error
     -
     - 72.9 ps (``vth_lm`` end only)
     -
     - at most 12 ps at ss (6 ps stretch)
     - offset
     - schematic
     - this release
   * - Added rms jitter, 1 MHz to 1.6 GHz at 3.2 GHz
     - 0.74 ps
     - 0.73 ps
     - 0.66 ps
     - at most 2.5 ps
     - noise
     - estimate from schematic
     - this release
   * - Narrowest fine lock half window over 20 mismatch seeds, 3.2 GHz
     - 18.96 ps
     - 22.02 ps
     - 17.97 ps
     - at least 15 ps (project)
     - lockdet
     - schematic
     - this release
   * - Narrowest coarse half window against the widest fine one
     - 2.107
     - 2.044
     - 2.150
     - at least 2 (project)
     - lockdet
     - schematic
     - this release

The logic bench (RTL in Icarus around the model, no corners) gives 1 failure in 20 cases (the fast reference, see Limitations), and the reset test finds 0 unknown outputs after reset. Three planted faults are caught: swapped pump inputs (release bench), the filter capacitor left at 1 pF (loop gain at tt, model bench) and drift tracking without blanking (logic bench).

The lock transient at tt, with the model beside the transistors, is in ``doc/plots/lock_tt.png``, drawn by ``bench/plot_lock.py`` from the run ``signoff sim signoff/deskew.toml loop --corner tt`` of this release (schematic and model).

.. image:: plots/lock_tt.png

Tuning curves
-------------

The loop delay of each band against ``vctrl`` at each corner's own temperature is drawn in ``doc/plots/tuning_curves.png`` by ``bench/plot_tuning.py`` from the tuning sweeps of the runs ``signoff sim signoff/deskew.toml model --corner C`` on this release's circuits (schematic). A band that no search at a corner reaches is not swept there, so tt shows bands 0 to 4, ss bands 0 to 2 and ff every band. The shaded band is the 312.5 to 500 ps that the loop delay must cover.

.. image:: plots/tuning_curves.png

Block figures
-------------

These come from hand runs of the block benches at the corner named, or from the model stage of a ``signoff run`` where the row says so (schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - Run
   * - ``cp``
     - 287.5 µA up and 289.6 µA down in band 0, 120.2 µA and 121.1 µA in band 7, at tt, 25 °C; up against down −5.7% at ``vth_hi`` and +5.4% at ``vth_lo`` at ss, 105 °C, band 0; leakage with ``en`` low −0.49 nA at tt, −0.90 nA at ss, 105 °C
     - model stage (``bench/blocks.py`` pump deck), ``bench/tb_pump.sp``
   * - ``det_pd`` with ``cp``
     - transfer at 3.2 GHz: zero at −0.72 ps (tt, band 1), 0.55 ps (ss, band 0) and −2.51 ps (ff, band 3), from the model stage of this release; largest slope 1.30, 1.29 and 1.25 times the outer slope, measured before the pump's sources were widened
     - model stage, ``bench/transfer.py``
   * - ``det_pd``
     - reset overlap 28.0 ps at ss; release latency from the ``ref`` edge to the detector's reset, worst edge, 12.6 ps (tt), 15.6 ps (ss), 10.7 ps (ff)
     - ``bench/tb_det.sp``, release bench probes
   * - ``wcomp``
     - worst trip point of 20 seeds within ±9.4 mV of its threshold at every corner, 3σ of 11.0 to 12.3 mV; latency at 3 mV of overdrive 97.9 ps (tt), 133.3 ps (ss), 74.6 ps (ff)
     - ``bench/range.py``
   * - ``lf``
     - C_LF 1.763 pF (tt), 2.025 pF (ss), 1.501 pF (ff); preset settling time constant 566 ps (tt, 25 °C), 939 ps (ss, 105 °C), 362 ps (ff, 0 °C)
     - model stage (``bench/blocks.py`` preset deck)
   * - ``lockdet``
     - fine window ±22 ps and coarse window ±56 ps at tt, ±24 and ±66 ps at ss, ±20 and ±52 ps at ff (nominal, 2 ps steps); over 20 mismatch seeds the fine half window is 19.0 to 24.9 ps at tt, 22.0 to 29.7 ps at ss and 18.0 to 22.4 ps at ff; 29 to 47 µW at the crossings
     - model stage (``bench/blocks.py`` lock-window deck), lockdet bench
   * - ``vcdl`` with ``rx``, ``obuf`` and the spine
     - K_vcdl at mid window 0.58 ps/mV (band 0) to 1.28 ps/mV (band 3) at tt; delay at ``vctrl`` = 0 and 2.0 GHz at most 583 ps (ss), below 2T
     - ``bench/range.py``

Logic bench results
-------------------

``bench/logic.py`` runs the RTL in Icarus with cocotb, closed around the sampled loop model (model, not transistors). One clock of ``clk_div`` steps the model by eight reference cycles with the controller's outputs. The comparator decisions are latched at the ``clk_div`` edge and reach the controller after the comparator latency.

The parameter sets are typed in from schematic block runs. The tt line comes from an earlier hand run of the model stage at 0, 25 and 105 °C, whose line is unchanged since. The pump, leakage, C_LF and preset settling of tt (at 0, 25 and 105 °C) and ss (at 105 °C) come from the model stage of the ``signoff run`` made after the pump's sources were widened and the filter went to 1.75 pF. Their static error, transfer slope and lock windows come from the model-stage runs of this release, after the lock detector and the detector's pulse-ending devices changed. The band ends at ss and ff come from the range bench at the corner's temperature, with the temperature slope of the tt run. The ff set takes these figures from tt at 0 °C, with C_LF scaled by the corner's capacitor spread, until the model stage runs at ff. Every set carries the comparators' worst trip points over 20 seeds and their latency, from the model stage at tt and ss and from the range bench at ff. Two further sets are stresses, not corners: ``ss_rising`` reverses the leakage, and ``tt_drift`` gives the tt line an assumed slope of 0.1 % per °C, because the measured long ends move by less than 5 ps from 0 to 105 °C, so that no temperature ramp takes a locked loop across a band edge.

Run ``bench/logic.py --case NAME`` (repeatable) to run chosen cases, and add ``--strict`` to exit with status 1 when any of them fails.

.. list-table::
   :header-rows: 1

   * - Case
     - Set
     - Result
   * - Cold start at 2.0, 2.6 and 3.2 GHz
     - tt
     - locked on bands 3, 2 and 1, 295 to 304 ``clk_div`` cycles after reset, 19 to 20 reference cycles from the acquisition preset, settled error 0.72 ps
   * - Reference at 1.0 GHz
     - tt
     - ``cal_fail`` set after eight trials, loop held
   * - Reference at 6.0 GHz
     - tt
     - fails: every trial starts above T, and the search acquires band 1 at 2T (333 ps), where the lock detector reads lock
   * - Search trial starting below T/2 (2.0 GHz)
     - ff
     - band 0 starts at 144 ps, locks on band 7
   * - Search 3 ps inside band 0's margin at the worst trip point (2.571 GHz)
     - ss
     - locks on band 0
   * - Search 3 ps past band 0's margin at the worst trip point (2.532 GHz)
     - ss
     - band 1 starts at 375.5 ps, below T, and locks on band 1
   * - Reference absent at start, and lost while locked
     - tt
     - held without a clock, ``lock`` cleared without a clock, restart and relock after 292 ``clk_div`` cycles
   * - ``gate_req`` in each of the 11 sequencer states
     - tt
     - deferred until tracking, pump and detector stopped a cycle before the gate
   * - Hold of 10 µs and of 1 ms with −0.90 nA of leakage (3.2 GHz, 105 °C)
     - ss
     - no preset and 7 presets in hold, every edge within 15 ps after 0 and 13 reference cycles
   * - Hold of 1 ms with +0.90 nA of leakage
     - ``ss_rising``
     - 23 presets at the short-delay edge, every edge within 15 ps after 8 reference cycles
   * - Three releases of the gate
     - tt
     - ``spine_en``, ``arm`` and ``pump_en`` rise together with ``trial`` low
   * - Cooling from 105 to 0 °C over 20 µs across band 1's long edge (2.700 GHz)
     - ``tt_drift``
     - one band step, peak error 0.196 UI, lock held
   * - ``win_hi`` held high for 10 cycles in lock (2.6 GHz)
     - tt
     - one step from band 2 to 1 with ``pre_l`` on the same edge, then back to band 2 and locked; held high for 40 cycles it steps every 14 cycles and walks back afterwards
   * - Lock point after the search (3.2 GHz)
     - ff
     - band 3, 74 mV above ``vth_lo`` against a margin of 29.4 mV, and 161 mV below ``vth_hi``
   * - Register access and lock counts
     - tt
     - lock after 6 fine samples and drop after 3 misses with N = 6 and M = 3

The run ``signoff sim signoff/deskew.toml logic`` of this release gives ``cases = 20`` and ``failures = 1``. The failure is the reference at 6.0 GHz. A reference faster than band 0's trial start (202 ps at vpre_s, tt) makes every trial start above T, the detector then pumps toward the long-delay edge, and the search walks on to the first band that holds 2T. The lock detector compares edges one period apart, so it reads 2T as lock. The same happens at 5.0 GHz, where T = 200 ps lies inside band 0's tuning range (197.6 ps at ``vth_hi``) but below its trial start, and the search takes band 2 at 400 ps. The controller can't tell this from a slow reference, because both leave band 0 through ``win_lo``.

Matching, duty cycle and jitter
-------------------------------

Mismatch is a threshold error of σ = 15 mV on every device whatever its size, drawn from 20 fixed seeds. The ``duty`` and ``offset`` benches copy each block once a seed with its own draws and run the seeds side by side, one ngspice thread a run.

The ``duty`` bench runs the path from the reference's 50 Ω source through ``rx``, the line, ``obuf``, the 100 fF spine and the feedback receiver, in the band and at the ``vctrl`` where the loop locks at 2.0 and 3.2 GHz. Every stage repeats the devices that set its edges, so one threshold error moves an edge by a sixth as much.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Lowest spine duty over 20 seeds
     - 45.19%
     - 45.33%
     - 45.77%
     - at least 45%
   * - Highest spine duty over 20 seeds
     - 53.48%
     - 53.52%
     - 53.41%
     - at most 55%
   * - Nominal duty at 2.0 GHz and 3.2 GHz
     - 48.4%, 49.2%
     - 48.7%, 49.5%
     - 48.3%, 49.0%
     -
   * - σ of the duty at 2.0 GHz
     - 1.97%
     - 2.01%
     - 1.87%
     -

These are hand runs of ``signoff sim signoff/deskew.toml duty --corner C`` (schematic). The low side is closest to its limit at 2.0 GHz, because the nominal path puts its falling edge 9.5 ps early there.

The ``offset`` bench builds one die per seed from both receivers, the detector, the pump and the bias, each part with its own threshold draws, and holds ``vctrl`` at a fixed level with a source. It finds the phase error at the pins at which the die puts no net charge on ``vctrl`` in a reference cycle, and adds half the line's edge split of the same seed at the same point. The receiver that feeds the feedback input carries the draws of that seed's path in the ``duty`` bench, so the line, the spine driver and the feedback receiver are one die too. Two lock points are measured in the band that 3.2 GHz uses, one at each end of the window that a band search leaves: ``vth_lm`` and ``vpre_s``. Each is run at the frequency whose period equals the nominal path delay there, held within 2.0 to 3.2 GHz. Every run starts from an operating point with the pump enabled, so its units run before the detector is released through ``pd_release``.

A seed's zero is placed from the nominal transfer's slope and its own charge at the nominal zero, then read again at the grid points 4 ps apart on either side of the predicted zero. It is interpolated between two points of opposite charge, or taken from the line through its two nearest points where that lies within 1 ps of one of them. The pump with the bias, and the detector, are also run alone at the nominal zero, and the receivers' delay difference is read from a deck of the two receivers, so that every seed's error can be split into its parts. The bench prints a line for each seed with these parts.

.. list-table::
   :header-rows: 1

   * - Figure
     - at ``vth_lm``
     - at ``vpre_s``
   * - Band, ``vctrl`` and frequency
     - 0, 239.4 mV, 2.593 GHz
     - not measured
   * - Nominal zero
     - −2.73 ps
     - not measured
   * - Largest zero of a die over 20 seeds (σ)
     - 71.65 ps (22.95 ps)
     - not measured
   * - Largest pump and bias part
     - 20.50 ps
     - not measured
   * - Largest detector part
     - 3.72 ps
     - not measured
   * - Largest receiver part
     - 0.68 ps
     - not measured
   * - Largest half edge split of the line
     - 11.21 ps
     - not measured
   * - Static phase error, worst seed
     - 72.88 ps
     - not measured

These figures are from ``signoff sim signoff/deskew.toml offset --corner ss`` of this release with the pump of this release (schematic). That run was stopped during the ``vpre_s`` end, so the ``vpre_s`` column and the worst over both ends were not measured. At ``vth_lm`` the worst static error is 72.9 ps (seed 7) against the 12 ps limit, so the static phase error is not met. A die's zero follows its pump and bias part, which reaches 20.5 ps, while the detector's part stays under 3.8 ps and the receivers' under 0.7 ps. Seed 7's transfer falls to a tenth or a sixth of the nominal slope from 5 ps of error on (an earlier run of the bench that stopped on this seed, and a hand check at 60, 75 and 90 ps), so its zero lies at 71.7 ps while its pump part, read from the nominal slope, is 10.9 ps. The line's half edge split at ``vth_lm`` reaches 11.2 ps, so this end would miss the limit even with an ideal pump. A current-matched pump is the planned repair of the pump's part.

The receiver repeats every device (four one-fin devices in each first-stage position and three in each second-stage position), since the difference between the reference and feedback receivers enters the static error directly. At ss, driving 1 fF from 50 Ω with 15 ps edges, its delay is 15.0 ps rising and 14.6 ps falling, and its input with its wire takes 0.54 fF, which leaves the input edge at 9.0 ps from 20% to 80% (hand deck, schematic).

The ``noise`` bench estimates the spine's added jitter at 3.2 GHz from 1 MHz to 1.6 GHz. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate: ``.noise`` gives each group's device noise at bias points through the cycle, small charge kicks in one transient give each node's impulse sensitivity, and the loop's shaping is applied, high-pass for the line's common-mode noise and low-pass for the pump and bias noise on ``vctrl``. No jitter is read from a noiseless transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Added rms jitter, worse spine edge
     - 0.74 ps
     - 0.73 ps
     - 0.66 ps
     - at most 2.5 ps
   * - Share of the line, buffer, receivers and ``vctrl``
     - 72, 3, 4, 20%
     - 75, 5, 11, 8%
     - 70, 3, 3, 25%
     -
   * - Loop gain and closed-loop bandwidth at the lock point
     - 0.138, 167 MHz
     - 0.077, 85 MHz
     - 0.146, 177 MHz
     -

These are runs of ``signoff sim signoff/deskew.toml noise --corner C`` on this release's circuits (schematic devices, estimate). The phase noise by source at tt is in ``doc/plots/phase_noise.png``, drawn by ``bench/plot_noise.py`` from that run's ``phase_noise.csv``. The line's own noise dominates. Below the loop bandwidth half of it remains, because the loop corrects the mean of the rising and falling edges and not their difference.

.. image:: plots/phase_noise.png

Device capacitances
-------------------

Every figure in this datasheet comes from the transistor schematics. The ASAP7 cards are BSIM-CMG models that size each device from its ``nfin`` and gate length, and the subcircuits pass no drain or source areas or perimeters. The cards set a gate overlap of 0.16 fF/µm on each side and no junction capacitance parameters, so a drain's capacitance is its gate overlap and, while the device is on, its share of the channel charge. Both grow with ``nfin``. The one-device bench ``bench/tb_junction.sp`` (``make bench-junction``, tt, small-signal at 1 GHz with the drain at vdd/2) gives these figures.

.. list-table::
   :header-rows: 1

   * - Device
     - nfin 1
     - nfin 2
     - nfin 4
   * - ``nmos_rvt`` or ``pmos_rvt`` off, drain
     - 11.3 aF
     - 22.6 aF
     - 45.1 aF
   * - ``nmos_rvt`` on, drain
     - 13.5 aF
     - 27.0 aF
     - 54.1 aF
   * - ``pmos_rvt`` on, drain
     - 13.9 aF
     - 27.9 aF
     - 55.8 aF

The drain capacitance less the gate-to-drain part is under 3 aF in every case, so the junction term is close to zero. The 0.15 fF of ``{cwire}`` on every local net is therefore the larger load on a small node, and it also stands for the diffusion and contact capacitance that a drawn layout would add.

Crossings
---------

The sign-off corners pair the slow process with 105 °C and the fast process with 0 °C. ``make crossings`` runs each block's shortest bench once at the crossings that the specification's ranges also allow, outside CI, and writes every figure and failure to ``doc/crossings.csv`` (runs in ``build/cross/``, schematic). The crossings are slow and cold (ss, 0 °C, 0.665 V), fast and hot at low supply (ff, 105 °C, 0.665 V), and the passives against the transistors (ff with ``rscale`` and ``cscale`` at 1.15, ss with both at 0.85).

.. list-table::
   :header-rows: 1

   * - Block, bench
     - Slow and cold
     - Fast, hot, low supply
     - ff, passives +15%
     - ss, passives −15%
   * - ``bias``, ``tb_bias_start.sp``: ``pbias`` start-up
     - 7.5 ns
     - 3.2 ns
     - 4.9 ns
     - 4.2 ns
   * - ``lf``, ``tb_lf.sp``: largest preset error 2.5 ns after the pulse
     - deck fails
     - 2.5 mV
     - 5.1 mV
     - 10.0 mV
   * - ``div8``, ``tb_div8.sp``: ratio at 2.0 and 3.2 GHz
     - 8
     - 8
     - 8
     - 8
   * - ``refmon``, ``tb_refmon.sp``: ``ref_ok`` fall after the reference stops
     - 5.3 ns
     - 2.5 ns
     - 2.2 ns
     - 4.7 ns
   * - ``lockdet``, ``tb_lockdet.sp``: fine and coarse half windows, sliding ``fb``
     - ±24.5 ps, ±63.5 ps
     - −21.5 to +22.5 ps, ±56.5 ps
     - ±25.5 ps, ±63.5 ps
     - ±22.5 ps, ±58.5 ps
   * - ``wcomp``, ``tb_wcomp.sp``: trip points against their thresholds, three comparators
     - −1.3 to +0.5 mV
     - −2.2 to +0.7 mV
     - −2.0 to +1.4 mV
     - −1.8 to +0.3 mV
   * - ``pd_release`` and detectors, release bench: wrong first corrections of 108
     - 0
     - 0
     - 0
     - 0
   * - ``rx``, ``vcdl``, ``obuf``, gate bench: narrowest spine pulse, lowest peak
     - 154.3 ps, 0.672 V
     - 155.8 ps, 0.673 V
     - 155.4 ps, 0.744 V
     - 155.5 ps, 0.671 V
   * - ``cp``, ``tb_pump.sp``: up against down, band 0, at ``vth_hi`` and ``vth_lo``
     - not finished
     - −5.0%, +5.9%
     - not finished
     - not run

The release runs at the crossings were made before the detector's inputs were given equal loads and before its pulse-ending devices were widened. The lock detector, comparator and gate runs are of this release's circuits, the others of blocks unchanged since their runs. The gate bench was run again at every crossing from the supply-ramp start. Two decks still do not give every figure, and both are listed in ``signoff/pending``: ``tb_lf.sp`` stops at ss, 0 °C with a transient solution failure, as it does at ff, and the pump deck finished only at fast, hot and low supply, where its currents differ by more than the 5% budget, as they do at ss, 105 °C. The pump runs at two other crossings were stopped after 90 minutes each without a result, and the last was not started. Neither deck failure shows a block failing.


Wire loads
----------

No block is drawn, so every local net carries an estimated 0.15 fF of wire (``{cwire}``). To show how much the design leans on that estimate, ``make wireloads`` runs every bench at every corner of its rows again with 0.3 fF on every local net (``signoff sim signoff/deskew.toml BENCH --at cwire=0.3e-15``, runs in ``build/wire/``) and writes the table below, failures too, against the runs at 0.15 fF named below it. The logic and reset benches run RTL, which no wire load reaches. A row is marked where its margin with doubled loads is below a fifth of its limit, or a tenth of the band for a row with two limits.

.. include:: wireloads.rst

The 0.15 fF column takes the range, gate and duty figures from CI-2, and the model, loop, release, offset, noise and lockdet figures from the ``signoff sim`` runs of this release named under Results. ``failed`` in the 0.3 fF column means that the bench stopped at that corner, and ``no value`` that it was not run there. Every doubled-load run was made on this release's circuits.

The line is the block that the wire loads move most. A stage node carries well under 1 fF, so 0.15 fF more on every net slows the line by about a third, and at ss band 0's short end moves from 289 ps to 394 ps, past the 312.5 ps period of 3.2 GHz. At ss with doubled loads the range, duty, offset, noise, model and loop benches therefore find no lock point at 3.2 GHz, and this stays listed as ``wire_range_ss``. A line with larger loads of its own and stronger stages, so that wiring is a smaller share of each node, is the repair.

At tt and ff the doubled loads cost little. The model locks in 19 and 22 cycles with a gain of 0.144 at tt, the release holds its first sign in all 108 cases at every corner, and the narrowest spine pulse falls to 146.9 ps at ss. Two blocks were mended for this table. The release gave 20 and 26 wrong first corrections at tt and ss until the PET's pulse-ending devices and the release latch's enable pull-up were widened, and the lock detector's windows widened by half until its resistor stages were loaded with MOS capacitors (see the design failures). At ss with doubled loads the lock detector's window search still reads inside again at 86 ps and stops, which is listed as ``wire_lockdet_ss``.

Limitations
-----------

Every row that is not met, and every part that is not built, stands in ``signoff/pending`` with its reason, and CI prints that list. The main limitations of this release are these.

- A reference faster than band 0's trial start is acquired at 2T and reads as locked, so ``cal_fail`` is not set. Keep the reference within 2.0 to 3.2 GHz.
- The 0 to 105 °C ramp takes no band step, because the line's delay moves by under 15 ps over temperature near the lock points that the search leaves. Drift tracking is exercised in the logic bench on a stress set with an assumed temperature slope.
- The static phase error with mismatch is 72.9 ps at ss at the ``vth_lm`` end of the window over 20 seeds, against 12 ps. The bias mirrors and the pump's sources unbalance the up and down currents of a mismatched die, and the line's half edge split reaches 11.2 ps at that end.
- With the estimated wire loads doubled, the line at ss no longer reaches the 312.5 ps period of 3.2 GHz, and the lock detector's window search at ss reads inside again at 86 ps. Treat the wire loads of a layout as part of the line's design.
- The detectors' reset overlap is 28 ps at ss against a 20 ps budget, and the pump's up and down currents differ by up to 5.7% at the window ends at ss, 105 °C.
- The pump's follower runs out of headroom at ``vth_lo``, where the disabled pump has no operating point at 0 °C, so the leakage is taken from ``vth_lm`` up.
- The controller has not been through the OpenROAD flow, and on transistors the loop still runs from bench sources in place of the RTL.
