Design failures
===============

Each entry records a failure met while designing flash_adc, with its cause and the fix. Entries marked
open are also on the pending list where they hold a row of the specification.

Track-and-hold
--------------

Device stress above 1.5 V at ff_cold
   The first cut reached 1.54 V. Track and hold overlapped at the hold edge, so the cascoded pull-down
   dragged the boost plate through the top PMOS and pushed the bottom plate and its control node to
   about -0.25 V. Track and hold are now non-overlapping, and the bottom plate is held low until the
   switch gate has risen.

Cascode drain-to-bulk voltage of about 2.1 V
   With its bulk at VSS, the cascode under the boosted gate carried the full boosted voltage on its drain
   junction. Its bulk is now tied to its own source, which assumes an isolated p-well. The isolation box
   is not yet in the schematic, so the junction to the substrate is not simulated.

Settling error of 28 mV at the slow corners
   A nor2_1 drove the track signal through five stages, so tracking started about 0.7 ns late and the
   bottom plate undershot. Drive-2 cells on a three-gate path and a later bottom-plate release brought
   the error to 3.4 mV (ss_cold) and 4.5 mV (ss_hot). This is still above the 1 mV target and is open.

Held value 14 mV off
   The bottom plate was pulled low before the switch gate fell, which disturbed the input while the
   main switch still conducted. The bottom-plate pull-down now follows a delayed track signal.

Gain error of about 4 percent
   Signal-dependent charge injection and the drag of the boost plate at the hold edge make the held
   differential about 1.04 times the input at tt and ff_cold. A wider switch settles faster but raises
   the error to 7 percent. Open.

Turn-on 0.4 ns after SAMPLE in the wired redraw
   SAMPLE reached the control devices through a NAND2, an inverter and a NOR2, and the gate pull-down
   fought the top-plate switch while it released. SAMPLE now drives the control devices directly and
   an inverter drives the pull-down below the cascode. Turn-on fell to 0.17 ns at tt but stays near
   0.3 ns at ss. Open.

Boost plate not recharged within the hold phase
   A 4 um recharge PMOS against the 1.35 pF boost capacitor had a time constant of about 1.3 ns, so at
   ss_hot the top plate began tracking 0.1 V below VDD and the boost depended on the previous sample.
   At 24 um the settling error at tt fell from 1.25 to 0.68 mV and the gain error from 0.87 to 0.50
   percent.

Cascode drain-source above 1.5 V at the hold edge
   The pull-down below the cascode emptied its source node faster than an 8 um cascode could carry the
   gate charge, so 1.52 to 1.54 V appeared across it at ff_cold and ss_cold. A 16 um cascode in a
   larger isolated well keeps the worst device at 1.43 V.

Bottom plate held low into tracking
   Releasing the bottom plate only once the switch gate had risen shorted INP to VSS through the
   bottom-plate pull-down for about 100 ps, a 190 mV dip at tt. The release follows SAMPLE again.

Switch bulk on its input
   In an isolated well the switch lost its body effect, but the input step during hold coupled about
   7 mV into the held node through the drain-to-well junction. The switch bulk is back at VSS.

Injection compensation from the release node
   Capacitors from each side's bottom-plate release node to the held node added charge timed with each
   side's own gate fall rather than the sampling instant. Gain error rose to 6.5 percent and drift to
   17.6 mV at ff_cold. Removed.

Held input dragged by the per-tap preamp
   The undegenerated per-tap pairs swing their drains by about 0.45 V with a 0.25 ns time constant,
   and each held node sees fifteen gate-drain capacitances onto those drains. A full-scale step then
   settled with a 0.29 ns tail, 14 mV short after 0.75 ns and 9.5 percent gain error at tt. A dummy
   NMOS of half the input width from each held input to the opposite drain of its pair, with drain
   and source joined, cancels the gate-drain charge and brings the error 0.75 ns after the step to
   about 0.5 mV.

Top-plate drain at the hold edge
   A PMOS from the top plate to the control node, gated by the switch gate, conducts only once the
   gate is a threshold below the top plate, and by then the top plate has followed the gate down.
   The gain error stayed at 3.5 percent at tt. A cascoded and kicked control node opened the top
   switch early and brought the tt gain error to 1.1 percent, but put 1.64 V across the top switch at
   ff_cold and slowed turn-on by 40 to 80 ps. Both were dropped.

Common-mode step from the switch's own channel charge
   With the top plate cut off the held nodes still dropped about 70 mV at the hold edge, because the
   gate falls about 0.7 V while the 30 um switch still conducts. The held nodes' capacitance depends on
   the input (a pair whose held-input device carries the tail bootstraps its gate capacitance), so
   the common-mode step becomes a differential one, which is the gain error and most of the drift.
   PMOS dummies of 32 um on the held nodes, driven from the inverted SAMPLE, return charge that grows
   with the input. The gain error at ff_cold fell from 6.1 to 2.1 percent, but the dummies' charge
   follows the PMOS threshold and the switch's follows the boosted NMOS, so one width does not suit
   every corner, and the dummies add load on the inverted SAMPLE, which raised the ss settling error.

Comparator
----------

Trim resistors slowed the preamp
   With the trim switches at the VDD end, about 100 fF of resistor capacitance hung on each load and
   left a 4 mV lag at STROBE after a full-scale step. The switches now sit at the load end.

Latch offset of 11 mV sigma
   The second stage was at minimum length while the first stage gains only about 4. Longer second-stage
   devices brought the latch term to about 5 mV at the cost of delay. The total offset sigma is still
   7.9 mV at tt over 16 samples. Open.

Tail mismatch missing from the offset budget
   About 2 percent mismatch between the two preamp tails, times the 175 mV threshold of comparators 1
   and 15, gives about 3.5 mV input-referred. The budget did not list it. Open.

Latch unresolved at 1.08 V
   The latch inputs sit near VDD - 0.3 V, so at the slow corners its input pair has little overdrive
   and the first stage has not resolved by 1.9 ns, even for a full-scale input. Open.

Tap-string trim loaded the preamp
   A binary tree of 1 um PMOS switches on the load taps added about 85 fF to each drain and slowed the
   preamp to 0.64 ns. A one-hot first level with 0.3 um switches and rsil segments cut the drain to
   53 fF.

Tap selector too resistive at the slow corners
   PMOS pass switches at the 0.73 V output common mode, three in series with the CONNECT switch,
   could not charge the latch input within the CONNECT window. A development slice read 4 to 8 wrong
   decisions and 30 to 40 mV of memory at ss. The revision takes the latch input straight from the
   drains and trims the load with five binary rppd branches in parallel, each through a PMOS switch at
   the drain.

Latch input short did not conduct
   After regeneration the latch gates rest at 0.3 to 0.7 V, where a series switch stack is nearly off,
   and a NOR3-driven switch closed too late for its 0.1 ns window. Two NMOS switches driven from the
   latch outputs equalize the gates once the decision is made.

Decision leftover turned into an input error
   Unequal selector paths turned the latch gates' 0.4 V offset after each decision into 15 to 25 mV at
   the latch input. Dummy switches in the drain path reduced it, and the revision removed the selector.

Pulling the first-stage tail to VDD during reset
   Tried to restore the gates' level after each decision, it enlarged the gate step and took the latch
   beyond 0.9 ns at ss_cold. Removed.

Trim code from a DC prediction
   The residual after trim was 1.59 to 3.97 mV. A successive approximation on the code by the
   comparator's own decisions gives 0.84 to 1.09 mV at every corner.

Revised comparator in the converter
   The revision's schematic first read 4 codes wrong at tt and 31 at ss_cold and ss_hot in
   ``convert``, and the converter drew 11.4 mW against 7.1 mW with the first build's comparator. The
   wrong codes at ss came from the bench's timing (see the converter's entry on the slow corners). The
   latch drew 175 uA a slice at tt, three quarters of it in the 40 um PMOS tail of the second stage and
   its driver, part of it tail current flowing to ground through M2P and M2N until the first stage's
   drains fell. A 14 um tail with a driver to match, a 5 um cross-coupled PMOS, 2/0.25 um cross-coupled
   NMOS and 4 um M2 devices bring it to 95.6 uA with every comparator row still met, and a narrower
   M2 raised the offset sharply.

Latch equalizers too narrow
   At 1.5 um the equalizers left the latch inputs unequalized at ss_cold. Memory reached 0.4 mV, the
   1 mV alternating-input decision went wrong and the measured delay came out at 8.7 ns. They stay at
   3 um.

Preamp pairs over their offset budget
   The offset breakdown gives 4.10 mV sigma for the 24/0.2 um input pairs against 3.5 mV. The budget
   counted the threshold area law only, about 3.56 mV for the four devices, while the kit also draws
   each instance's length with a fixed 2 nm sigma, which moves Vgs by 0.89 mV at L = 0.2 um and 0.28 mV
   at 0.3 um. The total of 4.20 mV still meets the specification's 6 mV, so the pairs stay at 0.2 um
   for their gain and speed.

Slice layout
------------

Trim switches along the load band
   Each switch sat over its own branch, so OUTP and OUTN ran 150 um on metal5 and carried 64 to 68 fF
   against a 5 fF estimate. The switches and fixed loads now sit in one cluster at the latch input,
   with the static branch nodes on metal5, which removed only about 8 fF, because most of the output
   wiring is in the input-pair region.

Adjacent output tracks
   OUTP and OUTN first ran as neighbouring metal3 tracks, about 100 fF each with 48 fF between them,
   9.7 mV of memory and 4 wrong decisions at tt. Separate metal5 lines and quiet tracks on either side
   of each drain track brought them to about 60 fF.

Latch gate nodes unequal
   The CONNECT track ran beside GATEP only, mirrored single-finger devices did not swap source and
   drain, and one equalizer was wired as a copy of the other rather than its mirror, which gave a
   -5.5 mV kick when CONNECT fell. VSS shields, mirrored source and drain and equal track lengths
   brought the gates to 15.6 fF each and the kick to about 0.5 mV.

Finger width changed the gain
   Splitting the input units into 3 um fingers lowered the DC gain from 2.54 to 2.38. The layout uses
   the schematic's finger widths.

Stacking and via rules
   The pSD of two slices meeting at VSS stood 0.1 um apart, and Magic stacks no via2 on a via1, which
   left metal2 and metal3 minimum-area errors. The tap reaches the slice edge and the vias are offset.

Memory of the drawn slice at ss_cold
   With about 60 fF of wiring on each preamp output against about 4 kOhm of load, the latch gates sat
   33 mV off after a -FS sample at ss_cold, where the schematic gives 1 mV, so the drawn slice decided
   wrongly at tt (1), ss_cold (4) and ss_hot (3). The drains of the four quads now meet on metal4
   lines across each device row and leave on one metal5 column per output, and each output runs on its
   own metal5 line to the latch, which brought the outputs to 40 fF and tt to no wrong decision.
   ss_cold (4, 11.2 mV of memory) and ss_hot (3) did not move. Extracted netlists with the output
   wiring scaled to 25 fF and even 12 fF still gave 4 errors at ss_cold, while the wiring of the latch
   gate nodes (about 16 fF each) scaled to 20 percent brought the memory to 0.37 mV, and the 28 fF of
   the Q track, which runs 167 um to the slice edge, delays Q after full-scale steps. The gate-node
   routing and the Q route are the next fix. Open.

Drawn slice after the latch was resized
   With the latch's second stage cut for power and only the device sizes changed in the layout, the
   extracted slice decided wrongly twice at tt and five times at ss_cold. The smaller latch is more
   sensitive to the charge that its gate-node wiring shares onto the preamp outputs when CONNECT
   closes.

Shielded latch gate nodes
   VSS shields 0.25 um beside GATEP and GATEN brought them only from 16 to 11 or 12 fF, unbalanced by
   1 fF, because the sidewall term of a shield doubles a track's load. The input switches now sit in
   the NMOS row beside the first-stage gates, the gate nodes keep an empty track on each side and sit
   on separate halves of one height, and the equalizer crosses the axis on tracks of its own. The gates
   carry 6 fF each, balanced, and the memory at ss_cold fell from 12.2 to 2.6 mV.

Preamp output beside a latch output
   A new preamp-output column ran 0.29 um beside the cross pair's LATN gate column and picked up
   1.9 fF, a kick that depends on the decision, which gave 4 wrong decisions at tt. The gate contact
   now turns inward.

Slow SR latch output
   Q ran 167 um on metal3 to the right edge and carried 28 fF. The SR latch now ends the slice with Q
   beside it, but 20 um metal4 columns side by side still left 17.7 fF, 9.4 fF of it to QB. Raising the
   SR latch's NMOS row under its PMOS row brought Q to 5.9 fF and removed three late decisions. The
   raised row then failed LU.b (more than 20 um to a substrate tie), which a local tie fixed.

Upper input row far from a substrate tie
   The top 0.6 um of the input pairs' upper row lay up to 20.6 um from the VSS rail's tie, beyond the
   20 um of the kit's rule LU.b. The kit's KLayout deck flags only N+ diffusion of which no part lies
   within 20 um of a tie, so it passed the slice; measured part by part, 14 diffusions of that row were
   too far. A tie now runs along the top of the row, joined to VSS through the dummies' strips. Measured
   the same way (a klayout.db script that is not part of the project), the farthest N+ diffusion is now
   6.9 um from a tie. In ``signoff run signoff/slice.toml`` on the whole extraction, the slice's memory
   figure went from 0.906 mV at 8e86237 to 0.909 mV with the tie at tt, and from 2.610 to 2.614 mV at
   ss_cold, with the same decisions.

Latch tail fingers
   A three-finger MT2, tail gates contacted on one side and the CONNECT line beside the SR latch's LATN
   column (1.3 fF) made tt decide a threshold of -2 mV as 1. Even finger counts, gate contacts on both
   sides and the clock lines moved left of the latch fixed it.

Memory of the drawn slice, what remains
   At ss_cold a +2 mV sample after -FS is decided 0: the latch input at threshold sits at -7.4 mV after
   -FS against -0.1 mV after +FS. On copies of the extracted netlist, halving the output wiring gives
   2.0 mV of memory, removing the dummies' false junction area 2.3 mV, and the gate wiring at 20 percent
   2.5 mV. All three together give 0.93 mV and still 2 late decisions, so the 21.6 fF on each latch
   output (6.1 fF between them) is the next limit. At ss_hot the decision is right but Q is late. Open.

Junction area on the neutralizing dummies
   Magic writes the whole metal1 area of the output net as the source junction of one finger of each
   neutralizing dummy (MNA, MNB), whose source and drain share that net. This adds about 15 fF of
   junction capacitance per output in the extracted netlist that is not in the layout.

Input lines across the input pairs
   Each slice put 25.1 fF on INP and 27.6 fF on INN. Their metal3 tracks ran at minimum pitch beside
   each other (10.3 fF between them) and beside NBIAS (10.0 fF on INN, 0.3 fF on INP) across the whole
   input-pair region, and the metal4 columns of INP, INN and NBIAS stood 0.8 um apart through the
   slice. INP and INN now share one height, each only as long as its own quad, with two free heights
   on each side and VSS and NBIAS beyond them, and each column has its own NBIAS column and VSS drop at
   the same distance, in mirror image. The lines carry 10.4 and 10.3 fF (0.02 fF between them). Three
   orders were rejected on the way. With one NBIAS column, INP took 1.4 fF from it against 0.6 fF on
   INN. REFP beside REFN coupled 42.6 fF over their run from the left edge, and NBIAS beside SB took
   8.1 fF against 1.3 fF on SA. Free tracks between the latch clock lines brought STROBE from 23 to
   20.5 fF but raised the memory at ss_cold from 2.61 to 2.66 mV, so only the wider spacing of the
   STROBE and CONNECT columns (CONNECT coupling 3.7 to 1.5 fF) was kept.

Trim branches coupled in the drawn slice
   The extraction holds 23 to 51 fF between neighbouring trim-branch nodes along both load chains, and
   30 to 37 fF from each TRIM pin to its neighbour. After an input step, a comparator at code 16 still
   carries 4 percent of the step 0.2 ns after STROBE falls and 1 percent at 1.2 ns, against 1.9 and
   0.2 percent at code 0. This may add to the converter's memory of the previous sample. Open.

Converter
---------

Outer codes wrong after full-scale steps at tt
   The first whole-converter run read 26 codes wrong, all pulled toward the previous sample. The
   track-and-hold needs about 0.44 ns from SAMPLE rising to a conducting switch, so only about 0.8 ns of
   tracking remained, and the fifteen preamp input pairs already load the hold node with more than the
   planned 0.45 pF. With the hold cmim removed, 11 codes were still wrong, all decided by comparators
   1 to 3 and 13 to 15 after an input step of more than 300 mV on their inputs. Their preamp outputs were
   still recovering at the STROBE edge, with the wrong sign. STROBE now follows the hold edge through a
   dlygate4sd2 in place of a buf_1, about 0.12 ns later, which leaves the latch about 0.15 ns before
   STROBE falls at tt. The convert bench then reads every code right at tt.

Slow corners read the wrong sample
   With the revised phases, convert read 29 and 31 of 32 codes wrong at ss_cold and ss_hot. The
   internal clock passes the PD gate, the clock buffer and four gates to SAMPLE, so the switch opens
   0.43 ns after the falling CLK edge at ff_cold, 0.64 ns at tt and 1.0 ns at ss. The bench stepped the
   input at the rising CLK edge, which at ss is the sampling instant itself, and it read CODE 1.5 ns
   after the rising edge that loads it, while CODE settles 1.65 ns after that edge at ss_hot. The input
   now steps 0.5 ns after the rising edge, between two sampling instants at every corner, and the codes
   are read where a flip-flop on CLK takes them, just before the next rising edge. One code stays wrong
   at each slow corner, comparator 1 after two full-scale samples of the other sign, which is the first
   build's comparator memory (slice_decisions).

Drawn slice in the converter at the slow corners
   With the extracted slice in place of the schematic, convert read 15 codes wrong at ss_cold and 2 at
   ss_hot, and none at tt or ff_cold (14 and 2 in a clean-clone run of the sources that d76ea5e holds, without the
   array's column wire estimates). Every wrong code lies one step toward the previous full-scale
   sample. Each slice adds about 25 fF of wiring to HOLDP and to HOLDN (the input column runs through
   the slice from edge to edge), about 0.37 pF per side over the array, and after a full-scale step
   the held differential at the falling SAMPLE edge is 8 to 10 mV short of the input at ss_cold (128.1
   mV for 137.5 mV), against 1 mV past it with the schematic slice in the same bench. The slice's own
   memory (2.6 mV at ss_cold on the slice bench) then takes the end comparators across a 12.5 mV margin.
   With the input lines redrawn (Input lines across the input pairs, under Slice layout), convert
   at revision 22c2704 reads 1 code wrong at ss_cold and none at the other corners, and the held differential is within
   1.3 mV of the input at every sampling instant at ss_cold. The code left is the negative end after
   +162.5 mV. A run of the same deck with the probes of comparator 1 saved shows the held input 9.3 mV
   below that comparator's threshold when CONNECT falls, but its preamp output still at -6.1 mV on its
   way back from +600 mV, and the latch inputs at +0.4 mV. The preamp output swings the whole 600 mV
   after a full-scale overdrive and carries about 38 fF of wiring, so at ss_cold its recovery outlasts
   the hold phase. Open.


Hold drift with the redrawn input lines
   The input lines' wiring had acted as hold capacitance. With about 0.2 pF less on each held node,
   the hold drift in convert rose from 1.54 to 2.46 mV at tt, 1.58 to 2.26 mV at ss_cold, 1.10 to 1.53
   mV at ss_hot and 1.52 to 3.47 mV at ff_cold. The kick when CONNECT rises is the same charge on a
   smaller capacitance. Open, with the track-and-hold's own drift.

750 MS/s with the drawn slice
   The stretch run at 750 MS/s and tt read 31 of 32 codes wrong with the extracted slice, where the
   schematic slice read every code right. Open, and it gates nothing.

Power with the drawn slice
   The convert run at tt with the extracted slice gave 8.57 mW against 7.20 mW with the schematic,
   over the specification's 8 mW (8.52 mW in a clean-clone run of the sources that d76ea5e holds). A run with one supply source per block gave 6.19 mW for the
   comparator array, 1.16 mW for the clock phases, 0.56 mW for the track-and-hold, 0.39 mW for the
   sampler and 0.18 mW for the encoder. The preamps take 3.6 mW as planned, so the latches and the
   clock distribution take about 3.7 mW against the plan's 1.4 mW. The wiring of the latch's switching
   nodes (STROBE 25 fF, STROBEB 18 fF, CONNECTB 16 fF, LATP and LATN 22 fF each, the drains and tails 9
   to 13 fF each, in every slice) is charged every period.

   With the input lines redrawn, convert gave 8.46 mW at tt (revision 22c2704). A copy of that deck with a 0.1 Ohm sense
   resistor in each block's supply, and separate supplies for the preamp, latch and SR latch of each
   slice, gave 3.58 mW for the preamps, 2.42 mW for the latches, 0.18 mW for the SR latches, 0.53 mW
   for the STROBE buffer (0.47 mW of it charging the line), 0.23 mW for the CONNECT buffer, 0.28 mW
   for the rest of clock_phases, 0.56 mW for the track-and-hold, 0.40 mW for the sampler and 0.17 mW
   for the encoder. Rated node by node as C x VDD x swing x f, the latch's switching nodes come to 3.1
   mW for the fifteen slices, 1.33 mW of it wiring and 1.77 mW device capacitance (the drains 0.67 mW,
   LATP and LATN 0.61 mW, STROBEB 0.48 mW, STROBE 0.43 mW). Smaller latch devices were tried on the
   drawn slice: a second-stage tail of 8 or 10 um instead of 14 um gave 2 wrong decisions at ss_cold
   and up to 2.95 mV of memory, and both CONNECTB inverter devices halved gave 2.89 mV. The best set
   that kept every decision (tail 12 um, precharge 1.5 um, CONNECTB PMOS 1 um, SR latch at three
   quarters) reached 8.34 mW at tt, still over the limit, and raised the memory at ss_hot from 1.05 to
   1.23 mV, so it was not taken. The rest of the latch's device capacitance is held by the latch
   offset (3.49 mV against 4 mV) and the memory, and the clock buffers draw only about 0.1 mW beyond
   their lines. The wiring of the latch nodes is what is left. Open, after three attempts.

Clock phases and encoder
------------------------

STROBE late
   The kit's buf_8 into 350 fF and a dlygate4sd1 gave 0.57 ns from the falling CLK edge to STROBE. An
   inverter taper and a buf_1 delay brought it to 0.44 ns at tt. The preamp settling described above
   later asked for a longer delay, so STROBE now rises 0.55 ns after the falling CLK edge at tt.

CONNECT lead set by two racing paths
   CONNECT and STROBE fell through separate paths, so the lead could vanish at a corner. The STROBE
   NAND3 now takes CONNECT as an input, so STROBE cannot fall before CONNECT.

STROBE 0.46 ns behind CONNECT in the new phases
   A nand3_1 drove an inv_16 directly, so both stages had slow edges into 44 fF. STROBE now comes from
   the CONNECT driver's input through a nor2_2 into a buf_16 matched to CONNECT's, which keeps STROBE
   98 to 241 ps after CONNECT by construction.

STROBE narrower than the latch decision at ss
   STROBE rose late and fell at the falling CLK edge, 0.77 ns wide at ss against a 0.8 ns decision.
   Its fall is stretched by a buf_1 and an o21ai_1 to 0.98 ns, and CONNECT is cross-coupled to the
   internal strobe node so that the latch-input short stays 91 to 221 ps.

Setup slack of -0.08 ns at the CODE flip-flops at ss_hot
   With CAPTURE taken from CK through a buf_2, STROBE at CK + 0.55 ns, a 0.8 ns latch decision and
   about 0.65 ns of encoder at ss left no setup margin. CAPTURE now passes a dlygate4sd3_1, which gives
   0.27 ns of setup at ss_hot and keeps 362 ps of hold at ff_cold.

Real-number model and its bench
-------------------------------

VALID unknown after the release in the model
   With PD high from time zero, Icarus gave the asynchronous clears of the FIRE flops no edge, so
   VALID stayed unknown and the model's testbench stopped at tick 5. The testbench raises PD at 0.1 ns
   and releases it at 10.3 ns.

Parameter file read too leniently
   ``$sscanf`` with ``%d`` took "2.5" as 2 and left ".5" for the next field. Every token is now checked
   for its form before it is converted, and a value beyond 1e30 counts as not finite. In Icarus 13 a
   ``case`` on a string matches nothing, and ``$isunknown`` of a concatenation returns 1 whatever its
   bits, so the model compares names in ``if`` chains and checks CODE and VALID separately.

Transition levels through the track-and-hold too slow
   The first transitions deck bisected every level in five rounds of fifteen periods, from a window of
   8 mV either side of the array's trimmed threshold. The transient runs at about 4 s of CPU a
   nanosecond at tt, so the 162 ns record would have taken about 11 minutes at tt alone. The deck now
   measures the track-and-hold's gain and offset in two full-scale periods first, centres each window
   on the level that the model predicts from them, and bisects in three rounds within 6.5 mV either
   side (52 periods, about 6 CPU minutes at tt). Each level is reported at the end of its last 1.6 mV
   bracket farther from the model's level, so the figure never understates the difference, and a level
   outside its window reads as the window's edge, past the specification's 6.25 mV.

Transition levels read before the decision at ss_cold
   In the first runs at ss_cold every level but one came out at the edge of its window, above the
   model's. CK trails the CLK pin by about 0.4 ns there, and the T lines of a sample settle about 1.9 ns
   after the edge that starts the next period, so a read 50 ps before the following edge still saw the
   previous decision. The decisions are now read 0.3 ns after that edge, before the next STROBE can
   move the SR latches at ff_cold.

Transition levels moved by the sample before
   With the comparators visited in order, comparator 1 followed a sample at +177 mV in every round,
   and at ss_cold its level read more than 6.5 mV low, the memory that also costs the converter one
   code there (Converter, above). Visiting the odd comparators going up and the even ones coming down
   kept every step within 50 mV, but the levels then followed the sign of that step by up to 4.9 mV at
   tt, and comparator 13 read past its window at ss_cold (6.50 mV). The rounds now go up through the
   comparators and back down, with one extra period at each turn, so every step is 25 mV and each
   comparator is reached from below and from above in turn. The largest difference then reads 3.25 mV
   at all four corners, the bracket's far edge, so the true difference lies between 1.6 and 3.25 mV.

Preamp noise integrated against a rising density
   The first noise estimate integrated ngspice's input-referred density up to 20 GHz and gave 1.24 mV
   rms, because that density rises above the preamp's bandwidth as its gain falls. The estimate now
   integrates the output noise over the band and refers it to the input through the gain at low
   frequency, 0.34 mV rms at tt, and adds the hold's kT/C of both sides (0.14 mV).

Differential probes in a measure
   ``meas tran ... find v(holdp,holdn)`` is not accepted by ngspice's measure, which reads one vector
   at a time. The held differential is taken from two measures.

Sampler's OpenROAD flow
-----------------------

Setup margin not reached on FIRE
   The flow's repair after global routing warned that it could not reach its 0.05 ns setup margin on
   the FIRE output path (RSZ-0062). The final setup slack at the slow corner with the 5% derate is
   0.108 ns on that path, where the launching flip-flop's clock arrives 0.35 ns late and FIRE must
   settle 0.9 ns after the rising edge.

Slack read in seconds
   The first timing script printed a setup slack of 0.0000 ns, because ``sta::worst_slack_cmd``
   returns seconds. It now uses ``worst_slack``, which returns the slack in the library's unit of ns.

Benches and tools
-----------------

Trim bench run time
   The trim bench took 106 of the 267 CPU minutes of a clean-clone run. Two changes were tried. A
   version that ran the six code steps and the bisection of the residual in one transient, with the
   inputs and codes changed between decisions, took 375 to 443 s a sample at ss_cold against about
   530 s, and its residuals rose to 1.19 and 1.31 mV there, against 0.56 to 0.69 mV with fresh
   operating points, because each decision then follows the last one's history. The deck kept its
   separate transients and took the klu solver with a 1 Tohm shunt from every node to ground: all four
   samples at ss_cold ran, in 250 to 310 s, and their worst residual, step and reach (0.6875, 1.187
   and 27.20 mV) match those of the last clean-clone run to the digits that its table prints.

   In the one-transient version a trim code changed between decisions took about five periods to
   settle on the drawn slice (8.3, 1.5 and 0.43 mV input-referred error at the first three CONNECT
   falls after a step from code 0 to 1, against 2.75 mV and then none on the schematic), so it kept
   one transient for each fixed code. Under the clock the trim steps came out 5 to 10 percent larger
   than the static table at tt (code 16: 20.8 against 19.4 mV), on the schematic as well. The noopiter
   option did not make the DC sweep gmin-step at every point: the sweep logged one gmin stepping, at
   its first point, and its cost is about 16 Newton iterations a point on 19,818 equations.

Integration method of the encoder bench
   Trapezoidal integration at a reltol of 1e-3 ran the encoder bench at ss_cold in 70 s against 216 s,
   but moved the setup slack at the CODE flip-flops from 0.212 to 0.133 ns. The bench keeps gear at
   1e-4.

Wake-up bench from an operating point
   With a 1 Tohm shunt from every node to ground, the operating point with PD high converged at ss_hot
   and tt, which the start from zero had replaced. Power-down could then last 45 ns, and the power-down
   current read 0.24 uA at tt with the same wake-up time and codes, but the run took 618 s of CPU at tt
   against 576 s, because gmin stepping on the whole converter costs as much as the 120 ns of
   power-down it saves. The bench keeps its start from zero.


Unknown FIRE in the logic bench
   PD set to 1 in its declaration gave Icarus no rising edge, so the asynchronous reset never acted.
   The bench drives PD from its initial block at time zero.

Slice bench read Q one period late
   Q was sampled just before the next STROBE, so the decisions looked inverted. Q is now read at 1.9 ns
   in the same period, and a separate check shows that it holds until the next STROBE.

Whole-converter runs too slow
   A converter run with reltol = 1e-4 and a 10 ps step limit took 8 minutes of CPU for 15 clock
   periods. The converter decks use the default reltol and a 100 ps step limit, which halves the time.

Extracted slice too slow
   Magic's extraction of the slice holds 3,557 capacitors, 3,254 of them couplings and most of those
   under 50 aF between crossing wires, often onto the internal nodes of resistor segments. The slice
   bench at tt took 134 s of CPU on it against 19 s on the schematic. Moving every coupling under 50 aF
   to ground at both ends left 1,028 capacitors and 33 to 36 s, with the memory figure at 0.90 mV
   against 0.92 mV on the whole extraction. Thresholds of 100, 200 and 500 aF gave 0.86, 0.68 and 1.14
   mV, so 50 aF is kept. Lumping only the couplings between static nets gave no gain (144 s).

Integration method of the converter runs
   On the convert deck at tt with the extracted slice, trapezoidal integration took 1,244 s of CPU
   against 1,687 s with gear, with the same codes, power within 0.15 percent and hold drift within 0.02
   mV. Gear with trtol = 15 (1,375 s) and reltol = 2e-3 (1,409 s) moved the hold drift by 0.1 to 0.2 mV,
   and trap with trtol = 15 or reltol = 2e-3 by 0.35 to 0.7 mV, so the converter decks use trap at the
   default tolerances.

Matrix solver
   ngspice used its default sparse solver in every run. With klu, the convert deck at tt took 648 s
   of CPU against 1,208 s, with the same codes, power (8.5163 mW) and hold drift (1.5392 mV), and a
   trim run at tt 261 s against 367 s with the same figures. At ss_cold, though, two of the four trim
   samples stopped with a time step too small at the start of a transient, after an operating point
   that found a singular matrix, and the same deck without klu ran through. Under klu without
   noopiter that sample ran, but its residual came to 2.06 mV against 0.69 mV with the default solver. The converter decks
   select klu themselves, and the trim bench keeps the default solver. The signoff options leave klu
   out, because it breaks .noise.

Offsets before trim by bisection
   The trim bench first bisected each comparator's offset in five transients, only to place the
   static preamps near their trip points. Each preamp's own zero, from its output and gain at the
   threshold in two operating points, serves the same purpose. A trim run at tt with klu fell from 261 to 214 s
   of CPU. The residual stayed at 0.8125 mV, the largest step moved from 1.427 to 1.420 mV and the
   reach from 32.75 to 32.94 mV, because the code table is now read around a slightly different point.

Trim decisions at ss_cold
   The trim bench reads each comparator's decision 0.95 ns after STROBE rises. At ss_cold 33 to 36 of
   the 255 readings of a run on the schematic are still off the rail, one at 0.458 V against the 0.54 V
   threshold, so a late decision there counts as low, and the offset and residual at ss_cold depend on
   that instant. Open for the trim rows. In the model bench's first runs the thresholds at code 0,
   bisected on Q, came out about 6 mV high at ss_hot for every comparator, and the transistors' levels
   through the track-and-hold then lay 6.5 mV or more below the model's. Those thresholds are now
   bisected on the sign across the latch outputs at the same instant.

Trim bench operating points
   Plain Newton never converges on the 15-comparator array, so every operating point of the trim
   bench ended in gmin stepping after 100 wasted iterations, and the 63 code steps as separate
   operating points took half of a run. The code table is now one DC sweep in half-code steps (whole
   steps made Newton restart from scratch at almost every code), and noopiter goes straight to gmin
   stepping. A run at tt fell from about 280 to 145 s of CPU on the schematic with the same figures to
   1e-8 mV, and takes about 530 s at ss_cold on the extracted slice.

Tail margin on the flat extraction
   The offset bench read the tail devices' drain and saturation voltages by instance name, which the
   flat extracted slice does not keep, and every run failed. The bench now writes its operating point,
   takes the saturation voltage from a copy of one tail device biased from NBIAS, and
   scripts/tail_margin.py takes the tail nodes under either netlist's names (73.8 mV at ss_cold on both).

Power-down current on the extracted slice
   The wake-up bench starts from zero with uic, and the supply current in power-down is still falling
   when it is measured (8.4 uA 30 ns after the start, 2.0 uA at 62 ns). With the extracted slice's
   larger node capacitance the average over the last 40 ns of power-down rose from 1.66 to 4.84 uA at
   tt. The figure holds that settling tail as well as the leakage. With the klu solver in the
   converter decks, power-down now lasts 165 ns before the release instead of 65 ns, at about 10
   percent more CPU time a run, and the current over its last 40 ns falls to 0.75 uA at tt, still
   falling slowly (0.98 uA at 100 ns, 0.70 uA at 150 ns).

Transient run twice
   With ``.meas`` lines left in a deck whose ``.control`` block runs the transient, ngspice in batch
   mode ran the whole transient a second time after the control block, and a ``par()`` measure failed
   because its vector was not saved. Power and power-down current are now taken from the written
   supply record by the bench's Python measurement.

Track-and-hold stress measured in ngspice
   Nested ``define`` functions over the whole record took 20 minutes after the transient. The stress is
   now computed in Python from the written node voltages, with the devices read from the simulated
   netlist.

ngspice control language
   In ``.control``, a ``>`` is an output redirection (use ``gt``), ``$k.prep`` reads a variable named
   ``k.prep``, ``define`` fails silently where short parameter names clash between nested functions,
   and ``.func`` cannot call another ``.func`` inside a B-source expression.

Operating point of the wake-up bench at ss_hot
   With PD high at the start, gmin and source stepping both failed at ss_hot, with Newton stalled on
   the deep-well diode of the track-and-hold's isolated well, while the convert bench at the same
   corner converged. The wake-up bench now starts from zero with uic. Its 45 ns of power-down settle
   every node, and the largest device voltage in the first 0.2 ns stays at 1.10 V.

Planted power-down fault that moved nothing
   A first planted fault left the ladder's REFP switch on in power-down. The ladder then draws about
   20 uA, but from the bench references, not from VDD, so the power-down supply current stayed at
   0.25 uA and the fault went uncaught. The planted fault now swaps the clock gate's PD input for
   PD_N, which lets the clock into the sampler and the phases in power-down.

A backslash-newline inside a single-quoted make recipe
   The backslash reached Yosys as a literal character. The Yosys script is kept in a make variable.
