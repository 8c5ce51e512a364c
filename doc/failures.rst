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

Band step outgrows the span at ss
   With the window at 0.40 to 0.64 of vdd, bands 0 and 1 did not overlap at ss (band 0 reached 355 ps at ``vth_lo`` and band 1 started at 362 ps), while they overlapped by 15 ps at tt. The band step grows faster than a band's span at the slow corner. The window now reaches down to 0.32 of vdd, which widens every span by about 40%, the unit capacitor is 0.82 fF in place of 0.95 fF, and a fixed 0.15 fF on each stage shrinks the step against the span. The least overlap at ss is now 43 ps (24%) at the comparators' worst trip points.

Slow bands at a frequency that does not use them
   Only the falls are starved, so a band whose delay is well above a period loses edges (at ss band 1 below 0.39 of vdd at 2.95 GHz). Such a band never brackets T at that frequency. The range bench clocks each band near its own long-end delay, within 2.0 to 3.2 GHz, and stops at the first band whose long end at ``vth_lm`` reaches 500 ps, because a search never tries a band after it.

Both edges starved
   A PMOS header driven from a replica in each stage was tried to stop the edge loss. Band 0 at ss rose to 362 ps at ``vth_hi`` and band 1 still lost edges at 2.95 GHz, so the line keeps its footer starving.

Other range attempts
   A weaker pull-up (one fin) moved band 0 at ss to 344 ps and lost every edge of band 7 at tt. A fixed load of 0.3 fF with 0.76 fF units left band 0 at ss at 307 ps. The adopted line has 0.15 fF fixed, 0.82 fF units and ``vth_lo`` at 0.32 of vdd.

Footer mismatch splits the spine's edges (R7)
   A footer's threshold error moves one edge of the line alone. With one six-fin footer a stage the duty bench gave 41.2% to 58.7% over 20 seeds at tt, with a σ of 4.1% at 2.0 GHz. Each footer is now six one-fin devices, the pull-down four and the pull-up two, with the same fins in all, so the nominal line is unchanged. The duty bench then gave 45.2% to 53.5% at tt, 45.3% to 53.5% at ss and 45.8% to 53.4% at ff (σ 1.8% to 2.0%, hand runs ``signoff sim signoff/deskew.toml duty --corner C``). The low side keeps under 1% of margin, because the path's nominal split is −9.5 ps at 2.0 GHz, 48.4% duty.

Wiring dominated the stage (C2)
   A stage node of the first line carried about 1.65 fF at ss in band 0, and about 64% of it was wire: 0.29 fF of next-stage gates, 0.15 fF fixed, and seven off unit plates that each loaded the output with their own plate wire. With 0.3 fF on every net band 0's short end at ss went from 289.2 ps to past the 312.5 ps period, and the range bench stopped because band 0 no longer reached its long-end level at 3.2 GHz (``signoff sim signoff/deskew.toml range --corner ss --at cwire=0.3e-15``, hand run, schematic). The stage now carries a fixed 5.2 fF and one binary-weighted plate for each band bit (4.3, 8.6 and 17.2 fF), so three plate wires load an output in place of seven. Its devices keep their repeat counts and carry six fins each, eight in the pull-up. The attempts, as the delay change of one stage in a single-stage deck when the wire doubles, ss, band 0, ``vth_hi`` (schematic):

   - first line: 23.7 ps to 35.4 ps (+49.1%), +43.2% at ff;
   - five fins, 4.2 fF fixed, 3.6 fF unit: +7.3%, and +7.8% at ff;
   - six fins, 5.2 fF fixed, 4.3 fF unit: +6.1%, +6.5% at ff. The range bench gave 274.7 ps at ss (292.9 ps with doubled wires), but the band overlap fell to 22.9% and the preset overlap to 16.4 ps, below the first line's 23.9% and 19.3 ps;
   - the same with an eight-fin pull-up and a five-fin always-on footer: +5.8%, +6.2% at ff. A faster rise leaves a larger share of the delay to the starved fall, so a band's span grows against the band step. The range bench gives 258.9 ps at ss (275.7 ps with doubled wires), 36.0% of band overlap and 47.1 ps of preset overlap (hand runs of ``range`` and ``range_wire`` at ss).

Fins in place of repeats
   A stage with the same drive made of one-fin devices repeated about five times gave the same delays to 0.01 ps in the single-stage deck and took 3.5 to 4 times the CPU, which every bench that holds the line would pay. The mismatch model gives every device 15 mV whatever its fins, so the duty spread is set by the repeat counts alone, and the line repeats only where the duty needs it.

Spine duty after the wire-share repair
   With the first line's repeat counts (two in the pull-up, four in the pull-down, six footers and one keeper, all widened) the duty bench gave 43.9% to 52.8% at ss, below the 45% limit (``signoff sim signoff/deskew.toml duty --corner ss``, hand run, schematic). 2.0 GHz locks on band 1 at 241 mV, just above ``vth_lm``, where the falls are starved hardest and the nominal path splits its edges by −13.5 ps (47.9%), against −9.5 ps for the first line. A 15 mV shift on one device of the first stage moved the split by 2.0 ps for the keeper, 0.9 ps for a footer, 0.5 ps for a pull-down and 0.8 ps for a pull-up, so the keeper and the footers carried most of the spread. The footers are now twelve three-fin devices and the keeper five one-fin devices, with the same fins as before, so the nominal line and its range figures are unchanged. The duty bench then gave 45.8% to 52.9% at ss, σ 1.75% at 2.0 GHz (hand run). The nominal split is untouched, so the low side keeps under 1% of margin.

Phase detector
--------------

Release bench started already released
   With all nodes at zero, a ``ref`` that rose at time zero set the release synchroniser to armed. The bench now starts ``ref`` low for an eighth of a period.

Reset overlap too wide with regular-threshold devices
   With ``rvt`` devices the reset overlap was 22 to 24 ps at tt. The detectors now use ``lvt`` devices, and only the output pull-ups were widened, because widening the whole reset loop shrank the lagging side's pulse to a 4 ps runt.

Release latency shifts the R1 window
   The correct pairing window is shifted by the release latency of 16 to 24 ps, to about T/2 + 25 ps at 3.2 GHz. A preset start within 0.4 T of T stays inside it.

Release synchroniser started armed
   The first latch of the two-mode release stored the enable low-true. A bench run starts with every node at zero, so the latch read as enabled, the detectors were released before ``arm`` and an UP pulse followed. The latch now stores the enable high-true, so a latch that powers up low is disarmed.

Trial-low release too slow at ss
   At ss and 3.2 GHz an ``fb`` edge 26 ps after the falling ``ref`` edge (a start delay of T/2 + T/12) was missed, because ``rst_pet`` fell 21.6 ps after the edge and the detector's down side still had to precharge. The falling-edge release cells now have their own 4-fin low-threshold inverter of ``ref``, 5-fin release pull-downs and select gates, and minimum keepers, which brought the latency to 15.6 ps at ss.

Grouped release cases cost more CPU
   Six release cases in one deck took 3.5 s of CPU a case at tt and 3.2 GHz, and one case alone 2.1 s, because every case's edges shorten the time step of the whole deck. The release bench now runs one case a deck.

Transfer deck without an operating point
   The model bench at tt stopped when the detector-and-pump transfer deck found no operating point ("timestep too small" at the first receiver's input), although the same deck had converged with ``vctrl`` held 0.16 mV lower. The charge-pump biases of the cases started from zero. Every case's ``nbias`` and ``pbias`` now get a ``.nodeset`` at 0.59 and 0.40 of vdd, as in the pump deck. The deck that had converged gives the same charges with the nodesets to 0.002 fC, and the model bench at tt then ran through (``signoff sim signoff/deskew.toml model --corner tt``, schematic).

Relative bench folder
   A bench run with a relative ``--folder`` failed, because ngspice runs inside the folder and was given a relative deck path. ``Setup`` now resolves the folder.

Detector outputs did not swing fully within the overlap
   The later side's output had not reached its rail when its reset came, so its pulse ended early and the transfer steepened within ±4 ps of zero (at 4 ps of error the positive-edge detector's pulses differed by 0.95 of the error and the negative-edge detector's by 1.2). Wider output stacks (6 fins in the positive-edge detector, a 10-fin PMOS in the negative-edge detector) brought the transfer's largest slope to 1.30 times its outer slope, at the cost of a 28 ps reset overlap at ss against the 20 ps budget.

Reset stacks in both orders
   A reset gate with both series orders in parallel, meant to fire at the same time whichever edge came first, made the transfer worse, because the later pulse then shrank 3.5 ps for 4 ps of error. It was dropped.

Faster reset with strong outputs
   Faster reset gates and pulse-ending devices brought the overlap back to 15 ps at tt but raised the slope at zero to 1.76 times the outer slope. It was dropped. Every variant that shortened the overlap made the transfer less linear (1.9 at 14.9 ps of overlap, 1.30 at 22 ps).


Release gates load ref alone (L6)
   The release hangs 23 fins of gate on ``ref`` and none on ``fb``, so the ``ref`` receiver was slower and the detector-and-pump zero, read from the pins with a receiver on each input, sat at +7.07 ps at ss and +4.68 ps at tt (nominal sweep of the offset bench's deck at 3.2 GHz, band 0 at 353 mV and band 1 at 312 mV). The transfer bench drives the detectors' resets from sources and showed 0.72 ps. ``det_pd`` now hangs the same devices on ``fb`` as gates alone, and the zero moved to −0.03 ps at ss and −1.17 ps at tt. The analog top gives the line, the divider and the reference monitor their own receiver, so that the detector's ``ref`` input carries no more than its ``fb`` input.

Charge pump, loop filter and bias
---------------------------------

Pump current off by a factor of 500
   The first pump was sized for 0.5 µA from an arithmetic slip in the loop gain. With the line's measured gain of 0.61 ps/mV in band 1 and 1 pF, a loop gain of π/20 needs about 257 µA. The pump and its bias were rescaled.

Pump headroom at the top of the window
   The up sources have no cascode, so their output resistance and loss of saturation lower the up current as ``vctrl`` nears the top of the window. At ss, 105 °C it was 8.7% below the down current at 0.64·vdd, against a 5% budget, measured before the input paths were balanced. Longer sources made it worse, and larger low-threshold switches with 12-fin up units brought it from 18% to 8.7%.

Pump headroom at both window ends, three more attempts
   The static sweep at ss, 105 °C (band 0) found the up current 9.3% below the down current at ``vth_hi`` and 9.8% above it at ``vth_lo``. Probing the sources showed that the switches, not the sources, took most of the headroom: the up switch dropped 125 mV at ``vth_lo`` and 56 mV at ``vth_hi``, leaving the up source 0.17 V. Attempt 1 doubled the source fins, their bias diodes and the leg selects: 8% across the window for each source, no better, because the sources sat past their knee. Attempt 2 also doubled the switches, their steering and dummy copies and the last drivers: +10.4% and −2.9%, 13.3% across the window. Attempt 3 quadrupled the source fins and diodes (0.85 µA a fin, near the thermal limit of the saturation voltage) and trimmed the pbias diode's select to 48 fins: +5.4% and −5.7% (``vth_lo``, ``vth_hi``). Wider switches (three and four times) moved it by under 0.3%, and sources of 150 to 300 nm length lost more current at 0.2 V, since their overdrive rises. The spread left is the output conductance of sources at 0.18 to 0.20 V of drain voltage at the window ends. It stays open with 5.7% as the best figure. A slow servo that trims the up current until the dump node draws no current would remove it.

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

Long preset offset after the level moved
   With ``vpre_l`` moved from 0.45 to 0.40 of vdd the long-end preset settled 10.7 mV high at tt, since its mirror diode had been sized for the old level. ``Nld`` and ``Nlo`` went from 31 to 40 fins, and the error is −0.8 mV at tt and −6.0 mV at ss.

Loop filter deck at ff
   ``bench/tb_lf.sp`` stops at ff, because the transient's initial solution is NaN in the bias and the pump. It fails the same way with the earlier ``lf``, ``bias`` and ``cp``. It stays open as a listed miss, and the model bench measures the preset settling with its own deck.

Limit cycle in lock
   The first loop settled into a period-3 cycle of 7.3 ps at tt and 11 ps at ff. With 15 ps reset-overlap pulses the first inverter after the pump's enable gate reached only 0.53 V and the switch gates 0.2 V (up) and 0.55 V (down), so the charge grew much faster than the width near zero error: a slope at zero of 3.0 mA against 0.52 mA designed (transfer bench, tt, band 1). The pump's gate and first inverter now drive the pulse's leading edge hard and its trailing edge weakly, which widens both pulses by about 16 ps so that they reach the switches fully formed. The ripple is now 0.6 ps at tt and ff.

Drain switches dumped the sources' stored charge
   Between pulses the up source's drain rose to vdd and the down source's drain fell to vss, and each pulse first discharged that node into ``vctrl``, which kicked ``pbias`` by 27 mV and ``nbias`` by 17 mV. The sources now run all the time and are steered either onto ``vctrl`` or into a dump node that a follower holds at ``vctrl``. The kicks fell to 13 and 4 mV at ss, and the pump draws about 0.26 mW more.

Follower too weak for unbalanced pulses
   With a five-unit tail and 200 fF on the dump node, the dump sagged 22 to 46 mV at ±20 ps of error and the outer slope fell to 466 µA. Ten units of tail and 1 pF brought it to 492 µA at tt.

Up and down switch pulses of unequal width
   The down switch's gate pulse was 2 ps wider than the up switch's at zero error, and the transfer's zero lay at 4.42 ps at ss. A down driver of 12 PMOS and 20 NMOS fins (from 18 and 14) brought it to 2.57 ps at ss and 0.75 ps at tt.

Static error with no mismatch (L6)
   In the loop bench at ss the rising edges settled 6.3 ps late and the falling edges 2.4 ps late. Their mean is the detector-and-pump zero (3.10 ps in the transfer bench, band 0 at 358 mV) and 1.2 ps more, and their difference is the line's duty split. The pump's static currents differed by under 2% there, while equal 20 ps pulses left 13% of one pulse's charge to the down side (``bench/tb_pump.sp``), so the zero came from the switch drivers' edges. With the larger switches of the headroom attempts the zero first moved to 4.60 ps. A weaker leading edge on the down driver (12 PMOS fins) and a weaker trailing edge on the up driver (24 PMOS fins) brought it to 0.73 ps at ss, −0.78 ps at tt (band 1, 315 mV) and −3.17 ps at ff (band 3, 303 mV). The pump current rose by 9%, so the filter capacitor went from 1.6 pF to 1.75 pF to hold the loop gain.

Static error with mismatch
   The offset bench (20 seeds at ss, 3.2 GHz, band 0 at 353 mV) first gave a worst static error of 78.9 ps, of which 72.6 ps was the detector-and-pump zero and 9.0 ps half the line's duty error, with a nominal zero of 7.25 ps. Three repairs followed: the pump's switch drivers were re-ratioed (see the entry on static error with no mismatch), the detector's inputs were given equal loads (nominal zero 0.04 ps), and the line's footers were repeated (half duty error 6.3 ps). The bench then gave 66.3 ps (``signoff sim signoff/deskew.toml offset --corner ss``). Seeding one block at a time (seeds 0, 4, 7 and 10, hand run) moved the charge per cycle at 3.2 ps of error by −9.3 to +9.1 fC with the bias alone, by −6.8 to +1.6 fC with the pump alone and by under 1.7 fC with the detectors alone, against a slope of about 0.75 fC/ps. The up and down currents come from the two bias diodes through separate mirrors, and both switches carry the widened pulses every cycle, so a few percent between them moves the zero by several picoseconds. It stays open. After the detector's pulse-ending devices were widened for the release with doubled wire loads, the bench gave 63.3 ps (61.4 ps from the detector and pump, nominal zero −0.12 ps). A current-matched pump, with a slow servo that holds the dump node's current at zero, is the repair. With the receivers repeated and seeded, and the bench measuring at both ends of the window, the ``vth_lm`` end (band 0, 239 mV, 2.59 GHz) gave 72.9 ps over 20 seeds (zero 71.7 ps on seed 7, pump part up to 20.5 ps, detector 3.7 ps, receivers 0.7 ps, half the line's split 11.2 ps, ``signoff sim signoff/deskew.toml offset --corner ss``, stopped before the ``vpre_s`` end). An earlier run of that bench stopped on seed 7, whose transfer is so flat that steps from the nominal slope crept toward its zero by 4 ps a round, so the bench now follows a seed's own line.

Receivers unrepeated (C4)
   The receiver had one fin in each first-stage device, and the delay difference between the reference and feedback receivers goes straight into the static error. A hand deck of 20 seeded receiver pairs at ss, each driving 1 fF from a 50 Ω source with 15 ps edges, gave a σ of 0.73 ps and a worst of 1.61 ps for that difference (mean of rising and falling edges). Four one-fin devices in each first-stage position and three in each second-stage position brought it to 0.28 ps σ and 0.60 ps worst. The receiver's delay fell from 22.2 ps rising and 24.0 ps falling to 15.0 and 14.6 ps, and its input, with its wire, now takes 0.54 fF where it took 0.25 fF, so the input edge on 50 Ω stays at 9.0 ps from 20% to 80%. The hand deck is not kept in the project. The offset bench reads the same difference for every seed in its receivers column.

Offset bench run time
   The first offset bench took 1681 CPU s at ss at one lock point. Each deck's operating point went through gmin stepping at about 4 s a case, and a deck starting from the node voltages of one nominal case (``.nodeset``, release latches kept at their ``.ic``) converges in about 0.25 s a case. One cycle's charge is read (cycle three) in place of two, which lies within 0.15 ps of the next cycle's, and a largest step of 2 ps in place of 1 ps moved a cycle's charge by under 0.03 fC at ss. A deck that stepped the feedback error every cycle, to read four errors from one run, was dropped, because the charge of the cycle after a step depended on the error before it by up to 1 fC (1.3 ps). Cases whose feedback edges differ each take their own time steps, and a deck of ten seeds at ten errors took about twice as long a case as one at a single error. The bench therefore reads every seed at the nominal zero and then at grid points 4 ps apart on either side of its predicted zero, with the cases of a deck sorted by error.

Operating point with a switch held on
   With the follower in the pump, the pump deck failed to converge at ff, at a different band each run. A 100 MΩ resistor from the dump node to ``vctrl`` gives the node a DC path. ``bench/tb_pump.sp`` also powers its pulse cases down during its static sweep, which cleared its old listed miss at tt.

Pump current cut left the cold bias without an operating point
   The line's gain rose from 0.61 to 0.82 ps/mV with the new bands, which put the loop gain at 0.258 at tt against 0.118 to 0.196. A larger ``Rbm`` (39 kΩ) cut the pump current to 159 µA, but the pump deck then found no operating point at 0 °C at tt and ss. ``Rbm`` went back to 25.5 kΩ and the filter capacitor went from 1 pF to 1.6 pF in its place.

Follower out of headroom at the bottom of the window
   With the window reaching down to 0.32 of vdd, the follower's tail sits at 22 mV and the operating point of the disabled pump at ``vth_lo`` fails to converge at 0 °C. The model bench takes the leakage at ``vth_lm``, mid window and ``vth_hi``, because a search leaves no lock point below ``vth_lm``. A follower with a PMOS or rail-to-rail input would remove this.

Bias operating point at 0 °C
   The beta multiplier's operating point did not converge from zero at 0 °C. The block decks give ``nbias`` and ``pbias`` a starting point near their levels.


Current-matched pump (not landed)
---------------------------------

A current-matched pump was designed for this release and is not in it yet. Its up and down units run all the time, ``en`` only steers them into a dump node, a follower holds the dump node at ``vctrl`` through a capacitor, and two slow amplifiers that read the voltage on that capacitor trim the up current through a weak-inversion pair, while ``bias`` scales both units by band. Its pump bench (matching after power-up, a band step, an acquisition and a hold, headroom, current spread and net leakage) ran at tt, ss and ff, but the model bench's detector-and-pump transfer deck, which holds five pumps with their own bias, found no operating point with it ("timestep too small" at the first step, tt), and the noise bench's pump deck, which holds ``up`` and ``dn`` high together, stopped too. Neither was mended in time, so the landed pump is still the band-weighted one and the static phase error stays open. The attempts below were runs of that design's pump bench and of small decks of its ``bias`` and ``cp`` at tt unless another corner is named (schematic). Where a note says "now", it describes that design, and a ``pump`` bench named in a note belongs to it, not to this release.

Held pulses starve the dump node
   With ``up`` held high the dump node receives no up current, falls to ``vss`` and pulls the matching loop to the end of its range, so a static operating point no longer gives the up current. Two held operating points also failed to converge at tt and ff. The pump deck of the model stage and the pump bench now read each current in the second half of a 300 ps pulse from the settled operating point, the down pulse in a second pump on the same bias.

Follower on a capacitor too weak for a wide pulse
   The first follower had a 16 µA tail and drove the dump node through 2 pF of ``Cc``, with 2 pF on the dump node itself. A 300 ps down pulse moved the dump node by 84 mV and the following up pulse read 7% above the down current. The follower's tail is now 96 µA in band 0 and ``Cc`` 4 pF, with 1 pF on the dump node. The two wide pulses now differ by 0.2% (settled pump, band 1).

Follower output held at pbias
   The slow amplifier first compared the follower's output with ``pbias``. At ``vth_lo`` the output could not reach ``pbias`` without driving its input pair out of saturation, and the dump node settled 15 to 180 mV below ``vctrl``. The reference then moved to the follower's own diode level, and the dump node sat within 5 mV of ``vctrl`` at every band and corner.

Matching loop read vctrl moves as mismatch
   Referred to the follower's diode, every move of ``vctrl`` had to pass charge through ``Cc``, about 400 fC for 100 mV, which the loop took as mismatch. Both slow amplifiers now sense the voltage on ``Cc`` itself (``fo`` against the dump node), which only the dump node's net charge changes.

Proportional path kicked by an acquisition
   The proportional and integral paths first shared one amplifier with a 0.4 µA tail feeding 100 kΩ. An acquisition drove it to its tail current and moved ``trim`` by 44 mV, about 60 µA of up current. The proportional amplifier now has a tail of about 20 nA, and ``trim`` carries 200 fF against the dump node's swing coupled through the amplifier's input.

Output conductance after an acquisition
   The trim that the loop needs moves with ``vctrl`` (about 90 mV of trim per volt at tt, 140 mV per volt at ss), because the sources' currents follow their drain voltage. After a 100 mV acquisition the loop had to learn the new trim over its 200 ns, and the zero was 3.1 ps off 32 cycles later. Feeding ``vctrl`` onto the trim through ``Cff`` moved this to -2.35 ps with 130 fF on 2 pF, -1.91 ps with 220 fF on 2 pF, and -0.32 ps with 300 fF on 1 pF. At ss the trim moves 1.5 times as much with ``vctrl``, and 300 fF left 2.17 ps there. With 450 fF on 1 pF the shift is 0.70 ps at tt and 1.56 ps at ss (``signoff sim signoff/deskew.toml pump --corner C``, schematic), so the row is still missed at ss. A larger ``Cff`` would overshoot at tt, and it already adds about 0.3 pF to the filter. A feed-forward that follows the corner, or sources with a higher output resistance, would remove the rest.

Band step lags the up diode
   With the up diode at one unit's current and 1 pF on it, the up current followed a band step about 3 ns behind the down current, and the zero was 2.5 ps off one ``clk_div`` cycle after the step. The up diode now carries four units' current with 400 fF, and the shift is 0.47 ps.

Fast edges need short steps
   Lock pulses after a long idle stretch stopped with "timestep too small" at a 20 ps largest step and ran at 5 ps. Source times printed with six digits also collapsed at 10 µs. The pump bench runs its slow parts without pulses at steps of up to 10 ns, starts each window of pulses from the slow state (``zi``, ``fo`` and the dump node) through ``.ic``, and runs the windows at 2 ps. The bias core now carries its own starting point, because the operating point with the matching loop's state held did not converge at tt.

Pump current spread with mismatch (C5)
   The pump current is set by the beta multiplier, the band legs, the ``nbias`` diode and the down units, all near threshold, where 15 mV moves one device's current by 25 to 30%. Attempt 1 repeated the core 8 and 16 times (1:8) and each leg twice: sigma over 20 seeds was 30.2% of nominal at tt (3 sigma 91%). Seeding the bias alone gave 23.8% and the pump alone 8.7% (10 seeds each). Attempt 2 doubled every repeat in the core and the legs: 15.1% from the bias alone. Attempt 3 raised the core's ratio to 1:16: 14.4% from the bias alone. With bias and pump seeded together the kept design gives a sigma of 17.4% of nominal over 20 seeds at tt, 3 sigma 52.2% and the worst seed 33.6% off (``signoff sim signoff/deskew.toml pump --corner tt``, schematic). The row needs about 8%. The down units alone leave 8.7%, so a further repeat of the bias is not enough, and the remaining route is a bias and a down mirror that run well above threshold, which costs the sources' headroom at ``vth_lo``.

Zero with mismatch
   Over the first 10 seeds at ss the pump's zero reaches 16.2 ps, against -2.6 ps with no mismatch (``signoff sim signoff/deskew.toml pump --corner ss``, schematic), although the matching loop holds the up and down currents equal between pulses. What is left comes from the pulse paths before the switches and from the follower's offset, which sets the dump node's level and with it the charge that each switch's source node shares with ``vctrl`` at a pulse's start. Neither was repeated for this release.

Operating point of a seeded pump
   One seed's operating point at tt came out as NaN. Each seeded copy now starts with the dump node at ``vctrl`` and the trim nodes near ``pbias``, and a seed that still fails is repeated with 1 GΩ shunts on every node.

Two wide pulses at once
   With the second pump on a bias of its own, the transient at ``vth_lo`` stopped with "timestep too small" before any pulse, at tt and ss. The second pump now shares the first one's bias.


Monitors
--------

Lock windows with mismatch (R8)
   ``bench/lockdet.py`` runs the fine and coarse windows of 20 seeds at 3.2 GHz, two seeds a deck. On the first lock detector, with inverter chains and TSPC samplers, the narrowest fine half window was 14.5 ps at tt, 18.8 ps at ss and 11.8 ps at ff, below the 15 ps that a 12 ps static error needs with 3 ps of margin (hand runs). Its samplers also held their outputs mid-supply for several cycles near a window edge, so a decision moved by up to 0.75 ps with the errors before it. Attempt 1 set the delays with resistor stages, so that the windows follow the resistors' ±15% rather than the transistor corner, and used clocked comparators that decide every cycle. Its fine windows were at least 20.3 ps, but the coarse window reached ±79.5 ps at ss, at the end of the model's window sweep. Attempt 2 replaced the coarse delay's four 18 kΩ stages with two 42 kΩ stages whose inverters are doubled, to average the threshold mismatch on the slow ramps. Its narrowest fine half window over 20 seeds was 19.8 ps at tt, 19.7 ps at ss and 19.2 ps at ff, and its narrowest coarse window at least 2.17 times the widest fine one (``signoff sim signoff/deskew.toml lockdet --corner C``, schematic), but its windows followed the wire load (below). The lock detector of this release is attempt 2 with MOS-loaded resistor stages. Over 20 seeds its fine half window is 19.0 to 24.9 ps at tt, 22.0 to 29.7 ps at ss and 18.0 to 22.4 ps at ff, and its narrowest coarse window is 2.11, 2.04 and 2.15 times the widest fine one (``signoff sim signoff/deskew.toml lockdet --corner C``, schematic). The nominal windows widen from ±16 to ±22 ps (fine) and from ±46 to ±57 ps (coarse) at tt against the first design, so the model stage was rerun at tt, ss and ff and the logic's typed windows retyped.

Lock windows that followed the wire load
   With every local net at 0.3 fF instead of 0.15 fF, the fine window of the resistor-set lock detector widened from ±22 to ±33 ps at tt and its coarse window from ±58 to ±82 ps, and at ss the 20-seed search stopped on a window that read inside again at 78 ps (``make wireloads``, build/wire/lockdet, and nominal searches in build/lockdet/mend). The resistors were 52 kΩ and 42 kΩ into nodes that held only two inverters' gates, so the wire load was a third of the node's capacitance. Each resistor's far node now carries an NMOS and a PMOS capacitor of 8 fins, and the resistors are 10 kΩ (fine) and 9 kΩ (coarse). In the nominal searches the fine window moves from ±21.8 to ±22.9 ps at tt and from ±20.3 to ±21.0 ps at ff when the wire loads double, and the coarse window from ±57 to ±65 ps at tt. The windows now follow the resistors' corner more closely, ±20.3 ps at ff to ±25.5 ps at ss.

Comparator hysteresis
   With the set-reset latch wired straight to the sense nodes of the window comparator, the comparator showed about 3 mV of hysteresis either way, because the latch's input load depends on its state. An inverter on each sense node removed it, and the trip point now lies within 0.3 mV of the threshold at tt.

Lock window off centre
   The lock detector's windows sat 7 to 11 ps late, because a TSPC sampler accepts a data edge that arrives about 7 ps after its clock and the sampler clocks load the reference taps more than the data pins load the feedback taps. Dummy gates on the feedback taps and five skew gate pairs on the feedback chain centre both windows within 1.5 ps at every corner.

Fine lock window too wide
   The fine window was ±22.5 ps at tt, which would exceed 30 ps at ss, because the sampler loads slowed the tap chain. Branched taps and ``lvt`` chain inverters brought it to ±17.5 ps.

Sampler output glitches
   The TSPC sampler outputs dip just after every clock edge. Output latches that are closed while ``ref`` is high remove the dips.

Reference mux kick in the lower comparator
   Pass gates between the taps and the lower comparator's reference gates left those gates on a small node, which the evaluation kick pushed up, and the comparator read "below" even 20 mV above ``vth_lo``. An always-on copy of the pass gate now sits on the ``vctrl`` side and both gate nodes carry 20 fF, so both inputs take the same kick. The ``vth_lo`` and ``vth_lm`` trip points of one die agree within 0.5 mV.

Comparator offset against the band overlap
   With 8 input repeats the trip points spread with a sigma of about 10 mV, so 3 sigma exceeded a quarter of the band overlap in ``vctrl``. Both comparators now have 24 input repeats (the upper 4 latch repeats, the lower 8), and the lower comparator uses regular-threshold inputs, which pass less latch offset at its 0.22 V common mode. Sigma over 20 seeds is now 3.8 mV and 3.9 mV at ss.

Latches start at their metastable point
   The operating point of the comparator copies leaves each set-reset latch balanced, and a deck of many copies failed its first time step. Trip-point runs start with ``uic`` from the levels, and each decision is checked against the sense nodes so that a latch that did not flip can't pass as a decision.

Decision runs at ff
   At ff the single-decision runs stop with "timestep too small" just after the clock edge at a 5 ps largest step. The range bench repeats a failed run at 3, 2 and then 1 ps and keeps the step that passed.

Range bench run time
   One open path costs about 1.7 s of CPU per simulated nanosecond at 1 ps steps, and a first range deck of 19 static paths took 387 s. The bench now ramps ``vctrl`` through each band under a running clock and takes every edge as a sample.

   The comparator trip points take about two thirds of the bench (about 200 s of 300 s at ss), and the line's ramps most of the rest. At a 2 ps largest step the ramps' band ends moved by at most 0.16 ps against 1 ps at ss, bands 0 and 2 (0.4 ps at 3 ps), so the ramps run at 2 ps and repeat at 1 ps when a run stops. Band 0 at ss then took 14.7 CPU s against 25.0 s.


The line loses the clock of a harmonic lock
   The first harmonic cases ran 2T at 6.4 GHz on the 3.2 GHz lock point (band 1) and 2T at 4.0 GHz and 3T at 6.0 GHz on the 2.0 GHz one (band 3), at tt (hand runs of the lockdet bench's path decks, schematic, on the line before its stages got loads of their own). In every one the line swallowed the pulses: ``tap4`` peaked at 0.26 to 0.31 V in band 3 and the spine did not toggle, except at the fastest ``vctrl`` tried. A period of half the loop delay leaves each pulse about two stage delays wide, which a loaded starved stage does not pass. The next attempt ran 2T and 3T on band 0 at ``vpre_s``. 2T carried at 9.9 GHz, but 3T at 14.9 GHz lost every edge, so no margin was printed.

   The line of this release was then tried in every band at the top of the window (``vth_hi`` less 10 mV), on the nominal path at tt (hand run of the bench's harmonic decks, schematic). 2T lost every edge in bands 7 to 4 (4.17 to 5.80 GHz). Band 3 kept the middle path at 6.8 GHz but lost the slower fit path 10 mV lower, and band 2 kept all three at 7.95 GHz. 3T lost every edge in bands 2, 1 and 0 (11.8, 14.4 and 17.4 GHz). A lock on 3T therefore can't occur at tt, and a lock on 2T only in the fast bands near the top of the window. The bench now halves the bands to find the slowest whose path carries each harmonic, and it names a harmonic that no band carries instead of failing or passing it. No harmonic acquisition has been run on the whole transistor loop.

Harmonic samplers flip late
   The harmonic samplers' clock passes two inverters, and the nominal cell flipped about 19 ps after the ``ref`` pin's edge for a rising tap and about 25 ps after it for a falling one (tt, 3.2 GHz, lockdet bench hand run with 2 seeds). That widened the margin on T but took the same amount from 2T and 3T, whose taps fall only T/2 − D_out/2 and T/4 − D_out/4 after the edge. The line's own tap buffers do not help here, since the path runs read the taps after them. Each tap now passes two inverters like those of the clock branch before its sampler, and the nominal flip times fell to 5.9 ps (rising tap) and 8.9 ps (falling tap) at tt (hand run of the bench's nominal window search, schematic), with the fine window unchanged at −21.8 to 21.7 ps.


Closed loop
-----------

Operating point of the whole deck
   The operating point of the whole analog top, dynamic latches included, does not converge (gmin and source stepping fail). The loop bench starts from zero with the supply ramped over 50 ps, and the bias starts on its own.

Stray start-up edge in the line measurement
   Started from zero, a path of the line bench can give one stray feedback edge while the supply ramps, so counting edges from the start paired the wrong ones and gave negative delays. The loop bench now counts edges only from just before the edge that it measures.

Preset levels at power-up
   The preset taps of the bias divider carry 1 pF and take about 0.4 µs to settle from power-up, which the sequencer waits out. The loop bench starts them at their divider levels.

Slow bands lose edges at the model bench's clocks
   With bands 4 to 7 clocked at 2.0 GHz at every corner, band 7 lost every edge at ss and the model stage stopped. Each band is now clocked near the period that it serves, estimated from the band before it, and the sweep stops one band past the slowest that 2.0 GHz uses. Bands past it stay unmeasured, and the model skips them.

A leakage fault could not move the relock row
   A fault that raised the pump's leakage to 55 nA at ss (the dump resistor written as 100k) gave a relock of 8 cycles, still inside the row, because the hold refresh presets a ``vctrl`` that has left the window and the loop relocks from the preset. The model fault is now a filter capacitor left at its first sizing, aimed at the loop gain at typical.

Loop settles later than the transfer's zero
   The loop settles 2.5 ps late at tt, while the transfer's zero lies at 0.22 ps at the loop's own ``vctrl``. About 0.8 ps of it is the line's duty error, since only falling outputs are starved and the testbench compares rising edges. The rest is not explained yet. The release's gates on ``ref`` were most of the rest (see the detector entry on them). With equal loads the loop settles 0.8 ps late at tt, 2.4 ps at ss and 0.8 ps early at ff (``signoff sim signoff/deskew.toml loop --corner C``, hand runs).


Workers rewrote a shared cell file
   The model stage measures each temperature in worker processes that share the temperature's folder, and each worker rewrote the folder's cell file as it started. In one sign-off run a transfer deck at ss, 105 °C read the file while another worker was rewriting it, found no ``rx`` and stopped the model bench. The bench scripts now write such files to a temporary name and rename it, so a reader sees the old or the new file whole. The model bench at ss was rerun on the repair (``signoff sim signoff/deskew.toml model --corner ss``) with the same figures as before.

Loop controller
---------------

Drift tracking stuck outside the window
   The rule that a new step needs both comparators inside first never released after a step into a band that does not bracket T, and the loop sat locked with ``vctrl`` below ``vth_lo``. A step back against the last step now needs only the blanking, and 8 fresh samples in a row outside the window allow another step the same way.

Search retried forever on a fast reference
   With a reference faster than the line the first controller retried the search without end. An acquisition that leaves the window or does not lock within 200 ``clk_div`` cycles now sets ``cal_fail``.

Register writes lost after reset
   Reset is released through two flops, so writes in the first two cycles after reset are ignored. The testbench waits for them, and the datasheet says so.

Calibration-failure frequencies inside the new line's reach
   The new line reaches 1.6 GHz with band 5 and 5.0 GHz inside band 0, so the logic bench's calibration-failure cases moved to 1.0 GHz and 6.0 GHz, where calibration truly can't succeed.

Harmonic acquisition of a fast reference
   A reference faster than band 0's trial start makes every trial start above T. Band 0 then leaves through ``win_lo`` as for a slow reference, and the search acquires the first band that holds 2T, which the lock detector reads as lock. The controller can't tell this from a slow reference. It stays a listed failure of the logic bench; a check of the reference against band 0's trial start, or a lock test that tells T from 2T, is needed.

Search boundary case ignored the comparator offset
   The logic bench placed the band edge at ``vth_lm``, but with a 7.8 mV worst offset the model trips about 5 ps inward, and the case meant to lock inside band 0 locked on band 1. The edge is now the worst trip point.


Loop model
----------

Search start judged against the lock point
   The model's band search first accepted a band whose short end lay between T and T plus the static error. That trial paired the wrong edges and ran to the harmonic. The search now needs the start below T, and T plus the static error reached before the ``vth_lm`` trip point.

Pairing on the window's edge
   A loop armed with the delay exactly at T and ``trial`` high paired the neighbouring edge. The pairing windows are now (−T, 0] in error for trials and (−T/2, T/2] for relock.

Lock windows blind to the harmonic
   The model's lock windows first compared each edge with the reference edge one period after it entered the line, so a loop at 2T never read as locked. They now use the nearest reference edge, as the samplers do, and the logic bench's fast-reference case shows the harmonic acquisition that this hides.

Fixed transfer and the lock ripple
   A fixed charge-per-cycle transfer three times steeper near zero still settles to a fixed point in the model. A ripple appears only at about eight times the slope, so the period-3 cycle of the first loop needs a state between cycles, such as the bias kick of each pump pulse.

Model answered a phase step a cycle early
   The model reported, for each cycle, the edge launched in it, and that edge already carried the cycle's correction, while the testbench measures the edge that meets the cycle's reference edge. After a 0.1 UI step the model's first edge was −21.2 ps against −29.0 ps on transistors, and the step comparison gave 27.2% against 20%. The model now reports the edge that the detector compares in the cycle, and a correction first shows on the next edge at three quarters of its size, as on transistors.

Model corrected before the detector was released
   The model compared edges from the first armed cycle, while ``pd_release`` takes the enable on a falling ``ref`` edge and releases the detectors one to two cycles later. On transistors ``vctrl`` stayed flat for three cycles with ``trial`` high, and the lock transients differed by 119% of the step. The model now waits 2 cycles with ``trial`` low and 3 with ``trial`` high from the later of ``arm`` and ``gate_on``, which brought the difference to about 10%.

No band step over the temperature range
   The line's long ends move by under 5 ps from 0 to 105 °C near the lock points, and the search leaves every lock point at least the margin (about 14 ps of delay) inside the window, so no 0 to 105 °C ramp after a search crosses a band edge, at any frequency, at tt, ss or ff (scan of the typed sets, and the model bench's ramp). The ramp's band-step row stays unmet. The logic bench's crossing case runs on a stress set with an assumed slope of 0.1% per °C, labelled as such.


Margins
-------

The line with doubled wire loads
   With 0.3 fF on every local net (``make wireloads``) band 0's short end at ss moved from 289 ps to 394 ps, past the 312.5 ps period of 3.2 GHz, so the range, duty and offset benches found no lock point there. A stage node carries well under 1 fF, the fixed load and the next stage's gates included, so the estimated wiring is a large share of it. A line with larger loads of its own and stronger stages would make the wiring a smaller share. It is listed as ``wire_range_ss``.

The release with doubled wire loads
   The release bench gave 20 wrong first corrections of 108 at tt and 26 at ss with doubled loads, most of them with ``trial`` high, and none at ff. Two faults were found in probed cases. In the positive-edge detector, the nodes between the precharged stack devices charge to vdd while the input is low, and when the detector is released with its input already high that charge is shared onto ``xu`` (``xd`` on the fb side). At 0.15 fF ``xu`` reaches 0.27 V and ``up_n`` falls only to 0.66 V, but at 0.3 fF ``xu`` reaches 0.32 V and ``up_n`` sags through 0.35 V within 110 ps, so the merge passes a false UP before the right DN (``release_20_high_4`` at tt, and the fb side in ``release_20_low_13``). At 3.2 GHz the right edge comes first, which is why the failures are at 2.0 and 2.6 GHz. The pulse-ending PMOS ``Npu4`` and ``Npd4`` went from 3 to 4 fins, which holds ``up_n`` above 0.5 V in those cases. Five or six fins, a swapped stack order and an input device in the middle of the stack each broke ``release_32_low_0`` at ss, whose right DN needs ``xd`` to be armed within the 26 ps gap of T/12, so four fins is a narrow choice. At ss with doubled loads the first latch of ``pd_release`` also missed a late ``gate_on`` by 1 ps (``release_32_low_late2``), because its enable pull-up was one fin in series with another. Those two devices went to 2 fins. With both changes the release bench gives 0 wrong of 108 at tt, ss and ff, with 0.15 fF and 0.3 fF.

Operating points of the gate deck
   The gate deck runs eight paths with their synchroniser flops side by side. Its operating point did not converge at tt with doubled loads, nor at ss, 0 °C and 0.665 V (crossings), and once the line's devices were repeated it failed at tt in the sign-off too. The deck now ramps its supply from zero and starts the transient there, and the gate rows hold at tt, ss and ff again (156.4 ps, 155.7 ps and 0.671 V at worst, ``signoff sim signoff/deskew.toml gate --corner C``). The doubled-load and crossing cases have not been rerun with the new start and stay listed.

Comparator deck stopped at 16 ns
   ``bench/tb_wcomp.sp`` stopped at 16 ns with a timestep too small in the branch of its ideal ``trial`` source, at tt and at every crossing. The deck now drives ``trial`` through 1 kΩ, as a logic output would. The range bench, which measures the comparators' trip points over 20 seeds, runs at tt, ss and ff in the sign-off.


Harmonic check and controller repairs
-------------------------------------

The controller before these repairs was run by hand on the logic bench's new cases, as a copy with a ``harm`` input that nothing reads so that the bench could drive it. The repaired controller's figures come from ``signoff sim signoff/deskew.toml logic``, which gives 0 failures in 27 cases. Both runs are of the RTL around the loop model.

A fast reference acquired at 2T (C3)
   A reference faster than band 0's trial start was acquired at 2T and read as locked, so ``cal_fail`` stayed low. At 6.0 GHz the search acquired band 1 at 2T (333 ps), and the logic bench gave 1 failure in 20 cases. Two samplers that read the line's ``tap4`` and ``tap2`` on the rising ``ref`` edge now give ``harm``, which is high on 2T and 3T, and an acquisition that finds it high at its first ``in_fine`` sample sets ``cal_fail``. A copy of the repaired controller that also read ``harm`` in tracking, band steps and holds (hand run) dropped lock and set ``cal_fail`` in both late-error cases at ff (54.0 ps late after a relock and 53.5 ps after a band step, against a D_out of 52 ps), so ``harm`` is read once in each acquisition. Before the repair ``cal_fail_6.0GHz`` locked on band 1 and ``cal_fail_3T_band_7`` (4.31 GHz, acquired on band 7 through the override) locked and tracked on band 7. Both now set ``cal_fail`` from the acquisition, and ``late_error_relock`` passes on both controllers, since the earlier one never read ``harm``. The ``lockdet`` schematic has no ``harm`` samplers yet, so the check has run on the model's samplers alone.

Lock set again from stale samples (D1)
   ``lock`` and its counters were cleared by ``ref_ok`` itself and released with it, and the input synchronisers kept their contents while ``clk_div`` was stopped. In ``reference_return_phases`` (N = 1, ``ref_ok`` returning 1.1, 0.6 and 0.1 ns before and 0.1 and 0.6 ns after the first ``clk_div`` edge) the earlier controller set ``lock`` for one cycle at each of the three returns before the edge, with ``fine_pipe`` and ``coarse_pipe`` still at 11. The flag, its counters and the input synchronisers are now cleared without a clock and released from the synchronised ``ref_s``, and the case passes at all five phases.

Band override stopped drift tracking (D2)
   With the override set, tracking never stepped a band. Before the repair ``drift_with_override`` (band 1 cooled from 105 to 0 °C across its long edge, ``tt_drift``) took 0 steps for 1 crossing, and ``late_error_band_step`` (band 6 at ff with ``win_hi`` held) stayed on band 6. The override is now read only when the bias wait ends, where it skips the search. The first case now takes one step from band 1 to 2 with a peak error of 0.196 UI, and the second one step from band 6 to 5 with lock held.

Lock count beyond the acquisition limit (D3)
   N and M were stored as written. In ``lock_count_limits`` the earlier controller read back 0, 0, 255 and 129 for writes of 0 to N and M and of 255 and 129 to N, and with N = 255 it set ``cal_fail`` after the acquisition's 200 cycles. N is now clamped to 1 to 128, which leaves 72 cycles of the acquisition for blanking, synchronisers and settling, and M to 1 to 255. The case passes, and with N = 128 the loop locks after 131 cycles of acquisition.

Restart in hold (D4)
   A restart written to COMMAND while ``gate_req`` was high went to the bias wait at once, which leads on to a search with the spine running. In ``restart_in_hold`` the earlier controller left HOLD_STOP, HOLD and HOLD_PRESET for the bias wait on the write. A restart written in a hold state now waits there until ``gate_req`` falls, and the case passes in all three states, with the spine stopped until the release and a relock after it.

Whole-loop integration of this release
--------------------------------------

Transfer deck at ff and 0 °C
   In CI-4 the model and loop benches stopped at ff, because the detector-and-pump transfer deck in band 3 at 0 °C found no operating point ("timestep too small" at the first receiver's input) once the receivers repeated their devices. The deck now starts every receiver's input and output low, as their sources are. The same deck then converged by hand, and ``signoff sim signoff/deskew.toml model --corner ff`` and ``loop --corner ff`` met every row (schematic).

Release cases at 2 ps steps
   Two release cases (one at tt, one at ff) stopped at the 2 ps largest step with the repeated receivers, although all 108 had run at ss. A case that stops now runs again at 1 ps. ``signoff sim signoff/deskew.toml release --corner tt`` and ``--corner ff`` then gave 0 wrong first corrections, with 7 and 37 cases run again at 1 ps (schematic).

Filter sized from the range bench's gain
   The filter went from 1.75 pF to 2.2 pF for the rebuilt line, from the range bench's line gain at the 3.2 GHz lock point (1.006 ps/mV at tt in a hand run, 0.93 ps/mV in CI-4). The model's gain at tt came out at 0.121, inside the row's 0.118 to 0.196 but 23% below π/20, because the model takes the line's slope where its own lock point lies. A filter of about 1.7 pF would centre it. That was not run, because the whole loop had to be run again at every corner for it. The filter is now 1.7 pF. The model stage (``signoff sim signoff/deskew.toml model --corner C``, block figures from the schematic) then gave a gain of 0.156 at tt, 0.176 at ss and 0.174 at ff, with 2g at most 0.553, 0.655 and 0.444, and lock in 19, 19 and 21 cycles.

Logic bench sets typed from the earlier line
   The logic bench still ran on delays, windows and currents typed in before the line was rebuilt. Typed in again from the model stage at each corner with the 1.7 pF filter, three cases no longer met their own premise and two found a real fault. At tt, band 0's short end is now 166.3 ps, so a 6.0 GHz reference locks on T and ``cal_fail_6.0GHz`` no longer tests a reference faster than the line. It now runs on the ss set, where band 0 starts at 251.4 ps, and passes. At ff the measured coarse window (52 ps) equals the typed output delay (52 ps), so no late error lies inside the window and past the output delay, and both late-error cases run on a stress set with an assumed 40 ps output delay. The drift set first took no band step at all, because its crossing frequency lay 0.7 ps inside band 1's long end. Its assumed temperature slope went from 0.1% to 0.2% per degree, and the crossing is then taken. Both drift cases then take exactly one band step but reach 0.259 UI against 0.25 UI, because a step to the slower band presets ``vpre_s``, and the rebuilt line's band 2 starts 95 ps below band 1's long end at tt (0.262 UI at 0.15% per degree and 0.264 UI at 0.12%). A step's preset lies far from T at every corner with the rebuilt line, because adjacent bands now overlap by about half a span: from the typed sets, a step to the faster band at ``vpre_l`` starts 0.21 to 0.62 UI late (the most in the slow bands) and a step to the slower band at ``vpre_s`` 0.18 to 0.41 UI early. The other presets would start within 0.20 UI of T at every band and corner. With the steps' presets swapped in the controller, both drift cases passed at 0.214 UI, but ``step_sequence_short_edge``, which forces ``win_hi`` high while T lies mid-band, then left band 1 at ``vpre_s`` 0.47 UI early and ended locked in band 0 at half the period. Neither rule holds both cases, so the controller keeps the planned rule and ``logic_bench`` stays open. A step preset at the middle of the window, a third level from the bias divider, would start within about 0.2 UI either way and is the repair to try next.

Second current-matched pump
---------------------------

The first matched pump was lost before it landed, so a second one was built from its notes as ``cp_matched`` with ``bias_banded``, beside the landed pump and bias. Its dump node carries 1 pF and is held by a follower through 10 pF, a slow amplifier reads the follower's capacitor and trims two of the up diode's units through a weak-inversion pair, and the bias scales 24 up and 24 down units by band. Every figure below is from ``signoff sim signoff/deskew.toml pump --corner C`` (schematic).

Power-up from a supply ramp
   A transient from a supply ramp stopped with "timestep too small" at the bias core's start-up node 19 to 39 ns in, at tt. The bench starts from the bias's operating point with the matching loop at its power-up preset, and the loop then settles in 63 ns at tt, 2.76 µs at ss and 42 ns at ff. The supply ramp is not mended.

Dump node of 100 fF
   A 300 ps pulse swung a 100 fF dump node by about 0.3 V, and the loop's fast path followed it, so the up current read 14.9% and 10.5% off the down current at the window ends at tt. With 1 pF on the dump node and 200 fF on ``trim`` the two readings are 2.5% and 2.8%.

Dump current blind to a dump node that has left vctrl
   With the matching loop's inputs swapped, the dump node's net current still read 0.002 ps of shift, while pulses into ``vctrl`` read 16.9 ps. The rows now take the worse of both readings. That exposed a steady shift of -1.48 ps at tt and -1.74 ps at ff in the pulse reading of the unpatched pump, which is not explained yet, so the power-up, hold and band-step rows are missed.

Band step
   The up diode lagged ``nbias`` after a step from band 0 to band 7: -1.79 ps with 12-fin devices and 400 fF, -2.09 ps with 4-fin devices and no capacitor. A static part of -3.6 ps at tt stays after the step until the loop learns the new trim, because the sources' output conductance moves the up mirror's gate by 45 mV between bands.

Acquisition
   After up pulses carry ``vctrl`` across the window, the loop reads the filter's charge and the follower capacitor's charge as mismatch, and the zero is -1.26 ps off at tt and -1.18 ps at ff. The first matched pump's feed-forward from ``vctrl`` was not rebuilt.

Pulses at vth_hi at ss
   The pulse deck at ``vth_hi`` stops with "timestep too small" in its first femtoseconds at ss. Steps of 0.5 ps, 1 GΩ shunts, gear integration, node sets and 1 kΩ in series with the pulse sources did not help. The same deck runs with ``en`` held low. The bench therefore prints no ss figure.

Current spread with mismatch (C5)
   With the core repeated four times (1:8) and the band legs repeated, the pump current's 3σ spread over 20 seeds at tt is 95.5% against 25%, and 57% without one seed whose held-down reading (474 µA with a low ``nbias``) is suspect. The first matched pump's bias, repeated 16, 16, 16 and 32 times at 1:16, gave 52%.

Net leakage in hold
   The whole ``vctrl`` net in hold, with this pump, the filter, eight line footers and the comparators' inputs, draws 6.31 nA at ss at ``vth_hi`` against 5 nA. It is not yet split by contributor.


Model bench run time
--------------------

Preset deck at a 4 ps largest step
   The preset deck stopped with "timestep too small" at the bias's ``pg`` node, 1 ns in, at tt and 25 °C, although the same deck at 105 °C ran and read the time constants within 1 ps of the 2 ps run. The preset deck keeps its 2 ps largest step.

Offset bench
------------

Zero read across a wide bracket
   The bench took a die's zero from the line across any two points of opposite charge. At ss and ``vth_lm`` seed 7 was read at 9.3 and 81.3 ps, and that line put its zero at 68.4 ps, where the die still draws -0.39 fC a cycle. Its zero lies at 71.1 ps (+0.002 fC), so the static error was 2.7 ps low. Other seeds moved by up to 0.8 ps at ``vpre_s`` for the same reason. The bench now reads a seed again wherever its lines place the zero, and takes the zero only within 1 ps of a point read (hand runs of the bench at ss, schematic).

Decks of several dice
   Even at one error, dice with their own draws switch at slightly different times, so a deck of several dice takes every die's time steps. At ss and ``vth_lm`` four dice at the nominal zero took 18.1 CPU s in one deck and 14.1 s in four, and six cases at four errors took 41.9 s against 24.5 s. Every case now runs in a deck of its own, and the cost of the bench at ss fell from 1805 to about 920 CPU s with the secant search (hand runs, two at a time).

Band-step preset between the end levels
---------------------------------------

Drift steps preset at a window end
   A drift step to the slower band preset ``vpre_s`` and one to the faster band ``vpre_l``. Because adjacent bands overlap by about half a span, the delay that a step leaves behind lies near the middle of the new band, so the slower step started 0.18 to 0.41 UI early and the faster step 0.21 to 0.62 UI late. The two drift cases peaked at 0.259 UI. Swapping the two levels mended them but sent the forced step of ``step_sequence_short_edge`` 0.47 UI early, and it ended locked in band 0 at half the period. The divider now has a tap halfway between the presets (``vpre_m``, 0.50·vdd, two 35k resistors in place of the 70k), the filter has a third preset driver for it, and every drift step presets it through ``pre_m``. The search, the acquisition and the hold keep their own presets. The drift cases now peak at 0.148 UI, and the new case ``warming_step_faster`` (band 6 to 5 at 2.222 GHz) at 0.218 UI, against 0.477 UI with the end-level rule.

Choice of the middle level
   The level was set from hand runs of the crossing test on the tt, ss and ff sets scaled by the drift set's slope, with every band edge that a ramp crosses between 2.0 and 3.2 GHz. At 0.48·vdd the warming steps out of bands 6 and 7 at tt peaked at 0.27 and 0.29 UI. At 0.50·vdd the worst peak was 0.237 UI and at 0.52·vdd 0.238 UI. At 0.54·vdd the cooling steps at ff reached 0.25 to 0.27 UI and the forced step of ``step_sequence_short_edge`` ended locked in band 0. With 0.50·vdd the placement of ``late_error_band_step`` (T a late error below the next faster band's preset) lies 1.3 ps below band 6's short end, where its acquisition can't start below T, so the case now steps from band 7 to 6.

Two steps on a warming ramp at ff
   On the ff set scaled by the drift slope, a warming ramp from band 7 at 3.18 GHz takes two steps for one crossing at every level tried and with the end-level rule. It has not been analysed, and no logic case covers it.

Middle driver offset and leakage
   With its mirror at 40 fins (176 at the short end) the middle driver settled 5.6 mV below 0.50·vdd at tt (``bench/tb_lf.sp``), and with 56 fins 2.0 mV below. Its input device and two switches sit on ``vctrl``. The model stage's pump deck, run by hand, reads −0.99 nA at ss, 105 °C against −0.90 nA without the driver, and its preset from ``vth_lo`` is the slowest at tt (591 ps against 550 ps). The logic bench's sets carry these figures. The whole-net leakage in the pump bench was not rerun.

Readings of the second matched pump
-----------------------------------

The figures below come from ``signoff sim signoff/deskew.toml pump --corner C`` on the schematic, and the probes from hand runs of that bench's decks.

Lone wide pulses read their own disturbance
   The -1.48 ps of the pulse reading at tt was not a mismatch of the settled pump. During a lone 300 ps up pulse the down units keep draining the dump node, whose follower sources at most its 94 µA tail against 225 µA, so the dump node fell by about 40 mV and stayed there for nanoseconds. The units' and the follower tail's drains carry that swing onto ``nbias`` through their gate-drain capacitance, and ``nbias`` fell by 1 mV, which lowered the up current by about 2.5% through the up diode's share. A lone down pulse lifted ``nbias`` the other way. Up and down pulses now run together for the mismatch, as they do at lock, so both units leave the dump node at once and it stays quiet. The power-up shift is now -0.03 ps at tt, -0.03 ps at ss and 0.04 ps at ff, and the hold shift -0.03, -0.01 and 0.04 ps. With the matching loop's inputs swapped (``tests/faults/matching_sense_swapped.patch``, hand runs of the bench on a patched copy) the power-up shift reads 12.55 ps at tt and 14.35 ps at ff. A follower that holds the dump node against a lone pulse would need a tail above the whole unit current.

Pulse decks at vth_hi at ss
   The stop at ``vth_hi`` at ss is not caused by the pulses. The settling deck without pulses and with ``en`` low stops in the same way at a 2 ps step, while every node voltage is still to six digits, and it runs at any ``vctrl`` up to 0.39 V. Newton iterations fail on the branch current of an ideal source (``Vc``, ``Vup``, ``Vdn`` or a band bit), which carries only a few picoamps of gate current and must converge to the default 1 pA tolerance. Removing the dummy switches, replacing the amplifier's series tail by one long device or by a 73 nA source, wire loads on the tail's inner nodes and more Newton iterations did not help, and 0.1 nA of current tolerance or an ideal 25 nA tail did. No single device was found. The pulse decks now take a last try at 0.1 nA of current tolerance, far below the microamps that they read, and the bench runs to its end at ss. The leakage deck keeps the default tolerance.

Filter value in the acquisition
   The acquisition sized its pulse count for 2.2 pF while the filter is 1.7 pF, so ``vctrl`` overshot the window. The count now uses the filter capacitor read from the netlist, and the acquisition shift is -1.53 ps at tt, -3.08 ps at ss and -1.43 ps at ff, still missed.

Bench run time
--------------

Comparator decisions stop at 5 ps at ff
   The first decision deck of the range bench stops with "timestep too small" at ff with a 5 ps largest step, about 30 ps after the clock edge. With all 40 copies in one deck it spent 3,300 iterations and 86 s of CPU before it stopped. With ten copies a deck, the deck of seeds 5 to 9 stops and seeds 0 to 4 pass, so the stop follows the deck's time steps rather than one seed. The stopped deck is repeated at 3 ps as before, and it is now a small one.

Upper threshold kicked at the start of a decision deck
   Every node of a decision deck starts at zero, and while the comparators precharge, ``vth_hi`` of the upper comparator's divider rises by 11.6 mV within 20 ps at ff (a hand deck of seed 0). The cause within the comparator was not traced. The tap is still 6.9 mV high when the clock rises at 0.3 ns, so the upper trip points depend on the settling time. With the clock at 0.1 ns the upper offsets over the 20 seeds moved from -4.37 to +9.37 mV to -0.63 to +11.88 mV. The clock stays at 0.3 ns, so the figures are those of earlier releases, but the upper comparator's offsets carry this error until the deck starts its internal nodes at their precharged levels.

Larger steps in the lock window decks
   With a 3 ps largest step the nominal windows at tt narrowed by up to 0.5 ps against 2 ps (coarse -56.7 to 56.9 ps against -57.2 to 57.4 ps), one bracket step, so the window decks keep 2 ps.

Shorter duty and noise benches
------------------------------

Line output at power-up
   The duty bench's check that a run holds the last clock edge counted the line's edges after the first clock edge, and the first run stopped at tt: the line's output pulses while the supply ramps, and its fall, at 246 ps, came after the clock's first edge at 200 ps. The check now counts the line's edges after ``ref``'s first edge of the same direction.

Receiver kicks beside buffer kicks
   When a kick seen at ``ref`` shared a wave with a kick seen at the spine, the spine's shift less ``ref``'s was taken as the buffer kick's own. A shift of ``ref`` reaches the spine within 6% only, and the error doubled the white part of ``ob_t2_n`` (28 to 59 fs rms at tt), whose ISF is small where the node is held. Kicks seen at ``ref`` and at the spine now take separate waves, and only kicks seen at ``fb`` share a wave with them.

Five kicks through every transition
   With five kicks through each node's transition in place of ten, and a quiet wave after every four kicked ones, the doubled kicks on ``n5`` moved the falling edge 2.23 times as far as the single ones at tt, against the 1.8 to 2.2 that the noise bench allows. On the held part of that edge a doubled kick moves it more than twice as far, and that part weighed more among five kicks. The line's nodes and their doubled kicks keep ten kicks through the transition, and a quiet wave still follows every three kicked ones.

Gate deck run time
   The gate deck runs eight paths of about 300 devices in one transient, and at 1 ps largest steps it cost about 950 CPU s at tt, nearly all of it at the step cap. With 2 ps steps the narrowest high and low pulses read 154.29 and 157.99 ps against 154.37 and 158.09 ps, and the lowest peak 0.7071 V against 0.7080 V, for 499 CPU s (`signoff sim signoff/deskew.toml gate --corner tt`, schematic, on a loaded machine). The deck now runs at 2 ps. The coarser step reads a peak slightly low, which errs toward the limit.

Loop bench time step
--------------------

Closed loop at larger steps
   To bring the loop bench nearer its CPU share, its closed loop was run at steps of up to 4 ps at tt from the bench's own corner model. It stopped at 14.4 ns with a time step too small at ``ref_in``. With gear integration at 4 ps it ran, but the ripple rose from 0.64 ps to 1.42 ps and the held error from 12.4 ps to 13.4 ps. At 3 ps with trapezoidal integration it ran at tt and ff with 70% of the time points, but the ripple at ff fell from 0.55 ps to 0.38 ps and the step agreement at tt moved from 13.99% to 14.71%. The closed loop therefore stays at 2 ps.

Band step of the second matched pump
------------------------------------

The figures below come from ``signoff sim signoff/deskew.toml pump_match --corner C`` on the schematic, and the node voltages from a hand deck of the pump and bias held at 0.364 V with ``en`` low at tt.

Reference of the trim split on the amplifier's balance level
   The split's reference side was gated from ``sd``, the diode of the slow amplifier's load, whose tail is scaled by the band. From band 0 to band 7 ``sd`` rose by 23 mV while the stored trim stayed at 0.471 V, so the trim's share of the up diode's current fell and the up current ended low (-2.45 ps at tt, -1.18 ps at ss, -2.70 ps at ff). With all four reference devices on a fixed two thirds of vdd the shift changed sign, +1.80 ps at tt and +1.52 ps at ff. That remainder comes from the up diode's drain, which rose by 41 mV with the smaller band current while the units' drains stayed near ``vctrl``, so both the diode and ``Nmn`` moved the up current up.

Longer mirror devices
   Lengthening the units, the up diode, ``Nmn``, the split's tail and the ``nbias`` diode from 100 to 200 nm did not help. With the reference on ``sd`` the pulse reading at band 7 was -1.77 ps at tt, and with the fixed reference +2.67 ps. The band-step deck stopped with "timestep too small" on a band bit's source, and the bench took 282 CPU s against 50 s. The lengths were left at 100 nm.

Half of the reference on each level
   Two of the reference devices are now gated from ``sd`` and two from the fixed share, so the reference follows about half of the balance level and that half cancels the drain effect. The band-step shift is -0.54 ps at tt, +0.50 ps at ss and -0.69 ps at ff, and the power-up shift -0.04, +0.16 and +0.03 ps. Note that the cancellation relies on two effects of similar size, so it must be checked again whenever the units, the up diode or the amplifier's tail change.

Band-step deck at its operating point
   With the new reference the band-step deck stopped at its first point at tt ("timestep too small" at the bias's ``pg`` node). It now takes the same tries as the pulse decks, shorter steps with node shunts and last a 0.1 nA current tolerance, and it ran at the 2.5 ps step at tt and at its first try at ss.

Acquisition with half of the reference fixed
   The half-fixed reference doubled the acquisition shift, to -2.93 ps at tt and -3.04 ps at ff against -1.53 and -1.43 ps with the reference on ``sd`` (``signoff sim signoff/deskew.toml pump --corner C``). It has not been analysed. A likely cause is that ``sd`` also moves with the amplifier's input level, which follows ``vctrl``, so the old reference compensated part of the units' drain effect across the window and the new one compensates only half of it. The ss run of that bench stopped at signoff's 10 minute limit in its leakage deck, which had fallen back to 20 ps and 5 ps steps, so no ss figure was printed. A hand run of the bench's settling and pulse decks at ss reads a headroom of +0.59 % at ``vth_lo`` and -0.98 % at ``vth_hi``.

Pump deck at ss and 0 °C with the middle driver
   After the filter gained its middle preset driver, the model stage's pump deck at ss and 0 °C stopped with "Transient op failed, timestep too small" at the operating point of band 0 with ``dn`` high (singular matrix at the landed pump's switch nodes), so the whole model bench at ss gave no figure in the whole CI. A plain operating point from both pulses low, or from ``dn`` at half the supply, failed too, and more gmin or source steps did not help. Each down current is now the end of a sweep of ``dn`` from 0 to vdd in ten steps, which carries each point from the last. The sweep gave band 0's down current at ss and 0 °C (225.2 µA), and at every other corner and temperature of the model stage it gave exactly the currents and leakage of the plain operating points (hand runs of the decks of that CI).

Repeats as multipliers
----------------------

Every group of repeated devices is now one instance with ``m`` = its count, and the mismatch benches give such an instance one draw of σ/√m. The notes below were met while the benches were run again on those netlists (``signoff sim signoff/deskew.toml BENCH --corner C``, schematic).

Pulse decks at ss needed a loose current tolerance
   With the default 1 pA current tolerance Newton failed in the matched pump's pulse decks at ss ("trouble with node vdn#branch"), and the decks passed only with 0.1 nA. The cause was the bank of 96 separate up-unit instances on ``dup`` and ``pup``: with the old netlists, merging only that bank passed whether it was written as one instance of m = 96 or as 24 instances of m = 4, 48 instances still failed, and merging every other group did not help. With the bank as one instance every pulse deck converges at the default tolerance at every corner, and the bench no longer tries a loose one.

Leakage deck at ss
   The pump bench at ss ran past its 10-minute limit in its leakage deck. The window comparators' set-reset latches started at their metastable point with the clock low, resolved near 1.6 ns, and the transient stopped with a time step too small. The retries at shorter steps then hung 1 GΩ on every node, which drew about 7.6 nA from ``vctrl`` and made the earlier reading of 7.27 nA. The deck now starts both latches reset and runs at 100 ps steps without shunts. It reads 0.354 nA at ``vth_hi`` and −0.191 nA at ``vth_lo`` at ss, and 0.355 nA at 5 ps steps. Removing one block at a time gave the filter 0.31 nA, the eight footers 0.08 nA and the comparators about 0.001 nA, while the pump pushes about 0.75 nA into ``vctrl``.

Operating point of one seeded pump
   Seed 7010 of the spread run at tt found no operating point (gmin and source stepping both failed at ``xbias.pg``). The dummy switches ``Nswdu`` and ``Nswud`` have drain and source both on ``vctrl``, and their gate-to-channel current makes the matrix singular in the first iterations. With ``igcmod`` = 0 on the two dummies alone, in a scratch copy, the point converges. The circuit was kept, and the seeded decks now start from the nominal bias levels read at the end of power-up, which leaves seeds 7001 to 7009 unchanged to 1e-7.

Spine duty with the new draws
   With the multipliers the duty bench's seeds took new draws, and the lowest duty fell to 43.7% at tt against at least 45% (45.78% with the old draws). The nominal duty sat 2.1 to 2.7 points low at every corner, because the line's first stage rises on the receiver's fast edge while its later stages rise on slow starved falls, so the line's high pulse came out about 5% of its delay short (24 ps at 2.0 GHz, band 3, tt). The spread was about 2.2 points σ. Seeding one device group at a time (``bench/duty.py --group G``, hand runs at tt) gave the stage's eight-fin pull-up pair 1.5 points, the footers 1.0, the keepers, input devices and the driver's gate about 0.7 each, the taper 0.3 and the receiver 0.1. The stage's pull-up, input device and footers are now one-fin repeats (m = 16, 24 and 36, the same fins as before), and the driver's taper too, which leaves the line's delays as they were. The driver's gate trips low on the line's slow fall, which wins back a share that scales with the line's delay. σ is now about 1.1 points and the nominal duty 49.0% to 50.1%, and the duty bench gives 47.70% to 53.00% at tt, 48.33% to 52.69% at ss and 47.48% to 52.72% at ff (``signoff sim signoff/deskew.toml duty --corner C``, schematic). The footers are now the largest part (0.9 points at 2.0 GHz), and they can't be split further without more fins.

Release cases at 3 and 4 ps steps
   To bring the release bench under its CPU share its cases were run at largest steps of 3 and 4 ps. At 4 ps 34 of 108 cases stopped with "timestep too small" and ran again at 1 ps, which cost more in all (231 CPU s at tt against about 150 s), and at 3 ps 21 cases stopped (214 s). The cause is numerical ringing on the 50 Ω input nodes ("trouble with node r0"), which appears without the early stop too. Gear integration was no faster a time point, and damped trapezoidal integration still stopped some cases. The bench keeps 2 ps with a 1 ps retry and stays above its share (hand runs of ``signoff sim signoff/deskew.toml release --corner C``, schematic).

Preset deck at long steps
   The model bench's preset deck was run at steps of up to 10 ps to save CPU. It stopped with "timestep too small" near the charge pulse ("trouble with node xbias.pg") at ss at both temperatures and at ff, 105 °C, and 4 ps stopped at tt, 0 °C. The deck now tries 10, then 4, then 2 ps, and interpolates the settling crossing between time points. The preset time constant moved by 1 ps (591 to 592 ps at tt) and every other figure stayed the same.

Lock windows at longer steps
   The lockdet bench was tried at largest steps of 2.5, 3 and 4 ps. At 3 ps the nominal coarse window moved from ±57.2 to ±56.7 ps at tt, and 4 ps with a looser truncation tolerance moved the delay chain's edges by 0.62 ps and flipped one decision, so the bench keeps 2 ps. Its search now halves each window edge and flip time within a reach of the value expected and doubles the reach where an edge lies past it.

Comparator decisions from an operating point
   The range bench's decision decks start every node at zero, and were tried from a DC operating point. Gmin stepping, source stepping and the transient operating point all failed for ten seeded comparators and for three nominal ones, and ``.ic`` or ``.nodeset`` on the latch nodes made the matrix singular at the latch devices' internal nodes. The decks keep their start from zero, and the precharged start is listed as ``wcomp_trip_start_kick``.

Outside delay on the register outputs
   The flow's constraints first set an input delay on ``reg_*``, which also matched the output ``reg_rdata``, and OpenSTA warned (STA-0440). The register inputs are now named one by one.

Routing at low utilisation
   At 40% utilisation and a placement density of 0.60 the router needed a last repair pass of about 2 CPU minutes and 3.2 GB to clear one violation, and 30% and 0.50 was worse. At 50% and 0.70 the controller routes clean without that pass, and the whole flow takes about 4 CPU minutes in place of 6 (hand runs of ``flow/run_flow.py``, extracted layout).

Kick runs at 1.5 ps steps
   With the re-centred spine driver the noise bench at ff stopped in its linearity check: a doubled kick on ``n4``'s rise moved the edge by 1.70 times a single one, against 1.8 to 2.2 (CI run of this release, schematic). Past the crossing a doubled kick moved the edge by the same 85 fs as a single one, and halving both kicks made the ratio 1.42, so the error did not scale with the charge. It came from the kick's own time steps. At steps of up to 1.5 ps the edges' timing floor at ff was 41 fs, against 33 fs before the driver changed. At 1 ps the floor is 16 fs, every ratio lies within 1.96 to 2.03, and the added jitter at ff is 0.456 ps against 0.455 ps at 0.75 ps (hand runs of ``bench/noise.py --corner ff``). The kick runs now take steps of up to 1 ps.

Stall run of two cycles
   The range bench's stall run was cut to its two counted cycles with no hold. With doubled wire loads at ss the line's delay in band 2 at ``vctrl`` = 0 is 734 ps, and the shortened run saw one feedback edge for four reference edges and stopped the bench (CI run of this release). The run keeps its hold and full warm-up.

Slowest band short at ff, 105 °C
--------------------------------

At 0.735 V the line is faster hot than cold near the window's low end, where the starving footers run near threshold. With the window at 0.32 to 0.64 of vdd and ``vth_lm`` at 0.36, band 7 reached 484.8 ps at ``vth_lm`` with the low comparator's worst trip point (+6.5 mV over 20 seeds) at ff, 105 °C, against 515.5 ps at ff, 0 °C (``signoff sim signoff/deskew.toml range --corner ff --at temp=105``, schematic). A 2.0 GHz search there accepts band 7 only if the loop settles above ``vth_lm``, so a die whose comparator trips a few mV high or whose loop settles a few ps long sets ``cal_fail``. No row held it: ``range_long`` reads the long end at ``vth_lo``, and the ff corner is at 0 °C. The range bench now prints ``margin_longest_ps``, the slowest band's delay at the margin level, and the rows ``range_margin_long`` (every corner) and ``range_margin_long_hot`` (ff, 105 °C) hold it to 512 ps, 500 ps with the 12 ps static phase error limit to spare for the loop's settled offset. The bench goes on past a band that reaches 500 ps there but not 512 ps, as a search on such a die does.

The attempts, as band 7's delay at the margin level at ff, 105 °C (hand runs of the range bench at tt, ss and ff, each with a run at 105 °C, schematic):

- unit capacitor 4.9 fF in place of 4.3 fF: 531.3 ps, but band 2 at ss, the slowest band that a 2.0 GHz search tries there, passed no edge at ``vctrl`` = 0 (its delay at ``vth_lm`` rose from 618.5 to 651.2 ps), band 4 did the same at tt, 105 °C, and the lockdet bench at ff stopped because the harmonic sampler read low at 2T where its flip times gave high;
- a top plate of five units, so that bands 4 to 7 carry one unit more: 532.1 ps, but band 4 at tt lost edges at its long end at 2.0 GHz;
- fixed load 3.0 fF and unit 5.0 fF: 511.9 ps;
- fixed load 2.2 fF and unit 5.2 fF: 517.5 ps, with a preset overlap of −0.7 ps at ss;
- fixed load 3.1 fF and unit 5.15 fF: 524.8 ps, but the least band overlap at ss fell to 16.7% and 49.1 mV, under four times the low comparator's 3σ of 14.1 mV;
- fixed load 3.1 fF and plates of 4.2, 10.3 and 21.3 fF: 521.9 ps, but band 4 passed 3 edges of 7 at ``vctrl`` = 0 at tt, 105 °C;
- fixed load 3.6 fF and unit 5.0 fF: 519.3 ps with every range row met, but band 0 grew faster, so 3.2 GHz moved to band 2 at tt, where the model's gain read 0.207 against at most 0.196, and the only band that carried 2T at tt was band 0 at 13.8 GHz, where the lockdet bench's harmonic sampler read low against its flip times by 13.5 ps.

At 2.0 GHz a starved stage stops passing edges once the loop delay at ``vctrl`` = 0 nears 700 ps (band 2 at ss passed at 709 ps, and with about 5% more load passed no edge), so load added for ff takes the slow corners' slowest band past that point, and load taken from the fixed part speeds up band 0. The line was therefore left as it was, and the window's low end moved instead: ``vth_lo`` from 0.32 to 0.29 of vdd and ``vth_lm`` from 0.36 to 0.33, with the lock-point margin of 0.04·vdd kept. There the always-on footer carries more of the fall, and at ff the long ends at ``vth_lo`` move by under 5 ps from 0 to 105 °C. Band 7 then reaches 521.3 ps at the margin level at ff, 105 °C (CI-9, the whole check on this change), the slowest band that a 2.0 GHz search tries is band 2 at ss as before and band 3 at tt in place of band 4, and the band overlap grew at every corner (37.9% at ss in CI-9). The model stage's detector-and-pump transfer deck at tt, 0 °C then found no operating point ("timestep too small" at the first receiver's input) and converged with ``vctrl`` 20 µV away, as the deck had before; it now starts the bias divider's taps at their levels.
