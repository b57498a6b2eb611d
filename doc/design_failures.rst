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

Clock phases and encoder
------------------------

STROBE late
   The kit's buf_8 into 350 fF and a dlygate4sd1 gave 0.57 ns from the falling CLK edge to STROBE. An
   inverter taper and a buf_1 delay brought it to 0.44 ns at tt. The preamp settling described above
   later asked for a longer delay, so STROBE now rises 0.55 ns after the falling CLK edge at tt.

CONNECT lead set by two racing paths
   CONNECT and STROBE fell through separate paths, so the lead could vanish at a corner. The STROBE
   NAND3 now takes CONNECT as an input, so STROBE cannot fall before CONNECT.

Benches and tools
-----------------

Unknown FIRE in the logic bench
   PD set to 1 in its declaration gave Icarus no rising edge, so the asynchronous reset never acted.
   The bench drives PD from its initial block at time zero.

Slice bench read Q one period late
   Q was sampled just before the next STROBE, so the decisions looked inverted. Q is now read at 1.9 ns
   in the same period, and a separate check shows that it holds until the next STROBE.

Whole-converter runs too slow
   A converter run with reltol = 1e-4 and a 10 ps step limit took 8 minutes of CPU for 15 clock
   periods. The converter decks use the default reltol and a 100 ps step limit, which halves the time.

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

A backslash-newline inside a single-quoted make recipe
   The backslash reached Yosys as a literal character. The Yosys script is kept in a make variable.
