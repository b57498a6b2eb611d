flash_adc datasheet
===================

flash_adc is a 4-bit flash ADC hard macro for a 500 MHz sampling grid in IHP SG13G2, built from
sg13_lv devices on one supply of 1.08 to 1.32 V. It converts a 400 mVpp differential input at a
0.75 V common mode. An 11-bit LFSR decides at every grid tick whether the macro samples, which gives
mean undersampling factors of 4 to 11.5 for a receiver that scans wide bands, or the macro converts
every tick in uniform mode.

A bootstrapped NMOS track-and-hold drives fifteen comparators. Comparator k compares the held input
with the tap pair (k, 16 - k) of one rppd ladder between REFP and REFN, so its threshold is
(k - 8) x 25 mV and every tap pair sits at the input common mode. Each comparator is a per-tap
preamplifier (two undegenerated pairs, each comparing one held input with its own tap) with digitally
trimmed rppd loads, a double-tail latch that regenerates while the next sample is tracked, with its
inputs isolated by CONNECT, and a NOR SR latch. A bubble-correcting encoder in kit cells turns the
thermometer code into CODE, and the sampler, synthesised into kit cells, decides at every tick whether
the converter samples.

The figures in this document come from the drawn comparator slice, simulated from its extraction,
and the schematics of the other cells: xschem leaf cells with junction areas and estimated wire loads,
the array and the top in hand-written SPICE, and the sampler as synthesised kit cells. Each figure
names its bench and corner, and model figures say so.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - INP, INN
     - analog input
     - 0.75 V common mode, 400 mVpp differential full scale
   * - REFP, REFN
     - analog input
     - 0.85 V and 0.65 V, the ladder ends
   * - IBIAS
     - analog input
     - 50 uA into the macro from the chip's bias generator, may stop in power-down
   * - CLK
     - input
     - 500 MHz grid clock, may run in power-down
   * - PD
     - input
     - power-down, active high, asynchronous; also resets the logic; must be high while VDD comes up,
       or be pulsed high before the first scan; the sampler's state is defined only after PD has been
       high
   * - FACTOR2..FACTOR0
     - input
     - 0 uniform; 1 to 5 give mean undersampling 4, 4.5, 5.5, 7.5 and 11.5; 6 and 7 act as 0
   * - TRIMk_5..TRIMk_0, k = 1..15
     - input
     - comparator k's trim: sign on bit 5 (1 raises the threshold), magnitude on bits 4 to 0;
       100000 is zero trim
   * - CODE3..CODE0
     - output
     - binary code, 0 for the most negative input
   * - VALID
     - output
     - high in each period whose CODE is a new sample

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode
     - 0.75 V, moved by up to 25 mV either way (row ``common_mode``)
   * - Differential full scale
     - -200 to +200 mV, LSB 25 mV
   * - Input drive
     - 100 ohm a side
   * - References
     - 0.85 V and 0.65 V through 20 ohm each
   * - Bias current
     - 50 uA
   * - Load on CODE and VALID
     - one kit flip-flop each

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C), ss_hot (1.08 V, 85 C) and
ff_cold (1.32 V, -20 C), with resistors, capacitors and bipolars at the corner of the same sense.

Timing
------

One period is 2 ns. The macro samples on the falling CLK edge of each fired period. The comparators'
latches regenerate in the track phase that follows, with their inputs isolated from the preamplifiers,
and CAPTURE loads CODE and VALID on the second rising CLK edge after the sampling edge.

.. list-table:: Comparator phases, from the schematic benches ``clock_phases`` and ``encoder``, times after the CLK edge named
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - CONNECT falls, latch inputs hold (rising edge)
     - 0.20 ns
     - 0.32 ns
     - 0.32 ns
     - 0.13 ns
   * - SAMPLE rises, tracking starts (rising edge)
     - 0.27 ns
     - 0.45 ns
     - 0.44 ns
     - 0.18 ns
   * - STROBE rises, latch regenerates (rising edge, fired ticks only)
     - 0.35 ns
     - 0.56 ns
     - 0.55 ns
     - 0.23 ns
   * - SAMPLE falls (falling edge)
     - 0.28 ns
     - 0.45 ns
     - 0.44 ns
     - 0.18 ns
   * - CONNECT rises, latch inputs follow the preamplifier (falling edge)
     - 0.52 ns
     - 0.82 ns
     - 0.81 ns
     - 0.34 ns
   * - CAPTURE rises (rising edge)
     - 0.51 ns
     - 0.72 ns
     - 0.79 ns
     - 0.36 ns

The aperture delay, from the falling CLK edge at the pin to the opening of the track-and-hold switch,
is 0.43 ns at ff_cold, 0.64 ns at tt and 1.0 ns at the slow corners. It passes the PD gate, the clock
buffer, the phase logic and the bootstrap. CODE and VALID of a sample are loaded 1.5 periods after its
sampling edge and settle up to 1.7 ns after their loading edge at the slow corners, so the chip takes
them on the next rising edge, 2.5 periods after the sampling edge. VALID is high for one period with
each new code. In compressive mode the receiver takes CODE only where VALID is high. An unfired tick
leaves the latches, CODE and VALID's source flops as they were.

Sampling clock
--------------

.. list-table::
   :header-rows: 1

   * - FACTOR
     - LFSR threshold
     - Mean undersampling
   * - 0, 6, 7
     - every tick fires
     - 1
   * - 1
     - 513
     - 3.998
   * - 2
     - 456
     - 4.499
   * - 3
     - 373
     - 5.503
   * - 4
     - 274
     - 7.498
   * - 5
     - 179
     - 11.500

The LFSR advances by 11 states a tick through a leap-forward network and fires where its state lies
below the threshold, so over its period of 2047 ticks it fires exactly threshold - 1 times. FACTOR is
registered and takes effect at the next tick. The sampler goes through the kit's stock OpenROAD flow
(``scripts/flow.sh``), which routes it with 0 violations and times it with a 5% derate at a setup
slack of 0.108 ns (slow corner) and a hold slack of 0.118 ns (fast corner).

Characteristics
---------------

Figures from the whole sign-off run (``make test``) on a clean clone of revision f205005, with the
extracted slice, the schematics of the other cells and, for SNDR and agreement, the model with its
parameters from transistor runs at each corner. The limits are the specification's. The README holds
every row of the run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Bench
   * - Wrong codes, uniform 500 MS/s, full-scale step before every code centre
     - 0
     - 0
     - 1, not met
     - 0
     - 0
     - convert
   * - Wrong codes, uniform 750 MS/s (stretch)
     - 0
     - 24, not met
     -
     -
     -
     - convert
   * - Power, uniform 500 MS/s
     - 8 mW
     - 8.46 mW, not met
     -
     -
     -
     - convert
   * - Comparator offset sigma before trim, 20 samples
     - 6 mV
     - 3.37 mV
     - 3.14 mV
     - 3.69 mV
     - 3.53 mV
     - offset
   * - Wake-up, PD release to the first correct code
     - 100 ns
     - 55.4 ns
     - 57.4 ns
     - 57.4 ns
     - 55.3 ns
     - wakeup
   * - SNDR, -1 dBFS at 244.6 MHz, uniform, after trim (model)
     - 23 dB
     - 24.03 dB
     - 24.58 dB
     - 25.01 dB
     - 24.46 dB
     - model
   * - Model against transistor transition levels
     - 6.25 mV
     - 3.25 mV
     - 3.25 mV
     - 3.25 mV
     - 3.25 mV
     - model
   * - Track-and-hold gain error at full scale
     - 1 %
     - 1.02 %, not met
     - 0.21 %
     - 0.57 %
     - 2.27 %, not met
     - track_hold
   * - Drift of the held input through the hold phase, converting
     - 1 mV
     - 2.46 mV, not met
     - 2.26 mV, not met
     - 1.53 mV, not met
     - 3.47 mV, not met
     - convert

The wrong code at ss_cold is the negative end after +162.5 mV, where comparator
1's preamplifier output is still recovering from its full swing when CONNECT falls. The 750 MS/s
stretch row gates nothing.

Power and power-down
--------------------

Power in uniform mode at 500 MS/s is 8.46 mW at tt (``convert``), over the specification's 8 mW. A
copy of the deck at revision 22c2704 (8.46 mW) with a sense resistor in each block's supply gave 3.58 mW for the preamplifiers,
2.42 mW for the latches, 0.18 mW for the SR latches, 0.76 mW for the STROBE and CONNECT buffers,
0.28 mW for the rest of the clock phases, 0.56 mW for the track-and-hold, 0.40 mW for the sampler and
0.17 mW for the encoder. The power-down supply current is 0.75 uA at tt, taken over the last 40 ns of
165 ns of power-down with the clock running (``wakeup``), against a limit of 5 uA.

PD is asynchronous. While it is high, a NAND gate stops the internal clock, the ladder switch opens,
NBIAS is pulled to VSS, CODE and VALID are cleared and the track-and-hold holds with its boost
capacitors charged. IBIAS may stop in power-down.

Wake-up
-------

After PD falls, two flip-flops synchronise the release, FIRE stays low for 24 ticks while bias, ladder
and hold nodes settle, and the first tick after the wait fires in every mode. The wake-up bench holds
the input at the negative end through 165 ns of power-down, releases PD with FACTOR 5 and converts
code 12. The first VALID code is correct 55.3 to 57.4 ns after the release at the four corners, and
every later VALID code is correct (row ``wakeup_codes``).

.. image:: wakeup.png

Trim
----

TRIMk_5 is the sign (1 raises the threshold of comparator k) and TRIMk_4..TRIMk_0 the magnitude.
Each of the five magnitude bits switches a binary rppd branch in parallel with the fixed load of one
side, so no switch carries more than its branch current. The trim bench finds every comparator's code
by its own decisions, a successive approximation with the input half a step above the comparator's
threshold, so that the code found leaves at most half a step either side, all fifteen at once, and
then bisects the residual. The static steps come from a DC sweep of the code.

.. list-table:: ``trim``, 4 samples at each corner
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Largest step over every code
     - 2 mV
     - 1.45 mV
     - 1.19 mV
     - 1.53 mV
     - 1.35 mV
   * - Least reach either side of zero
     - 24 mV
     - 32.2 mV
     - 27.2 mV
     - 35.6 mV
     - 29.0 mV
   * - Largest residual after trim, code chosen by the comparator's own decisions
     - 1.5 mV
     - 0.81 mV
     - 0.69 mV
     - 0.81 mV
     - 0.81 mV

The residual holds at the supply and temperature at which the codes were found. Find the codes again
after either has moved.

The plot shows the static shift table of the model bench's trim run at tt, without mismatch.

.. image:: trim.png

Model
-----

The real-number model (``model/flash_adc.sv``, described in ``doc/model.rst``) carries the
track-and-hold's gain and offset, the fifteen thresholds with each comparator's trim through the
measured shift table, the encoder with its bubble correction, the sampler's own RTL, and CODE and
VALID with their latency. The model bench takes these parameters from transistor runs at each corner:
the trim deck on the array (thresholds at code 0 by bisection on the decisions, the codes by
successive approximation, the static shift table), a transient of the track-and-hold and array under
the clock phases (gain and offset from two full-scale samples), and a .noise run of the preamplifier
with the hold's kT/C. The noise is an estimate, because ngspice has no periodic noise analysis and its
devices are silent in transient. The same transient then finds the fifteen transition levels on
transistors by three rounds of parallel bisection within 6.5 mV of the levels that the model
predicts, going up through the comparators and back down, so that every sample lies within 25 mV of
the one before. Each level is taken at the end of its last 1.6 mV bracket farther from the model's
level, so the difference is never understated.

.. list-table:: ``model``, without mismatch
   :header-rows: 1

   * - Corner
     - Track-and-hold gain
     - Offset
     - Noise (estimate)
     - SNDR
     - Largest level difference
   * - tt
     - 0.9871
     - 0.32 mV
     - 0.37 mV rms
     - 24.03 dB
     - 3.25 mV
   * - ss_cold
     - 0.9858
     - 0.52 mV
     - 0.32 mV rms
     - 24.58 dB
     - 3.25 mV
   * - ss_hot
     - 0.9850
     - 1.24 mV
     - 0.41 mV rms
     - 25.01 dB
     - 3.25 mV
   * - ff_cold
     - 0.9785
     - 0.36 mV
     - 0.33 mV rms
     - 24.46 dB
     - 3.25 mV

An ideal 4-bit converter gives 24.3 dB at -1 dBFS. A level difference of 3.25 mV means between 1.6 and
3.25 mV. The transfer plot shows the model's staircase at tt with the transistors' levels, and the
spectrum the model's 1024 samples at tt.

.. image:: transfer.png

.. image:: spectrum.png

Layout
------

The comparator slice is drawn by a Magic Tcl script (``layout/comparator.tcl``) with the kit's device
generators, 322.27 um wide and 32 um high, so that fifteen slices stack at the ladder's tap pitch. Each
preamplifier pair is a common-centroid quad with dummies, the two load strings are interleaved segment
by segment, and the latch is mirrored about the slice axis. Substrate ties along the VSS rail, along
the top of the input pairs' upper row and under the SR latch's NMOS row keep every part of N+
diffusion within the 20 um of the kit's rule LU.b. The slice passes the kit's DRC and LVS against its
schematic in ``signoff/slice.toml``, and every converter bench simulates it from Magic's
extraction (capacitance only), with couplings under 50 aF moved to ground.

.. image:: slice_layout.png

Stability and start-up
----------------------

No block contains a feedback amplifier or a self-biased circuit. The bias is a mirror of the external
IBIAS and the references are driven from outside, so there is no loop to compensate and no start-up
state to escape. NBIAS settles within 40 ns of the release (row ``nbias_settle``).

Limits of what was simulated
----------------------------

Only the comparator slice is drawn. The track-and-hold, ladder, bias, clock phases, encoder and
sampler are simulated from their schematics with estimated wire loads, and the array and top-level
wiring from estimates. Mismatch is simulated on the comparator (20 samples for the offset, 4 for the
trim) and not on the track-and-hold or the ladder. Noise enters only the model, as an estimate. The
converter benches check codes at code centres, 12.5 mV from the thresholds, and not the full transfer
curve, which the model gives. The stock flow's LVS of the sampler was not run, because its ``make
lvs`` fails as installed. Rows that are not met are listed with their figures in the results table and
in ``signoff/pending``.
