Crossings of the operating range
================================

The sign-off corners hold slow transistors at both temperature ends (ss_cold, ss_hot) and fast
transistors cold at high supply (ff_cold). The crossings below are the other combinations that the
specification's range of 1.08 to 1.32 V and -20 to 85 C allows, each block run on its own shortest
bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Supply, temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.08 V, 85 C
     - typical
   * - ss_fastpassives
     - ss
     - 1.08 V, 85 C
     - best case (low rppd sheet, low cmim)
   * - ff_slowpassives
     - ff
     - 1.32 V, -20 C
     - worst case (high rppd sheet, high cmim)

The configuration is ``crossings/adc_crossings.toml`` and ``make crossings`` runs it outside CI. The
table was written by ``python3 scripts/results_table.py build/signoff/crossings/spec/values.csv
crossings/adc_crossings.toml`` from one run of ``make crossings`` on revision 5df46d2. The verdict of
that run was SIGNOFF FAIL, with two rows missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_fastpassives
     - ff_slowpassives
     - Netlist
   * - th_settling
     - at most 1 mV
     - 1.107
     - 1.703
     - 0.7426
     - schematic
   * - th_stress_block
     - at most 1.5 V
     - 1.27
     - 1.315
     - 1.412
     - schematic
   * - ladder_error
     - at most 2 mV
     - 1.138
     - 1.587
     - 1.04
     - schematic
   * - ladder_switch
     - at most 2 %
     - 0.4602
     - 0.7005
     - 0.4179
     - schematic
   * - nbias_settle
     - at most 40 ns
     - 25.03
     - 25.53
     - 23.24
     - schematic
   * - slice_decisions
     - at most 0 decisions
     - 0
     - 2
     - 0
     - schematic
   * - slice_decisions_revised
     - at most 0 decisions
     - 0
     - 0
     - 0
     - schematic
   * - encoder_codes
     - at most 0 codes
     - 0
     - 0
     - 0
     - schematic
   * - encoder_setup
     - at least 0.1 ns
     - 1.059
     - 0.2741
     - 1.345
     - schematic
   * - encoder_hold
     - at least 50 ps
     - 526.9
     - 914.4
     - 361.6
     - schematic
   * - clock_glitches
     - at most 0 windows
     - 0
     - 0
     - 0
     - schematic
   * - strobe_order
     - at least 30 ps
     - 146.9
     - 236.3
     - 98.55
     - schematic
   * - sample_order
     - at least 30 ps
     - 69.5
     - 126.7
     - 46.7
     - schematic

Two rows miss, both in blocks whose own rows also miss at the sign-off corners. The track-and-hold
settles to 1.1 mV at ff_hot_low and 1.7 mV at ss_fastpassives, and the first build's comparator, which
the converter still uses, makes 2 wrong decisions at ss_fastpassives. The drawn revision's schematic decides every case right at
all three crossings. Both rows stay on the pending list through their sign-off counterparts
``th_settling`` and ``slice_decisions``. Every other block meets its rows at every crossing.
