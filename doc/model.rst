Real-number model
=================

The real-number model (``model/flash_adc.sv``) describes flash_adc by its transfer equations and its
clock-level timing. It has the macro's pins except the supplies, references, bias and trim pins, and it
instantiates the sampler's own RTL (``rtl/sampler.sv``), so FIRE follows exactly the LFSR of the
circuit. It runs in Icarus Verilog with ``-g2012``. INP and INN are real ports in volts.

Equations
---------

At the falling edge of every fired tick, the track-and-hold takes

.. math::

   v_{held} = G \cdot 1000\,(V_{INP} - V_{INN}) + V_{offset} + n

in mV, where n is a Gaussian draw of the rms given as ``noise_mv``. ngspice devices are silent in
transient, so that rms is an estimate from a .noise run and kT/C rather than a simulated figure.

Comparator k (1 to 15) decides 1 when the held value exceeds its threshold after trim,

.. math::

   V_{th,k} = T_k + S_k(C_k)

where T_k is its threshold at trim code 0 and S_k(C) the shift at code C, read from a table that covers
every code from -31 to +31. The chosen code is turned into the pin word (bit 5 set for a code of 0 or
above, which raises the threshold, and the magnitude on bits 4 to 0), and the table is read from that
word, as the trim pins select a load tap. The input-referred transition level of comparator k is
therefore (V_th,k - V_offset) / G.

The encoder is the one of ``cells/encoder.sch``. Hit k is T(k) and T(k-1) and not T(k+1), with T0 high
and T16 low, and each CODE bit is the OR of the hits whose index has that bit set, so a bubble gives
the same code as in the circuit.

Timing
------

The clock is CLK gated by PD. The decisions of a fired hold phase enter the SR latches at the next
rising edge, and CODE loads from them at the rising edge after that, 1.5 periods after the sampling
instant. FIRE passes a falling-edge flop, a rising-edge flop and the VALID flop, so VALID is high
exactly in the periods whose CODE is new. PD clears CODE, VALID and the FIRE flops. An unfired tick
leaves the SR latches, and so CODE, as they were.

Parameter file
--------------

The model reads its parameters at time zero from the file given as ``+params=FILE``. Each line holds a
name and its values, separated by blanks. Blank lines and lines starting with ``#`` are skipped. A
missing value, an unknown name, a value given twice, a field that is not a number, a non-finite
number, an index or code out of range, or a line with the wrong number of fields stops the simulation
with ``$fatal`` and a non-zero exit. No value has a default.

.. list-table::
   :header-rows: 1

   * - Line
     - Meaning
   * - ``th_gain G``
     - track-and-hold gain, positive
   * - ``th_offset_mv O``
     - track-and-hold offset at the held nodes
   * - ``noise_mv N``
     - input-referred noise rms, from .noise and kT/C
   * - ``threshold_mv k T``
     - held-input threshold of comparator k at trim code 0
   * - ``trim_code k C``
     - chosen trim code of comparator k, -31 to 31
   * - ``trim_shift_mv k C S``
     - threshold shift of comparator k at code C, one line for every C from -31 to 31

The shift at code 0 is expected to be 0, because T already holds the threshold at that code.
``scripts/model_levels.py`` reads the file by the same rules. ``tests/cases/model_ideal.params`` holds
the ideal converter (gain 1, no offset or noise, thresholds at (k - 8) x 25 mV, no shift), and
``tests/cases/model_trimmed.params`` a synthetic converter with comparator offsets of a few mV, codes
chosen against a slightly curved shift table, a gain of 0.985 and an offset of 1.7 mV, used by the
tests only.

Testbench
---------

``model/flash_adc_tb.sv`` drives CLK at 500 MHz (rising at odd ns, so tick n samples at 2n + 2 ns),
raises PD after time zero and releases it at 10.3 ns, and writes one line ``tick code`` for every
VALID sample to the output file, where tick is the index of the sample's own sampling instant. The
model looks at its input only at the falling edges, so the testbench steps INP and INN once a tick, at
the rising edge, to their value at the coming falling edge. The input sits at 0.75 V common mode.

The testbench checks VALID at every tick against the sampler's FIRE two ticks before, and it stops with
``$fatal`` on a mismatch, on an unknown CODE or VALID, or when the record is not complete after 64
ticks a sample.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Meaning
   * - ``+params=FILE``
     - parameter file, required
   * - ``+out=FILE``
     - record, required
   * - ``+samples=N``
     - VALID samples to record, required
   * - ``+factor=F``
     - FACTOR, 0 (uniform) when not given
   * - ``+amplitude_mv``, ``+frequency_mhz``, ``+phase_deg``
     - differential sine of tick n, A sin(2 pi f n 2 ns + phase)
   * - ``+amplitude2_mv``, ``+frequency2_mhz``, ``+phase2_deg``
     - a second tone added to the first
   * - ``+ramp_from_mv``, ``+ramp_to_mv``
     - a ramp instead of the tones, from the first value at tick 0 to the second at tick N - 1
   * - ``+seed=S``
     - seed of the noise draws, 1 when not given

Measurements
------------

``scripts/model_run.sh PARAMS OUTDIR`` compiles the model and runs it in uniform mode with a -1 dBFS
tone (178.25 mV) in bin 501 of 1024, 244.63 MHz, then prints ``sndr_db`` from
``scripts/model_sndr.py``. The record must hold at least 1024 samples on consecutive ticks with codes
0 to 15. Each code is taken at its centre, (code - 7.5) x 25 mV, and the SNDR is the tone bin's power
over that of every other bin except DC, from an unwindowed FFT of the first 1024 samples. The bin must
be coprime with the record length. An ideal 4-bit quantiser gives 24.3 dB at -1 dBFS.

``scripts/model_levels.py PARAMS`` lists the model's fifteen input-referred transition levels, and
``scripts/model_levels.py PARAMS LEVELS`` compares them with a file of ``k level_mv`` lines from the
transistors and prints ``transition_error_mv``, the largest absolute difference. It names the
comparator where that difference lies on stderr.

``make model`` runs ``scripts/model_run.sh`` on ``MODEL_PARAMS`` (the ideal file unless given). With
the ideal file it printed ``sndr_db = 24.3051``, and with the synthetic trimmed file 24.2788 dB. The
1024-sample run takes under a second.

Compressive sampling
--------------------

``make model-compressive`` runs the model at FACTOR 0 to 5 with two tones of known frequency,
amplitude and phase, 60 mV at 113.3 MHz and 25 degrees and 90 mV at 207.9 MHz and -70 degrees, for 8192
VALID samples each. ``scripts/model_recover.py`` fits both tones and a DC term by least squares on the
recorded sampling instants, and fails when an amplitude is off by more than 2.5 mV (0.1 LSB) or a phase
by more than 1 degree. Both tones lie far above half the mean sample rate at every FACTOR from 1 on,
and the random choice of ticks lets the fit separate them.

The figures below come from one run of ``make model-compressive`` with ``tests/cases/model_ideal.params``,
before the model was first committed, on top of revision 9d1b20d. No parameter file from a transistor
run existed then. The run took 15 s. FACTOR 0 is the uniform reference. The amplitude error there is
the same as under compressive sampling, so it comes from the 4-bit quantisation of the two-tone sum
and not from the sampling pattern.

.. list-table::
   :header-rows: 1

   * - FACTOR
     - Samples
     - Ticks spanned
     - Tone 1 (mV, degrees)
     - Tone 2 (mV, degrees)
     - Largest amplitude error (mV)
     - Largest phase error (degrees)
   * - 0
     - 8192
     - 8192
     - 59.371, 25.038
     - 89.740, -69.928
     - 0.629
     - 0.072
   * - 1
     - 8192
     - 32744
     - 59.343, 25.041
     - 89.619, -70.034
     - 0.657
     - 0.041
   * - 2
     - 8192
     - 36852
     - 59.302, 25.048
     - 89.676, -70.023
     - 0.698
     - 0.048
   * - 3
     - 8192
     - 45092
     - 59.331, 24.998
     - 89.781, -69.966
     - 0.669
     - 0.034
   * - 4
     - 8192
     - 61416
     - 59.395, 24.956
     - 89.819, -70.041
     - 0.605
     - 0.044
   * - 5
     - 8192
     - 94203
     - 59.253, 24.946
     - 89.777, -69.975
     - 0.747
     - 0.054

Tests
-----

``tests/test_model_sndr.py`` and ``tests/test_model_levels.py`` hold the measurements to known
answers and refuse garbled, short or incomplete inputs. ``tests/test_model_sim.py`` runs the model in
Icarus. It checks the ideal model's SNDR (24.3 dB within 0.3 dB), every code of an ideal run against
the quantiser of the input at its own tick, the transition levels of the synthetic trimmed converter
against ``scripts/model_levels.py`` on a ramp of 0.1 mV a tick, the code of two crossed thresholds
(6 with thresholds 7 and 8 crossed at -27.5 mV, as the encoder's hits give it), the recovery of two
tones at FACTOR 3, and a stop with a non-zero exit on each kind of defective parameter file. It fails when iverilog or
vvp is missing.

Icarus notes
------------

The model and its testbench run in Icarus 12 and 13, and ``tests/test_model_sim.py`` passed with both.
In Icarus 13 a ``case`` on a string matches nothing, so the parameter reader compares names in an
``if`` chain. ``$isunknown`` of a concatenation returns 1 whatever its bits, so each output is checked
on its own. The string method ``atoi`` returns 0 for a negative number, so integers are read with
``$sscanf``, and a ``$sscanf`` into an element of a string array leaves it empty, so the reader uses
plain string variables. Icarus 12 accepts no ``continue`` in that loop and no string as the target of
``$fgets``, so each line is read into a vector of 1024 characters.
