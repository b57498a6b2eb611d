Crossings of the operating range
================================

The sign-off corners hold slow transistors at both temperature ends (ss_cold, ss_hot) and fast
transistors cold at high supply (ff_cold), each with passives of the same sense. The crossings below
are the other combinations that the specification's range of 1.08 to 1.32 V and -20 to 85 C allows,
each block run on its own shortest bench on the schematic.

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

The configuration is ``crossings/adc_crossings.toml``. It runs the benches of track_hold, ladder,
bias, slice, clock_phases and encoder as the sign-off does, with every row that the sign-off takes from
them and the same bars. ``make crossings`` runs it outside CI.

Results
-------

The figures come from one run of ``signoff run crossings/adc_crossings.toml --out
build/signoff/crossings -j 2`` (the command of ``make crossings`` on two cores) on revision 05cf2a4,
with the revised comparator. Of the files that the run read, only ``crossings/adc_crossings.toml``
differed from that revision, holding the benches and rows described above. The table holds the output
of ``python3 scripts/results_table.py build/signoff/crossings/spec/values.csv
crossings/adc_crossings.toml`` from that run. The run took 12.6 CPU minutes and 6.5 minutes of wall
time on two cores, most of it in the encoder bench. Its verdict was SIGNOFF FAIL.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_fastpassives
     - ff_slowpassives
     - Netlist
   * - encoder_codes
     - at most 0 codes
     - 0
     - 0
     - 0
     - schematic
   * - encoder_setup
     - at least 0.1 ns
     - 1.09
     - 0.3048
     - 1.367
     - schematic
   * - encoder_hold
     - at least 50 ps
     - 509.1
     - 885.3
     - 350.1
     - schematic
   * - encoder_pd
     - at most 0 outputs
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
   * - clock_glitches
     - at most 0 windows
     - 0
     - 0
     - 0
     - schematic
   * - clock_pd
     - at most 0 outputs
     - 0
     - 0
     - 0
     - schematic
   * - tracking
     - at least 0.9 ns
     - 0.9559
     - 0.9385
     - 0.9761
     - schematic
   * - slice_decisions
     - at most 0 decisions
     - 0
     - 0
     - 0
     - schematic
   * - th_gain_error
     - at most 1 %
     - 2.102
     - 0.0094
     - 2.617
     - schematic
   * - th_turn_on
     - at most 150 ps
     - 176.4
     - 282.3
     - 107.5
     - schematic
   * - th_drift
     - at most 1 mV
     - 0.3359
     - 2.111
     - 3.607
     - schematic
   * - th_stress_block
     - at most 1.5 V
     - 1.264
     - 1.31
     - 1.405
     - schematic
   * - preamp_gain
     - at least 2
     - 2.021
     - 1.976
     - 3.003
     - schematic
   * - latch_delay
     - at most 0.8 ns
     - 0.4716
     - 0.7215
     - 0.3011
     - schematic
   * - slice_memory
     - at most 0.5 mV
     - 0.1332
     - 0.03127
     - 0.01325
     - schematic
   * - th_settling
     - at most 1 mV
     - 1.292
     - 1.591
     - 0.4221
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

Five rows were missed, at nine row and corner pairs in all:

- th_settling, 1.29 mV at ff_hot_low and 1.59 mV at ss_fastpassives, at most 1 mV
- th_turn_on, 176.4 ps at ff_hot_low and 282.3 ps at ss_fastpassives, at most 150 ps
- th_gain_error, 2.10 % at ff_hot_low and 2.62 % at ff_slowpassives, at most 1 %
- th_drift, 2.11 mV at ss_fastpassives and 3.61 mV at ff_slowpassives, at most 1 mV
- preamp_gain, 1.976 at ss_fastpassives, at least 2

The four track-and-hold rows also miss at the sign-off corners. All five misses stand on the pending
list under adc_crossings. At
1.08 V the boosted switch gate reaches a gate-source voltage of 0.90 to 0.93 V, against 1.15 V at 1.32
V, and turns on 0.17 to 0.18 ns after SAMPLE at ff_hot_low and 0.27 to 0.28 ns at ss_fastpassives. The
charge that the opening switches leave on the held nodes turns differential with opposite signs at the
two fast crossings, which sets most of th_gain_error there. While the gates fall, the held differential
grows in magnitude by 2.8 to 3.5 mV at ff_hot_low and shrinks by 4.3 to 5.4 mV at ff_slowpassives,
where the hold-edge drift then takes another 3.2 to 3.8 mV within 0.2 ns. At ss_fastpassives the drift
of 1.7 to 2.1 mV runs on until CONNECT falls. Most of the settling error appears after SAMPLE falls. At
ss_fastpassives the held differential when SAMPLE falls is within 0.02 mV of the repeated period's, and
at ff_hot_low 0.5 mV of the 1.29 mV is there. In both, the boosted gate-source voltages of the two
sides differ less after the full-scale step than in the repeated period (5.7 against 15.9 mV at
ss_fastpassives, 7.1 against 13.0 mV at ff_hot_low), so the bootstrap keeps part of the previous sample
and the switches open with a different charge.

preamp_gain meets its bar at every sign-off corner and misses it only here, where it stands on the
pending list unmended. At ss_fastpassives all
three comparators give 1.976 to 1.982, and ff_hot_low with typical passives gives 2.02, while ss_hot
with worst-case passives gave 2.18 in the clean-clone run of c040f53 (flash_adc, Results). The load
resistors at their low sheet take the slow pairs at 1.08 V and 85 C below the bar. The comparator
still decides every case right there, with a latch delay of 0.72 ns.

The slice bench chooses its phase times from the supply, so at ff_hot_low it drives the comparator
with the slow corners' phases, which come 0.12 to 0.31 ns later than clock_phases gives at that
corner. The slice rows at ff_hot_low were therefore not taken with that corner's own phases. Every
other block meets its rows at every crossing.
