Design failures
===============

Each failure met while the blocks were designed is kept here with its cause and fix. The runs were made by hand with ``bench/run_deck.py`` or the loop bench at the corner named.

Delay line and spine driver
---------------------------

Top-plate band switches
   An NMOS switch between a stage output and its band capacitor left the capacitor's far plate at a level set only by leakage, and the operating point went to NaN. The switches now sit at the bottom plates, where an off plate rests at ``vss``.

Off plates still load the stage
   An off unit capacitor still loads the stage through its plate's wire load and junction in series, about 0.15 fF per unit. The band step is smaller and the base delay larger than the unit capacitors suggest, so the unit was sized from simulation.

Clocked-stack latch in the spine gate
   The gate's first latch had internal nodes between two off devices, which gave near-singular operating points in decks with several paths. It was replaced by a transmission-gate latch.

First edges run slow
   The first edge through the line is slower while the floating plates charge, and once paired the wrong edges (364 ps rising against 669 ps falling at ss). The line bench conditions the plates with one wide pulse and measures on the fifth edge.

Pulses swallowed in the slow bands
   Only falling transitions are starved, so with the heavy band loads a falling transition can exceed half a period. Bands 4 to 7 drop pulses at 3.2 GHz at tt, and at ss also at 2.0 GHz with ``vctrl`` at 0. This stays open with the range rows: the fix needs more stages, starving of both edges or less load per stage.

Phase detector
--------------

Release bench started already released
   With all nodes at zero, a ``ref`` that rose at time zero set the release synchroniser to armed. The bench now starts ``ref`` low for an eighth of a period.

Reset overlap too wide with regular-threshold devices
   With ``rvt`` devices the reset overlap was 22 to 24 ps at tt. The detectors now use ``lvt`` devices, and only the output pull-ups were widened, because widening the whole reset loop shrank the lagging side's pulse to a 4 ps runt.

Release latency shifts the R1 window
   The correct pairing window is shifted by the release latency of 16 to 24 ps, to about T/2 + 25 ps at 3.2 GHz. A preset start within 0.4 T of T stays inside it.

Charge pump, loop filter and bias
---------------------------------

Pump current off by a factor of 500
   The first pump was sized for 0.5 µA from an arithmetic slip in the loop gain. With the line's measured gain of 0.61 ps/mV in band 1 and 1 pF, a loop gain of π/20 needs about 257 µA. The pump and its bias were rescaled.

Pump headroom at the top of the window
   The up sources have no cascode, so their output resistance and loss of saturation lower the up current as ``vctrl`` nears the top of the window. At ss, 105 °C it was 8.7% below the down current at 0.64·vdd, against a 5% budget, measured before the input paths were balanced. Longer sources made it worse, and larger low-threshold switches with 12-fin up units brought it from 18% to 8.7%. It stays open: a replica-biased or switched-cascode source is the fix.

Unequal input paths in the pump
   The up input passed a pass gate where the down input passed an inverter, so short pulses were narrowed by different amounts. Both inputs now pass identical NAND, inverter and true/complement branches, each unused output loading a dummy switch gate. With regular-threshold gating at ss, 15 to 20 ps pulses hardly reached the switches at all, so the input path is low-threshold. Equal 20 ps pulses still leave 9% of one pulse's charge at tt. Cross-coupling the two branches latched and stopped 20 ps pulses, so it was dropped.

Leakage of the low-threshold switches
   With the super-low-threshold switches the leakage into ``vctrl`` with ``en`` low was 38 nA at ss, 105 °C. Each switch's source is now pulled past ``vctrl`` while disabled, which reverse-biases it, and the leakage is about 1 nA.

Switch edges kick the bias lines
   The switch edges coupled into ``pbias`` and ``nbias`` and added about 3 fC a pulse. The 100 fF of decoupling in ``cp`` cures it but slows the bias start-up to 6.7 ns for ``pbias`` at tt. A start-up device on ``nbias`` brought ``nbias`` to 2.4 ns. ``pbias`` stays slow.

Zero flat top on a pulse source
   A pulse source with a zero flat top holds its high level to the end of the run in ngspice, so an early pump bench had both switches on and reported a DC current difference as a pulse charge. The bench now gives the 15 ps pulse a flat top of 0.01 ps.

Pump bench operating point
   In ``bench/tb_pump.sp`` one of the operating points of the band sweep at 0.64·vdd fails to converge at tt (gmin and source stepping fail at the switch nodes), and that row is missing from the bench's output. The other rows, the leakage and the pulse charge are printed. It stays open as a listed miss.

Floating loop-filter nodes
   Unpowered preset amplifiers left floating nodes that stalled the operating point. Their tails are now parked in a defined state.

Preset taps kicked by the amplifiers
   With 50 fF on the divider taps the preset amplifiers' input pairs moved the preset levels by several millivolts. The preset taps now carry 1 pF.

Monitors
--------

Comparator hysteresis
   With the set-reset latch wired straight to the sense nodes of the window comparator, the comparator showed about 3 mV of hysteresis either way, because the latch's input load depends on its state. An inverter on each sense node removed it, and the trip point now lies within 0.3 mV of the threshold at tt.

Lock window off centre
   The lock detector's windows sat 7 to 11 ps late, because a TSPC sampler accepts a data edge that arrives about 7 ps after its clock and the sampler clocks load the reference taps more than the data pins load the feedback taps. Dummy gates on the feedback taps and five skew gate pairs on the feedback chain centre both windows within 1.5 ps at every corner.

Fine lock window too wide
   The fine window was ±22.5 ps at tt, which would exceed 30 ps at ss, because the sampler loads slowed the tap chain. Branched taps and ``lvt`` chain inverters brought it to ±17.5 ps.

Sampler output glitches
   The TSPC sampler outputs dip just after every clock edge. Output latches that are closed while ``ref`` is high remove the dips.

Closed loop
-----------

Operating point of the whole deck
   The operating point of the whole analog top, dynamic latches included, does not converge (gmin and source stepping fail). The loop bench starts from zero with the supply ramped over 50 ps, and the bias starts on its own.

Stray start-up edge in the line measurement
   Started from zero, a path of the line bench can give one stray feedback edge while the supply ramps, so counting edges from the start paired the wrong ones and gave negative delays. The loop bench now counts edges only from just before the edge that it measures.

Preset levels at power-up
   The preset taps of the bias divider carry 1 pF and take about 0.4 µs to settle from power-up, which the sequencer waits out. The loop bench starts them at their divider levels.
