flash_adc datasheet
===================

flash_adc is a 4-bit flash ADC hard macro for a 500 MHz sampling grid in IHP SG13G2, built from
sg13_lv devices on one supply of 1.08 to 1.32 V. It converts a 400 mVpp differential input at a
0.75 V common mode. An 11-bit LFSR decides at every grid tick whether the macro samples, which gives
mean undersampling factors of 4 to 11.5, or the macro converts every tick in uniform mode.

The figures in this document come from the drawn comparator slice, simulated from its extraction,
and the schematics of the other cells: xschem leaf cells with junction areas and estimated wire loads,
the array and the top in SPICE, and the sampler synthesised into kit cells. Each figure names its
bench and corner. Figures taken on the schematic slice are marked so.

Operation
---------

The macro samples on the falling CLK edge of each fired period. The comparators' latches regenerate
in the track phase that follows, with their inputs isolated from the preamplifiers, and CAPTURE loads
CODE and VALID on the second rising CLK edge after the sampling instant, 1.5 periods later. The
switch opens 0.43 ns (ff_cold), 0.64 ns (tt) and 1.0 ns (ss) after the falling CLK edge, and CODE
settles up to 1.7 ns after its loading edge at ss, so the chip takes CODE and VALID on the next rising
edge, 2.5 periods after the sampling edge. VALID is
high for one period with each new code, so in compressive mode the receiver takes CODE only where
VALID is high. An unfired tick leaves the latches, CODE and VALID's source flops as they were.

.. list-table:: Comparator phases, from the schematic benches ``clock_phases`` and ``encoder``
   :header-rows: 1

   * - Event, after the CLK edge named
     - tt
     - ss (1.08 V)
   * - CONNECT falls, latch inputs hold (rising edge)
     - 0.20 ns
     - 0.32 ns
   * - SAMPLE rises, tracking starts (rising edge)
     - 0.27 ns
     - 0.45 ns
   * - STROBE rises, latch regenerates (rising edge, fired ticks only)
     - 0.35 ns
     - 0.56 ns
   * - SAMPLE falls, sampling instant (falling edge)
     - 0.28 ns
     - 0.45 ns
   * - STROBE falls (falling edge)
     - 0.38 ns
     - 0.60 ns
   * - CONNECT rises, latch inputs follow the preamplifier (falling edge)
     - 0.52 ns
     - 0.82 ns
   * - CAPTURE rises (rising edge)
     - 0.51 ns
     - 0.79 ns

The track-and-hold tracks whenever it does not hold. Each comparator compares the held input with its
own tap pair of the reference ladder, and its preamplifier loads carry a 6-bit trim (sign and 31 steps).
The encoder corrects single bubbles with three-input one-hot gates: where thresholds k and k + 1 cross,
an input between them reads code k - 1 or k, never the OR of two one-hot lines.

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
registered and takes effect at the next tick.

Power-down and wake-up
----------------------

PD is asynchronous. While it is high, a NAND gate stops the internal clock, the ladder switch opens,
NBIAS is pulled to VSS, CODE and VALID are cleared and the track-and-hold holds with its boost
capacitors charged. IBIAS may stop in power-down. After PD falls, two flip-flops synchronise the
release, FIRE stays low for 24 ticks while bias, ladder and hold nodes settle, and the first tick after
the wait fires in every mode.

Characteristics
---------------

Figures at tt (1.2 V, 27 C) from the whole sign-off run (``make test``) on a clean clone of revision
e2e2eb9, with the extracted slice. The limits are the specification's. Rows not met are marked.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - Bench
   * - Resolution
     -
     - 4 bits, LSB 25 mV
     -
   * - Conversion, uniform 500 MS/s, full-scale step before every code centre
     - 0 wrong codes
     - 0 of 36 samples
     - convert
   * - Conversion, uniform 750 MS/s (stretch)
     - 0 wrong codes
     - 24 of 32 wrong, not met
     - convert
   * - Power, uniform 500 MS/s
     - 8 mW
     - 8.46 mW, not met
     - convert
   * - Power-down supply current, clock running
     - 5 uA
     - 0.75 uA after 165 ns of power-down, still falling slowly
     - wakeup
   * - Wake-up, PD release to first correct code, FACTOR 5
     - 100 ns
     - 55.4 ns
     - wakeup
   * - Comparator offset sigma before trim, comparator 15
     - 6 mV
     - 3.37 mV
     - offset, 20 samples
   * - Latency
     -
     - 1.5 clock periods to the loading edge; CODE taken on the next rising CLK edge
     -
   * - Input capacitance seen by the hold node, each side
     -
     - fifteen preamps, each two 24/0.2 um pair devices and a 12/0.2 um neutralizing dummy
     -

Trim
----

TRIMk_5 is the sign (1 raises the threshold of comparator k) and TRIMk_4..TRIMk_0 the magnitude.
100000 is zero trim. The step and reach below are taken from the trim bench, which finds every
comparator's offset and trim code in parallel.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt, 4 samples
   * - Largest step over every code
     - 2 mV
     - 1.45 mV
   * - Least reach either side of zero
     - 24 mV
     - 32.2 mV
   * - Largest residual after trim, code chosen by the comparator's own decisions
     - 1.5 mV
     - 0.81 mV

In the same run the least reach is 27.2 mV at ss_cold and 28.96 mV at ff_cold over 4 samples, and
the residual stays at or below 0.81 mV at every corner. At ss_cold the converter reads 1 code wrong
with the drawn slice, and none at the other corners. The whole results table over the four corners is
in the README.
