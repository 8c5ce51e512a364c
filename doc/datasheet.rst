spurlessdeskew datasheet
========================

spurlessdeskew is an analog DLL that delays a 2.0 to 3.2 GHz global clock by exactly one period and drives a core's 100 fF clock spine with it, so that the far end of the spine switches with the global clock. It is designed on the ASAP7 predictive FinFET models at 0.7 V ± 5%, 0 to 105 °C. Every analog block is a transistor schematic, and the controller ``deskew_ctrl`` is synthesisable SystemVerilog. No block is drawn yet.

Operation
---------

The reference passes an input receiver (``rx``) and an eight-stage current-starved delay line (``vcdl``). The line's output is gated and buffered (``obuf``) onto the spine, and the far end of the spine returns through a second receiver as ``fb``, so both receivers' delays cancel. The dual-edge TSPC detector (``det_pd``) compares ``ref`` with ``fb`` on both edges, and a single-ended charge pump (``cp``) moves the control voltage ``vctrl`` on a 1.75 pF capacitor (``lf``). Raising ``vctrl`` shortens the delay. The outputs of the line's second and fourth stages leave through small buffers as ``tap2`` and ``tap4``, in phase with ``ref``, for the lock detector's harmonic check. A three-bit band code loads every stage with 0 to 7 unit capacitors and sets the pump's current, so that the loop gain stays near π/20 in every band.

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
   * - ``vpre_m``
     - 0.50
     - preset halfway between ``vpre_s`` and ``vpre_l``, for drift band steps
   * - ``vpre_l``
     - 0.40
     - preset at a band's long-delay end
   * - ``vth_lm``
     - 0.33
     - lock-point margin, read by the low comparator during the search
   * - ``vth_lo``
     - 0.29
     - long-delay edge of the window

The low end sits where the line's always-on footers carry most of a stage's fall, so that at ff, 105 °C, where the line is fastest there, the slowest band still reaches 512 ps at ``vth_lm`` with the low comparator's worst trip point: 500 ps with the 12 ps static phase error limit to spare for the loop's settled offset.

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
   * - ``pre_s``, ``pre_l``, ``pre_m``
     - in
     - Preset ``vctrl`` at the short-delay, long-delay or middle level. At most one is high at a time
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
   * - ``harm``
     - out
     - High when ``tap2`` or ``tap4`` of the line is high at the rising reference edge, which marks a lock on 2T or 3T. Meaningful only near lock
   * - ``ref_ok``
     - out
     - Low within a few nanoseconds after the reference stops
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ± 5%

The controller ``deskew_ctrl`` has these ports. Every input except ``rst_n`` and the register port passes a two-flop synchroniser on ``clk``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - ``clk_div`` from the analog top
   * - ``rst_n``
     - in
     - Reset, asserted low without a clock and released on the second ``clk`` edge after it rises
   * - ``gate_req``
     - in
     - Clock gating request from the core
   * - ``win_hi``, ``win_lo``, ``in_fine``, ``in_coarse``
     - in
     - The analog top's monitor outputs of the same names
   * - ``ref_ok``
     - in
     - Reference present. Its fall clears ``lock``, the lock counters and the input synchronisers without a clock, and they are released two ``clk`` edges after it returns
   * - ``harm``
     - in
     - High when the lock detector's samplers on the line's ``tap2`` or ``tap4`` read high at the rising ``ref`` edge, which marks a lock on 2T or 3T. It is read once in each acquisition
   * - ``band[2:0]``, ``pre_s``, ``pre_l``, ``pre_m``, ``pump_en``, ``arm``, ``trial``, ``spine_en``
     - out
     - The analog top's control inputs of the same names (``band[0]`` drives ``band0``)
   * - ``lock``
     - out
     - Lock flag
   * - ``cal_fail``
     - out
     - Calibration failed. The loop is held until a restart
   * - ``reg_addr[3:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - Register address, write data and write enable, sampled on ``clk``
   * - ``reg_rdata[7:0]``
     - out
     - Register read data for ``reg_addr``, without a clock

Loop controller
---------------

``deskew_ctrl`` (``rtl/deskew_ctrl.sv``) runs on ``clk_div``, the reference divided by 8. Its reset ``rst_n`` is asserted asynchronously and released on the second ``clk_div`` edge after it rises. ``gate_req`` and every input from the analog blocks pass a two-flop synchroniser, so the controller acts on a comparator decision three ``clk_div`` edges after the edge that sampled it. Every output comes straight from a flop.

Layout of the controller
~~~~~~~~~~~~~~~~~~~~~~~~

``flow/run_flow.py`` takes ``deskew_ctrl`` through the stock OpenROAD flow for asap7 (``make flow``, or the ``flow`` bench of the sign-off). Yosys reads the SystemVerilog with its slang front end and synthesises at the slow corner. The flow repairs and times at the slow and fast corners with a 5% derate, early and late, and repairs hold with a margin of 10 ps. ``clk`` is constrained at 400 MHz, and the six synchronised inputs, ``ref_ok`` and ``rst_n`` are false paths. The bench then times the routed design with its extracted parasitics one corner at a time and reads the router's violations.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - Worst setup slack, slow and fast corners
     - 1222.4 ps
     - at least 0
   * - Worst hold slack, slow and fast corners
     - 25.4 ps
     - at least 0
   * - Routing violations
     - 0
     - 0
   * - Cells, fill and taps aside
     - 811
     -
   * - Power at 400 MHz, OpenSTA's default activity, worse corner
     - 0.096 mW
     - at most 2 mW

These figures are from the extracted layout of the ``flow`` bench in CI-7 (commit f29b71c). The flow's own ``make lvs`` fails as installed, so LVS is not run on the controller, and the layout is not checked against the netlist. ``doc/plots/layout.png`` shows the routed controller from the final GDS of that bench (``make layout-plot``).

.. image:: plots/layout.png
   :width: 50%

Start-up and band search
~~~~~~~~~~~~~~~~~~~~~~~~

After reset the controller waits 4000 ``clk_div`` cycles (``BIAS_WAIT_CYCLES``), which is 10 µs with a 3.2 GHz reference and 16 µs at 2.0 GHz. The wait is sized for the pump's matching loop, which must settle before the first trial, and it also covers ``pbias`` and the divider taps (about 0.4 µs). Note that the pump of this release does not contain the matching loop yet. The controller then enables the spine and searches the bands from band 0, the fastest, one band slower for each trial. A trial holds ``trial`` high throughout, so the low comparator reads ``vth_lm``.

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

- any trial leaves through the short-delay edge (``win_hi``)
- band 7 leaves through the long-delay edge, so the reference is too slow
- the acquisition leaves the window or does not lock within 200 cycles
- ``harm`` is high at the acquisition's first ``in_fine`` sample, so the loop holds 2T or 3T

The last case is the harmonic check. A reference faster than band 0's trial start (202 ps at ``vpre_s``, tt) makes every trial start above T. Band 0 then leaves through ``win_lo`` as it would for a slow reference, and the search acquires the first band that holds 2T. The lock detector's window samplers compare edges one period apart, so they read 2T as lock. Two more samplers in ``lockdet`` read the line's ``tap4`` and ``tap2`` on the rising ``ref`` edge. With D_out the delay of ``obuf``, the spine and the feedback receiver (52 ps at ff to 96 ps at ss), a loop locked on T has ``tap4`` (T − D_out)/2 before that edge, in the low half of ``ref``, and a loop locked on 2T has it in the high half. ``tap2`` reads high on 3T in the same way, and ``harm`` is high when either sampler reads high.

The controller reads ``harm`` once in each acquisition, at the first ``in_fine`` sample after the blanking, and an acquisition on an overridden band is checked in the same way. It never reads ``harm`` in tracking, band steps or holds, because a late error of D_out moves ``tap4`` across T/2 on a good part, and a band step may reach that error.

Harmonic check
~~~~~~~~~~~~~~

The lock detector holds two more samplers, clocked by the rising ``ref`` edge through two inverters of their own. Each tap passes two like inverters before its sampler, so that the sampler decides a few picoseconds after the ``ref`` edge at the pins. One reads the line's second stage (``tap2``) and one its fourth (``tap4``), both in phase with the line's input, and ``harm`` is their OR. Locked on T, ``tap4`` lies (T − D_out)/2 before the ``ref`` edge, where D_out is the delay of the output path (``obuf``, the spine and the feedback receiver), so it is sampled low. Locked on 2T it is sampled high. ``tap2`` is sampled low on T and high on 3T. A late error of D_out moves ``tap4`` across the sampling point, so ``harm`` is meaningful only near lock, and the controller reads it once, when an acquisition first holds ``in_fine``.

The lockdet bench prints ``harm_margin_ps``, the least distance of either tap's nearest edge from the time at which its sampler flips, over the 20 seeds. Each sampler's flip time is bracketed to 0.5 ps for the nominal cell and every seed, at 3.2 GHz. The tap edges come from the nominal path (receiver, line, ``obuf``, the 100 fF spine and the feedback receiver) at three ``vctrl`` levels around each lock point, fitted against the loop delay. The T case is the 3.2 GHz lock point, with the widest fine half window as error either way. The limit is 5 ps, which is 3σ of a sampler's flip time with 1 ps budgeted for σ, plus the 2 ps lock ripple budget. The bench prints the measured σ as ``flip_sigma_ps``, and the limit holds only while that figure stays at or below 1 ps.

A lock on 2T or 3T needs a path that carries a clock whose period is a half or a third of the loop delay, and a starved stage swallows pulses only about two stage delays wide. The bench therefore runs 2T and 3T at the top of the window (``vth_hi`` less 10 mV, and 10 mV either side for the fit), where a band's stages are fastest, and halves the bands to find the slowest band whose path keeps every edge. 3T is searched no slower than the band found for 2T. A case that no band carries can't lock at that corner. The bench prints a line that names it, counts it in ``harm_cases_absent`` and leaves it out of ``harm_margin_ps``, so that figure covers only the cases that can occur, and an absent case is not a pass of that case.

The table gives the lockdet bench's figures (``signoff sim signoff/deskew.toml lockdet --corner C`` of this release, schematic, nominal path with the samplers of 20 seeds). Margins are the worst over the seeds, and the T margin takes the widest fine half window of the seeds as error either way.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Nominal flip time, rising and falling tap
     - 5.85 ps, 8.87 ps
     - not run
     - 5.13 ps, 6.96 ps
   * - Largest σ of a flip time (``flip_sigma_ps``)
     - 1.05 ps
     - not run
     - 0.82 ps
   * - Margin locked on T, 3.2 GHz (``harm_margin_t_ps``)
     - 11.96 ps (band 1, ±24.92 ps)
     - not run
     - 9.77 ps (band 3, ±22.42 ps)
   * - Margin locked on 2T (``harm_margin_2t_ps``)
     - 19.98 ps (band 2, 7.953 GHz)
     - not run
     - 15.99 ps (band 4, 9.337 GHz)
   * - Locked on 3T
     - can't lock, no band carries the clock
     - not run
     - can't lock, no band carries the clock
   * - ``harm_margin_ps``, limit at least 5 ps
     - 11.96 ps
     - not run
     - 9.77 ps

At tt the largest flip-time σ is 1.05 ps, just above the 1 ps that the limit budgets, and the margin of 11.96 ps still exceeds 3σ plus the ripple budget (5.15 ps). The path carries 2T no slower than band 2 at tt (7.95 GHz) and band 4 at ff (9.34 GHz), and 3T in no band, so a harmonic lock can occur only for a reference far above 3.2 GHz. The search takes a band that loses the clock to mean that every slower band loses it too, so not every band is simulated. The tt and ff runs were made before the line's footers and keepers were repeated as three-fin and one-fin devices, and have not been repeated on that line. The lockdet bench has not been run at ss since the taps got their delay inverters, so the ss lock window figures under Results come from the run before that change, and no ss harm margin is given.

Lock flag
~~~~~~~~~

``lock`` is set after N consecutive ``in_fine`` samples and cleared after M consecutive samples outside ``in_coarse``, one sample per ``clk_div`` cycle. Both counts are registers and default to 4 (N from 1 to 128, M from 1 to 255). Counting pauses during presets, during blanking and in hold, so the flag keeps its value through a band step and through clock gating. When ``ref_ok`` falls, ``lock``, its counters and the input synchronisers are cleared at once without a clock. They are released from the synchronised reference two ``clk_div`` edges after ``ref_ok`` returns, when the sequencer has already restarted from the bias wait, so samples taken before the loss can't set ``lock`` again.

Drift tracking
~~~~~~~~~~~~~~

Once locked, ``trial`` is low and the comparators read ``vth_hi`` and ``vth_lo``. When ``win_hi`` is seen the controller steps to the next faster band, and when ``win_lo`` is seen it steps to the next slower band. Both steps preset the middle level ``vpre_m`` (``pre_m``). Adjacent bands overlap by about half a span, so the delay that a step leaves behind lies near the middle of the new band. A preset at either end level would start the new band up to 0.6 UI from T. With ``vpre_m`` at 0.50·vdd, ramps over 20 µs that cross one band edge between 2.0 and 3.2 GHz peak at 0.24 UI or less in both directions, on the tt, ss and ff sets with the drift set's assumed slope of 0.2% per degree (hand runs of the logic bench's crossing test, model and RTL). The band and the preset change on the same ``clk_div`` edge, the pump is held and the detector disarmed for the one preset cycle, and the loop then re-arms with ``trial`` low. After a step both comparators are ignored for 4 cycles, and a further step in the same direction needs one sample with both comparators inside first, or 8 fresh samples in a row outside. A step back the other way needs only the 4 cycles, so a band that turns out not to bracket T is left again at once. Band 0 never steps faster and band 7 never steps slower. Tracking works in the same way on a band set through the OVERRIDE register.

Clock gating
~~~~~~~~~~~~

Raise ``gate_req`` to stop the spine. The request is taken only in tracking, outside the blanking after a step, so a request made during the bias wait, the search, the acquisition or a band step waits until these have ended. The pump stops and the detector is disarmed on one edge, and ``spine_en`` falls on the next. During the hold the comparators are still read. A ``vctrl`` that has leaked past ``vth_lo`` is preset to ``vpre_l``, and one past ``vth_hi`` to ``vpre_s``, for one cycle each time. When you drop ``gate_req``, ``spine_en``, ``arm`` and ``pump_en`` rise on the same edge with ``trial`` low, and ``pd_release`` releases the detector once ``gate_on`` follows. A calibration failure also honours ``gate_req`` by closing the spine gate. A restart written to COMMAND during a hold waits until ``gate_req`` falls, so the spine of a stopped core stays stopped.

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
     - bit 3 enables the override, bits 2:0 the band. The override is read when the bias wait ends, so it takes effect at the next start, where it skips the search and acquires on that band. Drift tracking then steps bands as it does after a search
   * - 3
     - LOCK_N
     - read and write
     - 0x04
     - fine samples in a row that set ``lock``, 1 to 128. A write of 0 is stored as 1, and a write above 128 as 128, so that the acquisition's limit of 200 cycles keeps 72 cycles for blanking, synchronisers and settling
   * - 4
     - LOCK_M
     - read and write
     - 0x04
     - coarse misses in a row that clear ``lock``, 1 to 255. A write of 0 is stored as 1
   * - 6
     - COMMAND
     - write
     - 
     - writing 1 to bit 0 restarts the sequencer from the bias wait and clears ``cal_fail``. A restart written in hold waits until ``gate_req`` falls, so the spine stays stopped. Reads as 0
   * - 5, and 7 to 15
     -
     - read
     - 0x00
     - reserved

The sequencer states in STATUS are 0 bias wait, 1 trial preset, 2 trial, 3 acquisition preset, 4 acquisition, 5 tracking, 6 band-step preset, 7 hold entry, 8 hold, 9 hold preset and 10 calibration failed.

Results
-------

Each figure names its run in the Run column. CI-9 is the whole ``bash .ci/run`` of this release on a clean clone with an empty HOME (commit f9fc9ae), and the README's table gives every figure of it; the range rows below are from CI-9. CI-4 is an earlier whole run (commit 0e0762e), and a ``signoff sim`` run named in the column was made after it; those rows have not been brought forward to CI-9. CI-4 stopped in the model and loop benches at ff and in two release cases, and those were rerun after the repairs named under the design failures. Range, loop, lockdet, release, gate, duty, offset and noise figures are from the transistor schematics. Model figures are from the loop model fitted to the block benches of the same corner.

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
     - 162.0 ps
     - 244.9 ps
     - 112.7 ps
     - at most 312.5 ps
     - range
     - schematic
     - CI-9
   * - Longest loop delay, slowest band used at 2.0 GHz
     - 534.2 ps
     - 674.0 ps
     - 566.4 ps
     - at least 500 ps
     - range
     - schematic
     - CI-9
   * - Least overlap of adjacent bands
     - 44.9%
     - 37.9%
     - 51.1%
     - at least 10%
     - range
     - schematic
     - CI-9
   * - Least preset overlap (band k+1 at vpre_s against band k at vth_lm)
     - 56.1 ps
     - 62.4 ps
     - 43.2 ps
     - above 0 (project)
     - range
     - schematic
     - CI-9
   * - Slowest band used at 2.0 GHz, at ``vth_lm`` with the low comparator's worst trip point
     - 516.8 ps
     - 646.9 ps
     - 544.7 ps, and 521.3 ps at 105 °C
     - at least 512 ps, at every corner and at ff, 105 °C (project)
     - range
     - schematic
     - CI-9
   * - Line gain at the 3.2 GHz lock point
     - 0.96 ps/mV
     - 0.98 ps/mV
     - 0.93 ps/mV
     -
     - range
     - schematic
     - CI-9
   * - Shortest loop delay with every wire load doubled to 0.3 fF
     -
     - 258.6 ps
     -
     - at most 297 ps (project)
     - range_wire
     - schematic
     - CI-9
   * - Longest loop delay with every wire load doubled
     -
     -
     - 570.9 ps
     - at least 525 ps (project)
     - range_wire
     - schematic
     - CI-9
   * - Band that 3.2 GHz uses
     - 1
     - 0
     - 3
     -
     - loop
     - schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Lock from the preset at 3.2 GHz, reference cycles
     - 15
     - 11
     - 17
     - at most 40
     - loop
     - schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Largest \|fb − ref\| at the detector's inputs once locked, before the step
     - 13.1 ps
     - 12.6 ps
     - 14.2 ps
     - at most 15 ps
     - loop
     - schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Settled mean of fb − ref at the detector's inputs
     - 1.0 ps
     - 2.5 ps
     - −0.5 ps
     -
     - loop
     - schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Lock ripple, peak to peak over 20 cycles
     - 1.26 ps
     - 0.88 ps
     - 1.37 ps
     - at most 2 ps (project)
     - loop
     - schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Power of the analog blocks in lock
     - 0.877 mW
     - 0.780 mW
     - 1.083 mW
     - at most 2 mW at tt
     - loop
     - schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Model against transistors, 20 cycles after a 0.1 UI step
     - 13.0%
     - 14.5%
     - 10.6%
     - at most 20%
     - loop
     - model and schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Model against transistors, lock transient from the arm
     - 8.9%
     - 28.4%
     - 33.8%
     -
     - loop
     - model and schematic
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Lock from the sequencer's preset, worst of 2.0, 2.6 and 3.2 GHz
     - 22
     - 22
     - 25
     - at most 32 (16 at tt, stretch)
     - model
     - model
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Loop gain g at 3.2 GHz, largest slope of the transfer
     - 0.121
     - 0.136
     - 0.135
     - 0.118 to 0.196 at tt
     - model
     - model
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Largest 2g over bands, 2.0 to 3.2 GHz and vctrl
     - 0.428
     - 0.507
     - 0.344
     - below 1
     - model
     - model
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Closed form against model at π/20 and π/10, points
     - 0.0
     - 0.0
     - 0.0
     - at most 1
     - model
     - model
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Relock after a 10 µs hold, reference cycles
     - 0
     - 0
     - 0
     - at most 8 at ss
     - model
     - model
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Peak error through the 0 to 105 °C ramp
     - 0.0107 UI
     - 0.0049 UI
     - 0.0154 UI
     - at most 0.25 UI
     - model
     - model and RTL
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Lock drops during the ramp
     - 0
     - 0
     - 0
     - 0
     - model
     - model and RTL
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Band steps during the ramp
     - 0
     - 0
     - 0
     - at least 1
     - model
     - model and RTL
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Least distance of the lock point from a threshold
     - 40.0 mV
     - 39.0 mV
     - 40.2 mV
     - at least 18 mV (project)
     - model
     - model
     - CI-4 (tt, ss), signoff sim after CI-4 (ff)
   * - Wrong first corrections after release, of 108 cases
     - 0
     - 0
     - 0
     - 0
     - release
     - schematic
     - CI-4 (ss), reruns after the repair (tt, ff)
   * - Narrowest high spine pulse while spine_en changes
     - 154.4 ps
     - 148.8 ps
     - 156.4 ps
     - at least 125 ps
     - gate
     - schematic
     - CI-4
   * - Narrowest low spine pulse while spine_en changes
     - 158.1 ps
     - 163.6 ps
     - 156.0 ps
     - at least 125 ps
     - gate
     - schematic
     - CI-4
   * - Lowest spine pulse peak while spine_en changes
     - 0.708 V
     - 0.671 V
     - 0.744 V
     - at least 0.63 V
     - gate
     - schematic
     - CI-4
   * - Lowest spine duty over 20 mismatch seeds, 2.0 and 3.2 GHz
     - 45.78%
     - 45.68%
     - 45.80%
     - at least 45%
     - duty
     - schematic
     - CI-4
   * - Highest spine duty over 20 mismatch seeds
     - 51.93%
     - 52.11%
     - 52.14%
     - at most 55%
     - duty
     - schematic
     - CI-4
   * - Static phase error over 20 mismatch seeds at the vth_lm end, with half the duty error
     -
     - 74.7 ps
     -
     - at most 12 ps at ss (6 ps stretch)
     - offset
     - schematic
     - CI-4
   * - Added rms jitter, 1 MHz to 1.6 GHz at 3.2 GHz
     - 0.46 ps
     - 0.49 ps
     - 0.41 ps
     - at most 2.5 ps
     - noise
     - estimate from schematic
     - CI-4
   * - Narrowest fine lock half window over 20 mismatch seeds, 3.2 GHz
     - 19.21 ps
     - 21.77 ps
     - 17.96 ps
     - at least 15 ps (project)
     - lockdet
     - schematic
     - CI-4
   * - Narrowest coarse half window against the widest fine one
     - 2.106
     - 2.052
     - 2.160
     - at least 2 (project)
     - lockdet
     - schematic
     - CI-4
   * - Least harm sampler margin, on T with the fine window's error either way and on 2T
     - 9.47 ps
     - 14.41 ps
     - 7.59 ps
     - at least 5 ps (project)
     - lockdet
     - schematic
     - CI-4

The two loop rows of fb − ref are read between the receivers' outputs, ``ref`` and ``fb``, which are the detector's inputs. At the pins the spine leads ``ref_in`` by a further few picoseconds, because the feedback receiver sees the spine's slower edge; no bench measures this part, and the static phase error figure does not include it.

Tuning curves
-------------

The loop delay of each band against ``vctrl`` at each corner's own temperature is drawn in ``doc/plots/tuning_curves.png`` by ``bench/plot_tuning.py`` from the model bench's tuning sweeps of CI-9 (schematic). A band that no search at a corner reaches is not swept there, so tt shows bands 0 to 5, ss bands 0 to 3 and ff every band. The shaded band is the 312.5 to 500 ps that the loop delay must cover.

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
     - 287.5 µA up and 289.6 µA down in band 0, 120.2 µA and 121.1 µA in band 7, at tt, 25 °C; up against down −5.7% at ``vth_hi`` and +5.4% at ``vth_lo`` at ss, 105 °C, band 0; leakage with ``en`` low and the filter's three preset drivers off −0.54 nA at tt, −0.99 nA at ss, 105 °C (−0.49 and −0.90 nA before the middle driver was added)
     - model stage (``bench/blocks.py`` pump deck, leakage from hand runs of that deck), ``bench/tb_pump.sp``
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
     - C_LF 1.763 pF (tt), 2.025 pF (ss), 1.501 pF (ff) before the middle driver was added. With it, the slowest preset time constant is 591 ps (tt, 25 °C, the middle driver from ``vth_lo``), 923 ps (ss, 105 °C, the long-end driver) and 373 ps (ff, 0 °C, the middle driver), against 550, 922 and 350 ps without it. At tt the middle driver settles from 0.2 V and 0.6 V to within 4.4 mV and 0.8 mV of 0.50·vdd 2.5 ns after its preset starts, and ends 2.0 mV below it (the short-end driver 6.3, 1.5 and 4.0 mV from 0.60·vdd)
     - model stage (``bench/blocks.py`` preset deck, run by hand for the middle driver), ``bench/tb_lf.sp`` at tt
   * - ``lockdet``
     - fine window ±22 ps and coarse window ±56 ps at tt, ±24 and ±66 ps at ss, ±20 and ±52 ps at ff (nominal, 2 ps steps); over 20 mismatch seeds the fine half window is 19.0 to 24.9 ps at tt, 22.0 to 29.7 ps at ss and 18.0 to 22.4 ps at ff; 29 to 47 µW at the crossings
     - model stage (``bench/blocks.py`` lock-window deck), lockdet bench
   * - ``vcdl`` with ``rx``, ``obuf`` and the spine
     - K_vcdl at mid window 0.62 ps/mV (band 0) to 1.42 ps/mV (band 3) at tt; delay at ``vctrl`` = 0 and 2.0 GHz in the slowest band that a search tries at most 708.9 ps (ss, band 2; 545.7 ps at tt, band 3, and 577.6 ps at ff, band 7, CI-9), below 2T; a stage's delay moves by 5.8% at ss and 6.2% at ff, band 0, ``vth_hi``, when every net's wire load doubles (single-stage deck)
     - ``bench/range.py``

Logic bench results
-------------------

``bench/logic.py`` runs the RTL in Icarus with cocotb, closed around the sampled loop model (model, not transistors). One clock of ``clk_div`` steps the model by eight reference cycles with the controller's outputs. The comparator decisions are latched at the ``clk_div`` edge and reach the controller after the comparator latency.

The parameter sets are typed in from schematic block runs. The tt line comes from an earlier hand run of the model stage at 0, 25 and 105 °C, whose line is unchanged since. The pump, leakage, C_LF and preset settling of tt (at 0, 25 and 105 °C) and ss (at 105 °C) come from the model stage of the ``signoff run`` made after the pump's sources were widened and the filter went to 1.75 pF. Their static error, transfer slope and lock windows come from the model-stage runs of this release, after the lock detector and the detector's pulse-ending devices changed. The band ends at ss and ff come from the range bench at the corner's temperature, with the temperature slope of the tt run. The long band ends of every set were typed again at ``vth_lo`` = 0.29·vdd from the model-stage runs made once the window's low end moved (``signoff sim signoff/deskew.toml model --corner C``, schematic). The ff set takes these figures from tt at 0 °C, with C_LF scaled by the corner's capacitor spread, until the model stage runs at ff. Every set carries the comparators' worst trip points over 20 seeds and their latency, from the model stage at tt and ss and from the range bench at ff. Every set also carries the output path's delay D_out (``obuf``, the spine and the feedback receiver), 69 ps at tt, 96 ps at ss and 52 ps at ff, typed in from the schematic at the corner's own temperature and used at every temperature of the set, and the shares of the line's delay at ``tap2`` and ``tap4`` (2/8 and 4/8). No bench of this release measures D_out yet, and the ``harm`` that the controller sees comes from the model's tap samplers. Two further sets are stresses, not corners: ``ss_rising`` reverses the leakage, and ``tt_drift`` gives the tt line an assumed slope of 0.2 % per °C, because the measured long ends move by less than 5 ps from 0 to 105 °C, so that no temperature ramp takes a locked loop across a band edge.

Run ``bench/logic.py --case NAME`` (repeatable) to run chosen cases, and add ``--strict`` to exit with status 1 when any of them fails.

.. list-table::
   :header-rows: 1

   * - Case
     - Set
     - Result
   * - Cold start at 2.0, 2.6 and 3.2 GHz (``cold_start_*``)
     - tt
     - locked on bands 4, 2 and 1, 4038 to 4054 ``clk_div`` cycles after reset, 19 to 21 reference cycles from the acquisition preset, settled error 1.27 ps
   * - Reference at 1.0 GHz (``cal_fail_1.0GHz``)
     - tt
     - ``cal_fail`` set after eight trials, loop held
   * - Reference at 6.0 GHz, 105 °C (``cal_fail_6.0GHz``)
     - ss
     - every trial starts above T, ``harm`` reads high at 2T in the acquisition and ``cal_fail`` is set 4029 ``clk_div`` cycles after reset, loop held
   * - Acquisition at 3T on band 7 through the override, 4.52 GHz (``cal_fail_3T_band_7``)
     - tt
     - ``cal_fail`` set from the acquisition with the delay at 662.0 ps against 3T = 663.3 ps, loop held
   * - Search trial starting below T/2, 2.0 GHz (``search_below_half_period``)
     - ff
     - band 0 starts at 115.3 ps, locks on band 7
   * - Search 3 ps inside band 0's margin at the worst trip point, 2.717 GHz (``search_band_boundary_inside``)
     - ss
     - locks on band 0
   * - Search 3 ps past band 0's margin at the worst trip point, 2.673 GHz (``search_band_boundary_beyond``)
     - ss
     - band 1 starts at 325.5 ps, below T = 374.1 ps, and locks on band 1
   * - Reference absent at start, and lost while locked (``reference_absent_at_start``, ``reference_lost_while_locked``)
     - tt
     - held without a clock, ``lock`` cleared without a clock, restart and relock after 4036 ``clk_div`` cycles
   * - ``ref_ok`` returning 1.1, 0.6 and 0.1 ns before and 0.1 and 0.6 ns after a ``clk_div`` edge with N = 1 (``reference_return_phases``)
     - tt
     - ``lock`` and the input synchronisers cleared, no ``lock`` from samples taken before the loss, restart from the bias wait at every phase
   * - ``gate_req`` in each of the 11 sequencer states (``gate_in_every_state``)
     - tt
     - deferred until tracking, pump and detector stopped a cycle before the gate
   * - Hold of 10 µs and of 1 ms with −0.99 nA of leakage, 3.2 GHz and 105 °C (``hold_10us``, ``hold_1ms``)
     - ss
     - no preset and 7 presets in hold, every edge within 15 ps after 0 and 9 reference cycles
   * - Hold of 1 ms with +0.99 nA of leakage (``hold_1ms_leaking_up``)
     - ``ss_rising``
     - 23 presets at the short-delay edge, every edge within 15 ps after 11 reference cycles
   * - Three releases of the gate (``gate_release``)
     - tt
     - ``spine_en``, ``arm`` and ``pump_en`` rise together with ``trial`` low
   * - Restart written in HOLD_STOP, HOLD and HOLD_PRESET (``restart_in_hold``)
     - tt
     - the sequencer stays in hold with the spine stopped until ``gate_req`` falls, then restarts and relocks
   * - Relock from a hold with a late error past D_out, band 4 through the override, 3.2 GHz and 0 °C (``late_error_relock``)
     - ``ff_late``
     - latest error 46.0 ps against an assumed D_out of 40 ps and a coarse window of 52 ps, ``harm`` high for 7 ``clk_div`` cycles, lock held, no ``cal_fail``, settled to 0.67 ps
   * - Cooling from 105 to 0 °C over 20 µs across band 1's long edge (``one_step_per_crossing``)
     - ``tt_drift``
     - one band step with ``pre_m``, peak error 0.137 UI, lock held
   * - The same with band 1 set through the override (``drift_with_override``)
     - ``tt_drift``
     - one band step from band 1 to 2 with ``pre_m``, peak error 0.137 UI, lock held
   * - Warming from 0 to 105 °C over 20 µs across band 6's short edge, band 6 set through the override (``warming_step_faster``)
     - ``tt_drift``
     - one band step from band 6 to 5 with ``pre_m``, peak error 0.206 UI, lock held
   * - ``win_hi`` held high for 10 cycles in lock, 2.6 GHz (``step_sequence_short_edge``)
     - tt
     - one step from band 2 to 1 with ``pre_m`` on the same edge, then back to band 2 and locked. Held high for 40 cycles it steps every 14 cycles and walks back afterwards
   * - Band step from band 7 to 6 with a late error past D_out, T placed that error below band 6 at ``vpre_m``, 3.232 GHz and 0 °C (``late_error_band_step``)
     - ``ff_late``
     - latest error 45.9 ps against an assumed D_out of 40 ps and a coarse window of 52 ps, ``harm`` high for 1 ``clk_div`` cycle, one step, lock held, no ``cal_fail``
   * - Lock point after the search, 3.2 GHz (``lock_point_margin_ff``)
     - ff
     - band 3, 51.8 mV above ``vth_lo`` against a margin of 29.4 mV, and 205.5 mV below ``vth_hi``
   * - Register access and lock counts (``register_access``, ``lock_counts``)
     - tt
     - reserved addresses (5 and 7 to 15) read 0, the bias wait lasts 4000 cycles, and lock comes after 6 fine samples and drops after 3 misses with N = 6 and M = 3
   * - Largest and smallest lock counts (``lock_count_limits``)
     - tt
     - writes of 0, 129 and 255 to N read 1, 128 and 128, and of 0 and 255 to M read 1 and 255. With N = 128 the loop locks after 131 cycles of acquisition, M = 255 drops lock on the 255th miss and M = 0 on the first

The logic bench of CI-9 gives ``cases = 28`` and ``failures = 0`` (model and RTL), and the results above are from it, except the register and lock-count rows, which are from earlier runs of the same cases. The two late-error cases show why ``harm`` is read only in the acquisition. Their error passes D_out after a band step or a relock, so ``harm`` reads high on a good part while the error stays inside the coarse window, and a controller that read it there would drop lock and set ``cal_fail``.

Matching, duty cycle and jitter
-------------------------------

Mismatch is a threshold error of σ = 15 mV on every device whatever its size, drawn from 20 fixed seeds. A group of repeated devices is written as one instance with ``m`` = its count, which the kit's BSIM-CMG treats as m devices in parallel, so the mismatch benches give such an instance one draw of σ/√m, the mismatch of m devices in parallel. In a 1 µA mirror of sixteen instances a side against one instance of m = 16 a side, 40 seeds gave a current spread of 23.3% and 17.4% of nominal (``tests/test_mismatch.py``, schematic), which is within the sampling error of 40 seeds, and 200 seeds gave 20.0% and 18.4%, then 19.5% and 20.4% for the next 200 (hand runs of the same deck). The ``duty`` and ``offset`` benches copy each block once a seed with its own draws and run each seed in a deck of its own, one ngspice thread a run.

The ``duty`` bench runs the path from the reference's 50 Ω source through ``rx``, the line, ``obuf``, the 100 fF spine and the feedback receiver, in the band and at the ``vctrl`` where the loop locks at 2.0 and 3.2 GHz. Every stage repeats the devices that set its edges as one-fin devices (sixteen pull-ups, 24 pull-downs, 36 footers and five keepers), and the spine driver's taper likewise, so one threshold error moves an edge by a fraction of its own share. The driver's gate trips low on the line's slow fall, which centres the spine's duty within 1 point of 50%. In CI-9 the duty bench gives 47.20% to 53.00% at tt, 47.45% to 52.69% at ss and 47.43% to 52.65% at ff over 20 seeds (schematic).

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

These are hand runs of ``signoff sim signoff/deskew.toml duty --corner C`` (schematic) with the first line, whose stage nodes were mostly wire. With this release's line the duty bench gives 45.81% to 52.48% over 20 seeds at tt and 45.82% to 52.93% at ss, a nominal 47.7% and 47.9% at 2.0 GHz, and σ of 1.69% and 1.75% at 2.0 GHz (hand runs, schematic). It was not run again at ff. The low side is closest to its limit at 2.0 GHz, because the nominal path puts its falling edge early there (13.5 ps at ss, where 2.0 GHz locks near band 1's long-delay end).

The ``offset`` bench builds one die per seed from both receivers, the detector, the pump and the bias, each part with its own threshold draws, and holds ``vctrl`` at a fixed level with a source. It finds the phase error at the pins at which the die puts no net charge on ``vctrl`` in a reference cycle, and adds half the line's edge split of the same seed at the same point. The receiver that feeds the feedback input carries the draws of that seed's path in the ``duty`` bench, so the line, the spine driver and the feedback receiver are one die too. Two lock points are measured in the band that 3.2 GHz uses, one at each end of the window that a band search leaves: ``vth_lm`` and ``vpre_s``. Each is run at the frequency whose period equals the nominal path delay there, held within 2.0 to 3.2 GHz. Every run starts from an operating point with the pump enabled, so its units run before the detector is released through ``pd_release``.

A seed's zero is found by secant steps. Its charge at the nominal zero gives the first step along the nominal transfer's slope, and every later step follows the line through the two points of least charge. Where that line would leave the two points that bracket the zero, the line across the bracket is used instead. The zero is taken once it lies within 1 ps of a point read, so a wide bracket is read again near its zero before it is trusted, and a seed that has not placed its zero after eight steps stops the bench. Each case runs in a deck of its own, because dice whose edges do not coincide share no time steps. The arm rises just before the first reference edge, so the release takes two cycles and the third reference cycle is read. The detector is also run alone at the nominal zero. The pump with the bias is run alone on the pump inputs that the nominal die records at its zero, replayed from a tenth of a cycle before the read cycle, because those inputs rest until then. The nominal pump's replay must match its own die to 0.1 ps at the nominal slope, or the bench stops. Replayed inputs leave out the small change that a seeded pump makes to the detector's outputs, which moved the pump parts by up to 0.17 ps at ``vth_lm`` against full dice (hand runs at ss, schematic). The receivers' delay difference is read from a deck of the two receivers, so that every seed's error can be split into its parts. The bench prints a line for each seed with these parts.

.. list-table::
   :header-rows: 1

   * - Figure
     - at ``vth_lm``
     - at ``vpre_s``
   * - Band, ``vctrl`` and frequency
     - 0, 219.5 mV, 2.638 GHz
     - 0, 399.0 mV, 3.200 GHz
   * - Nominal zero
     - −3.44 ps
     - 0.90 ps
   * - Largest zero of a die over 20 seeds (σ)
     - 64.30 ps (22.07 ps)
     - 46.04 ps (20.35 ps)
   * - Largest pump and bias part
     - 26.22 ps
     - 28.24 ps
   * - Largest detector part
     - 3.68 ps
     - 3.82 ps
   * - Largest receiver part
     - 0.66 ps
     - 0.66 ps
   * - Largest half edge split of the line
     - 4.74 ps
     - 2.00 ps
   * - Static phase error, worst seed
     - 66.22 ps
     - 46.39 ps

These figures are from the offset bench of CI-9 at ss (schematic), with the landed band-weighted pump. The worst static error is 66.2 ps (seed 7, at ``vth_lm``) against the 12 ps limit, so the static phase error is not met. A die's zero follows its pump and bias part, which reaches 28.2 ps, while the detector's part stays under 3.9 ps and the receivers' under 0.7 ps. The offset bench drives both receivers from like 50 Ω sources. At the pins the spine leads ``ref_in`` by a further few picoseconds, because the feedback receiver sees the spine's slower edge; no bench measures this part, and the static phase error figure does not include it. Seed 7's transfer falls to a fraction of the nominal slope away from zero, so its zero lies far beyond its pump part read from the nominal slope. The current-matched pump is the planned repair of the pump's part.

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

The table above comes from runs of ``signoff sim signoff/deskew.toml noise --corner C`` with the earlier line and receivers (schematic devices, estimate), and has not been redrawn for this release. The noise bench of CI-4 gives 0.46 ps at tt, 0.49 ps at ss and 0.41 ps at ff with the rebuilt line (see Results). The phase noise by source at tt in ``doc/plots/phase_noise.png`` is drawn by ``bench/plot_noise.py`` from CI-4's ``phase_noise.csv`` at tt. The line's own noise dominates. Below the loop bandwidth half of it remains, because the loop corrects the mean of the rising and falling edges and not their difference.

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

The line is the block that the wire loads move most. Each stage carries about 5.2 fF of its own fixed load and one binary-weighted plate for each band bit, so that wiring is a small share of every stage node, and a stage's delay moves by under 8% when the wire doubles. The ``range_wire`` bench runs the range bench with the header's ``cwire`` doubled, and holds band 0's short end at ss to 297 ps and the longest delay at ff to at least 525 ps. In CI-9 it gives 258.6 ps at ss (244.9 ps at 0.15 fF) and 570.9 ps at ff (schematic). The first line, whose stage nodes carried well under 1 fF, lost band 0's short end at ss past the 312.5 ps period with doubled loads. The other benches of this table were run with that first line and have not been run again with doubled loads.

At tt and ff the doubled loads cost little. The model locks in 19 and 22 cycles with a gain of 0.144 at tt, the release holds its first sign in all 108 cases at every corner, and the narrowest spine pulse falls to 146.9 ps at ss. Two blocks were mended for this table. The release gave 20 and 26 wrong first corrections at tt and ss until the PET's pulse-ending devices and the release latch's enable pull-up were widened, and the lock detector's windows widened by half until its resistor stages were loaded with MOS capacitors (see the design failures). At ss with doubled loads the lock detector's window search still reads inside again at 86 ps and stops, which is listed as ``wire_lockdet_ss``.

Verification CPU time
---------------------

The whole CI run, planted faults included, must stay within 160 CPU minutes and 30 minutes on 8 cores, so that a 2-core machine still finishes inside CI's two hours. Every bench prints its whole CPU time, its ngspice runs included, as ``cpu_s``, and each ngspice run's CPU time is printed beside its name.

The decks that time edges through the line run at time steps of up to 2 ps: the line ramps of the model and loop benches and of the noise bench's band search, the closed loop, the duty paths, the release cases, the preset deck and the lock-window slide. Against 1 ps steps at tt, the tuning ramps' delays move by 0.10 to 0.14 ps at every ``vctrl`` point at half the CPU time and the lock windows' edges do not move. At ss, every one of the 108 release cases keeps the sign of its first correction. The noise bench's kick runs take steps of up to 1.5 ps, which keeps every group's jitter at tt within 1% of the 1 ps runs. At 2 ps the buffer's part fell by a sixth and the runs' timing floor doubled. The model bench's detector-and-pump transfer stays at 1 ps steps because its pulses are only a few picoseconds wide. At 2 ps its charges moved by up to 3% and the loop gain at tt fell from 0.158 to 0.155.

The duty, noise and gate benches were shortened too. The duty bench reads the lock band at levels upward from ``vth_lm`` and stops at the first level below T, which gives the lock point of the whole curve, since only the two levels around T enter the interpolation. At 2.0 GHz its band search starts past every band that read below 0.95 T at 3.2 GHz. Its paths run two warm-up cycles, not three, because the spine gate passes the line from the third cycle at the latest, and every run stops soon after its last feedback edge. A run that ends before the last clock edge of either direction has reached ``fb`` is refused, so a shorter tail can't pair an edge with the wrong cycle. The offset and lockdet benches, which call the same paths and search, keep three warm-up cycles and the longer tails, so their runs are as before, and the search only skips the levels above the first one below T. In the noise bench a kick seen at ``fb`` shares a wave with a kick on the buffer's later stages or on ``ref``, and fb's shift less the spine's is taken as its own. The receiver and the buffer's later stages take five kicks through their transition, not ten. The line's nodes, their doubled kicks and ``ob_and_n`` keep ten kicks and a wave of their own. The gate deck saves only the waves it measures, stops at 17.9 ns after its last crossing and prints its transient's CPU time as ngspice's "Total analysis time".

The loop bench's own transfer runs at 2 ps. Against 1 ps at tt this moved the charges of band 1 by up to 3.4% (0.11 fC of 3.2 fC at 4 ps), the largest slope from 613.4 to 598.8 µC/s and the zero from −1.27 to −1.29 ps. At ff the largest slope in band 3 went from 531.9 to 555.7 µC/s and the zero from −2.83 to −3.26 ps. The closed loop stays at 2 ps. At 3 ps its errors at tt moved by about 0.2 ps and the step agreement from 13.99% to 14.71%, and at ff the ripple fell from 0.55 ps to 0.38 ps. At 4 ps the closed loop stopped at tt with a time step too small, and with gear integration at 4 ps the ripple at tt rose from 0.64 ps to 1.42 ps. The 4 ps runs and one 3 ps run at tt were made by hand from the corner model of a tt run of the bench, and the other 3 ps runs by ``signoff sim signoff/deskew.toml loop --corner tt`` and ``--corner ff`` (schematic).

Two benches do less work. The loop bench stops one period after the source edge of the last compared cycle, the 20th after the phase step, since no figure reads a later edge. Its model tunes only the bands that a search at 3.2 GHz tries, up to the first that reaches the period at ``vth_lm``, since the comparison runs in one band.

The table compares the ``signoff sim signoff/deskew.toml BENCH --corner C`` runs of this release with the same benches before these changes. Every figure is from the schematic, except those of the model bench, which come from the loop model fitted to its block runs. CPU time on this machine moves by up to half with the load of other jobs. For example, the release decks at ss took 292 s at 1 ps and 167 s at 2 ps when they were run side by side by hand, and 252 s in the ``signoff sim`` run at 2 ps. Compare figures, not single CPU times, between runs that did not share a machine state.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - CPU before
     - CPU now
     - Figures before
     - Figures now
   * - model, tt
     - 1234 s
     - 954 s
     - lock 20 cycles, g 0.1583, 2g 0.4391, lock margin 39.79 mV, preset overlap 19.26 ps, ramp peak 0.0069 UI
     - lock 20 cycles, g 0.1583, 2g 0.4395, lock margin 39.96 mV, preset overlap 19.27 ps, ramp peak 0.0068 UI
   * - loop, tt
     - 968 s (mean of CI-3's three corners)
     - 673 s
     - lock 10 cycles, held 13.3 ps, mean 0.7 ps, ripple 0.50 ps, 0.740 mW, step 10.1%, lock transient 27.5%
     - lock 10 cycles, held 13.6 ps, mean 0.7 ps, ripple 0.47 ps, 0.741 mW, step 9.5%, lock transient 26.8%
   * - model, ss
     - 986 s (mean of CI-3's three corners)
     - 679 s
     - lock 20 cycles, g 0.096, 2g 0.508, relock 0 cycles, lock margin 47.9 mV, ramp peak 0.0069 UI
     - lock 20 cycles, g 0.0958, 2g 0.5081, relock 0 cycles, lock margin 48.03 mV, ramp peak 0.0069 UI
   * - loop, ss
     - 968 s (mean of CI-3's three corners)
     - 606 s
     - lock 5 cycles, held 13.0 ps, mean 2.2 ps, ripple 0.61 ps, 0.692 mW, step 10.3%, lock transient 26.6%
     - lock 5 cycles, held 12.96 ps, mean 2.22 ps, ripple 0.62 ps, 0.6925 mW, step 10.27%, lock transient 26.55%
   * - duty, ss
     - 636 s (mean of CI-3's three corners)
     - 342 s
     - 45.33% to 53.52%
     - 45.33% to 53.52%
   * - noise, tt
     - 291 s (mean of CI-3's three corners), 343 s in a run at 1 ps beside the others here
     - 289 s
     - 0.74 ps rms (0.7357 ps in that run)
     - 0.7341 ps rms
   * - release, ss
     - 276 s (mean of CI-3's three corners)
     - 252 s
     - 0 wrong of 108
     - 0 wrong of 108

The tolerances held are 0.2 ps on a line delay, 0.5 ps on a loop error, one point on a percentage, 0.5 mV on a level and no change in a count. The largest move is the loop's held error at tt, 0.3 ps closer to its 15 ps limit.

The duty, noise and gate changes were checked against the unchanged benches as below. The duty and gate runs are ``signoff sim signoff/deskew.toml BENCH --corner C``. The noise runs are ``bench/noise.py --corner C`` by hand (tt before the change through ``signoff sim``), with the two kick runs one after the other so that each takes one core. The gate deck printed no CPU time before, so its times are the user time of the whole ``signoff sim`` run. Every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - CPU before
     - CPU now
     - Figures before
     - Figures now
   * - duty, tt
     - 383 s
     - 225 s
     - 45.780% to 51.928%, lock points 252.86 and 270.61 mV
     - 45.779% to 51.928%, lock points 252.86 and 270.62 mV
   * - duty, ss
     - not run
     - 272 s
     - 45.68% to 52.11% (CI-4)
     - 45.679% to 52.108%
   * - noise, tt
     - 257 s
     - 186 s
     - 0.4979 ps, kick ratios 1.986 to 2.118
     - 0.4994 ps, kick ratios 1.990 to 2.049
   * - noise, ss
     - 263 s
     - 209 s
     - 0.5126 ps, kick ratios 1.991 to 2.119
     - 0.5171 ps, kick ratios 1.990 to 2.015
   * - gate, tt
     - 949 s
     - 868 s
     - 154.37 ps high, 158.094 ps low, 0.708013 V peak
     - unchanged, every printed value

On the final commit the duty bench at tt gave the same figures in 243 s, and the gate deck the same figures with a transient of 976 CPU s, both while the machine carried more load, so compare figures rather than single CPU times. A new kick schedule moves each ISF sample by the runs' timing floor, about 25 fs, so you should expect the noise estimate to move by about 1% between schedules. The gate deck is still far above a 150 s share. It simulates eight paths of about 300 devices for 17.9 ns at steps of up to 1 ps, and only a longer step or fewer enable phases would cut it much, both of which would move its figures.

The model bench at tt still takes about 950 s, in these parts: the transfers at three temperatures (about 350 s at 1 ps steps), the tuning ramps (256 s), the comparators' trip points over 20 seeds (about 200 s, from the range bench's code), the lock-window slide (50 s) and the pump and preset decks (53 s). The model bench at ss and ff measures two temperatures, not three. The planted filter fault reruns the model bench at tt, since ``gain_typical`` is a row at tt alone, and the swapped pump inputs rerun the release bench at all three corners. With the filter capacitor left at 1 pF the preset deck measures 1.013 pF, so the gain at tt rises to about 0.275 against the 0.196 limit.

The loop bench at ss found ``pbias`` within 3 mV of its final level from 5.37 ns, well inside the 40 reference cycles (12.75 ns) before the arm. Only the corners in the table were run after these changes, and CI has not been run whole since. Scaled from these runs, the whole CI would take about 230 CPU minutes against the 160 of the budget. This is an estimate, and the offset, lock detector and range benches, which these changes do not touch, take about 70 CPU minutes of it.

The loop bench's share of the CI budget is 330 CPU s a corner, and it is not met yet. The table compares ``signoff sim signoff/deskew.toml loop --corner C`` runs with the 1.7 pF filter before and after the 2 ps transfer, the spare band left untuned and the earlier stop (schematic). Each run was held to one core, with other jobs on the machine. The closed loop is the same 2 ps deck before and after, and its CPU time at tt was 467 s before and 569 s after, so compare the block parts. The transistor figures are unchanged. The step agreement moves with the model, most at ff, where the 2 ps transfer moved its zero by 0.43 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU before (blocks, closed loop)
     - CPU now (blocks, closed loop)
     - Figures before
     - Figures now
   * - tt
     - 813.5 s (347 s, 467 s)
     - 765.4 s (196 s, 569 s)
     - lock 12 cycles, held 12.427 ps, mean 1.277 ps, ripple 0.639 ps, 0.8770 mW, step 13.99%, lock transient 9.03%
     - lock 12 cycles, held 12.427 ps, mean 1.277 ps, ripple 0.639 ps, 0.8770 mW, step 13.97%, lock transient 9.08%
   * - ff
     - 748.3 s (321 s, 427 s)
     - 726.2 s (231 s, 495 s)
     - lock 14 cycles, held 14.299 ps, mean −0.233 ps, ripple 0.546 ps, 1.0832 mW, step 10.76%, lock transient 34.62%
     - lock 14 cycles, held 14.299 ps, mean −0.233 ps, ripple 0.546 ps, 1.0832 mW, step 11.40%, lock transient 35.02%
   * - ss
     - 720.8 s (238 s, 483 s)
     - 526.3 s (139 s, 387 s)
     - lock 9 cycles, held 12.654 ps, mean 2.625 ps, ripple 0.471 ps, 0.7799 mW, step 16.06%, lock transient 31.26%
     - lock 9 cycles, held 12.654 ps, mean 2.625 ps, ripple 0.471 ps, 0.7799 mW, step 15.91%, lock transient 31.09%

The closed loop alone takes about 18,700 time points at 2 ps, and each costs 25 to 30 ms of CPU for its 1,184 devices (3.7 Newton iterations a point over the first 4 ns at tt), so it stays above the share at any step that keeps its figures. The next saving to try is an arm after 32 reference cycles in place of 40, since ``pbias`` settles by 5.37 ns at the latest (ss). It would shorten the 34.8 ns run by 2.5 ns.

Limitations
-----------

Every row that is not met, and every part that is not built, stands in ``signoff/pending`` with its reason, and CI prints that list. The main limitations of this release are these.

- A reference faster than band 0's trial start is acquired at 2T and reads as locked, so ``cal_fail`` is not set. Keep the reference within 2.0 to 3.2 GHz.
- The 0 to 105 °C ramp takes no band step, because the line's delay moves by under 15 ps over temperature near the lock points that the search leaves. Drift tracking is exercised in the logic bench on a stress set with an assumed temperature slope.
- Drift steps were checked only on sets with an assumed temperature slope. On the ff set, a warming ramp from band 7 at 3.18 GHz takes two steps for one crossing (hand run).
- The static phase error with mismatch is 66.2 ps at ss at the ``vth_lm`` end of the window over 20 seeds, against 12 ps (offset bench, CI-9, schematic). The nominal loop's settled mean at the detector's inputs is −1.1, −0.5 and −2.5 ps at tt, ss and ff (loop bench, CI-9, schematic), but the bias mirrors and the pump's sources unbalance the up and down currents of a mismatched die, and their part reaches 28.2 ps. At the pins the spine leads ``ref_in`` by a further few picoseconds, because the feedback receiver sees the spine's slower edge; no bench measures this part, and the static phase error figure does not include it.
- With the estimated wire loads doubled, the lock detector's window search at ss read inside again at 86 ps with the earlier line (hand run of the lockdet bench, schematic). The line keeps its range with doubled loads (``range_wire``, CI-9, schematic), but the benches that need a lock point at ss have not been run again with them. Treat the wire loads of a layout as part of the line's design.
- The detectors' reset overlap is 28 ps at ss against a 20 ps budget, and the pump's up and down currents differ by up to 5.7% at the window ends at ss, 105 °C.
- The pump's follower runs out of headroom at ``vth_lo``, where the disabled pump has no operating point at 0 °C, so the leakage is taken from ``vth_lm`` up.
- On transistors the loop still runs from bench sources in place of the RTL, and LVS is not run on the controller's layout.
