Design review record
====================

The plan was reviewed before design work by reading it against the specification and working
concrete cases by hand. Each finding below gives the failing case, its severity, the fix as built
and the run that covers it. A run marked *here* was made on the transistor-level converter with the
figures quoted in the README; *to come* means the covering run does not exist yet.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering test
   * - R1
     - Sampler clocked straight from CLK draws about 190 uA in power-down with the clock running
     - High
     - A kit NAND2 with PD is the first gate on CLK in ``flash_adc``, and the sampler is simulated as
       synthesised kit cells in every converter bench. Bench drivers run from their own supply.
     - ``wakeup`` at tt, row ``pd_current``: 0.24 uA (here)
   * - R2
     - First VALID sample after wake-up froze the hold voltage left from power-down
     - High
     - ``track_hold`` sits in hold with its boost capacitors precharged while PD is high, and tracks
       as soon as PD falls, through the whole wait.
     - ``wakeup`` with the input at the opposite end during power-down, row ``wakeup``: 55.2 ns at tt,
       66.4 ns at the slow corners (here, CI run)
   * - R3
     - At FACTOR 5 a wake-up could wait 96 ticks for its first fire
     - High
     - The sampler forces the first tick after its 24-tick wait to fire and synchronises the PD
       release with two flip-flops.
     - ``logic`` bench (first FIRE for every FACTOR and several release phases) and ``wakeup`` at
       FACTOR 5 (here)
   * - R4
     - A pull-down on a boosted node holds about 2 V at ff_cold
     - High
     - The boosted gates are pulled down only through an NMOS cascode with its gate at VDD.
     - ``th_max_v`` printed by ``convert`` and ``wakeup``, own rows ``th_stress_convert`` and
       ``th_stress_wakeup`` at 1.5 V: 1.29 V at tt and 1.41 V at ff_cold (here, CI run)
   * - R5
     - Latch decided on the previous sample when CONNECT rose with STROBE
     - High
     - Superseded by the revision below: CONNECT is high only in the hold phase and opens at the
       rising CLK edge before STROBE rises, so the latch regenerates with its inputs isolated. The
       memory this leaves is R17's.
     - ``clock_phases`` rows ``strobe_order`` and ``sample_order`` (STROBE and SAMPLE at least 30 ps
       after CONNECT falls) at every corner; ``slice`` row ``slice_memory`` (here, CI run)
   * - R6
     - Comparators 1 and 15 lose gain at ff_cold, and their tails lose headroom at ss_cold
     - Medium
     - Degenerated preamp pairs longer than minimum, and the offset and trim benches measure
       comparator 15 and the worst of all fifteen.
     - ``offset`` (row ``offset_sigma``, 3.14 to 3.69 mV over the four corners on the drawn slice),
       ``trim`` (row ``trim_step``, at most 1.53 mV), own row ``tail_margin`` at ss_cold (73.8 mV)
       (here, CI run of e2e2eb9)
   * - R7
     - A NAND SR latch reads all ones when the double-tail outputs rest low
     - High
     - ``sr_latch`` is a cross-coupled NOR pair.
     - ``slice`` bench and ``convert`` (here)
   * - R8
     - CAPTURE setup violated at ss_hot and VALID marked a stale code in compressive mode
     - High
     - STROBE follows the hold edge by a fixed delay, FIRE is registered at the sampling edge, and
       CODE and VALID load on the falling CAPTURE edge one period later.
     - ``compressive`` at tt, own row ``compressive``, 0 periods wrong (here); ``convert`` reads every
       code right at ss_hot on the drawn slice, and one wrong at ss_cold, the negative end after
       +162.5 mV, which is preamp recovery rather than CAPTURE timing (here, CI run of e2e2eb9, open)
   * - R9
     - An REFN-side switch cut the ladder span by 17 percent at ss_cold
     - High
     - One PMOS switch at the REFP end of a ladder above 5 kOhm.
     - ``ladder`` at all four corners, own rows ``ladder_error`` (at most 1.32 mV) and
       ``ladder_switch`` (at most 0.58 %) (here)
   * - R10
     - Trim bench searched fifteen comparators one after another, 37 minutes a run
     - Medium
     - Each comparator has its own input source and all fifteen are searched in parallel.
     - ``trim`` at every corner, about 9 minutes of CPU a run at ss_cold on the drawn slice, in the
       README's CPU table (here)
   * - R11
     - CI wall time of 50 minutes or more
     - Medium
     - Faults aim at short rows, and block benches are kept short. The model's planted fault
       (``array_tap_swap``) aims at the own row ``model_agreement_tt``, so it runs the model bench once,
       at tt. The trim bench runs on the klu solver, and the common-mode bench converts both shifts
       after one release wait.
     - Per-bench CPU times in the README, from the clean-clone run (here, open: 298 CPU minutes in the clean-clone run of f205005)
   * - R12
     - Ideal SNDR overstated as 24.8 dB
     - Low
     - The model budget is 23.8 dB, against an ideal 24.3 dB.
     - ``tests/test_model_sndr.py``: an ideal 4-bit quantiser at -1 dBFS gives 24.3 dB, and a factor of
       2 in amplitude or a wrong bin fails; ``tests/test_model_sim.py`` runs the Icarus model with ideal
       parameters to 24.31 dB; row ``sndr`` on the model bench at every corner (here)

Findings of a second reading
----------------------------

A second reading of the plan and the specification, with no simulation, raised two more cases.
Both held for the plan as written and were fixed in the benches.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering test
   * - S1
     - In power-down every tap rests at REFN, so all thresholds sit at 0 V. A wake-up bench that
       converts a full-scale end after the release reads the right code even with the ladder or NBIAS
       still unsettled, and a later correct code could hide earlier wrong ones.
     - High
     - ``wakeup`` converts the inner code centre 12 after one release a run, with the input at the
       negative end during power-down. Comparators k and 16 - k share their tap pair, so code 3 would
       repeat the same taps from the other side; the bench takes it with ``wake_code=3`` (run at tt
       and ss_cold here, 55.4 and 57.4 ns, no wrong code), but CI runs code 12 only, for CPU time.
       ``wakeup_ns`` runs to the first correct VALID code after which no VALID code is wrong, and
       every wrong VALID code after the release is counted.
     - ``wakeup`` rows ``wakeup`` and ``wakeup_codes`` at every corner (here, CI run)
   * - S2
     - With nominal devices and midcode trims the thermometer code is always clean, so an encoder with
       a missing third input of its bubble correction meets every other row. With threshold 8 at
       +24 mV and threshold 9 at +1 mV, an input of +12.5 mV gives T7 = 1, T8 = 0, T9 = 1, and a
       plain one-hot OR reads 15.
     - Medium
     - ``bubble`` crosses the pairs (1, 2), (8, 9) and (14, 15) with the trim pins (lower comparator at
       code 63, upper at 31) and converts the code centres 1, 8 and 14 inside them. The corrected codes
       are 0, 7 and 13, and the uncorrected OR would give 2, 15 and 15.
     - ``bubble`` at tt, row ``bubble`` (here); ``encoder`` bench at every corner

Findings of the review of the revision
--------------------------------------

The first build's runs led to a revised comparator and phase plan, which was reviewed in the same way
before it was built. The table gives each finding with the fix as built and the run that covers it.
Figures are from the sign-off run named in the README unless a bench run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering test
   * - R13
     - Preamp outputs shorted in tracking swing while the held nodes float, pulling a held
       -187.5 mV to about -145 mV (code 2 for code 0)
     - High
     - No shorting switch; the preamps stay active through tracking and hold. The per-tap pairs then
       dragged the held nodes through their gate-drain capacitance, so each preamp carries
       neutralizing dummies (half-width NMOS from each held input to the opposite drain of its pair).
     - Own rows ``hold_drift`` (``convert``, drift of HOLDP - HOLDN from both switches off to CONNECT
       falling) and ``th_drift`` (``track_hold``), 1 mV; ``function`` at every corner (here, CI run)
   * - R14
     - VALID taken from a FIRE register that the next sampling edge overwrites, so VALID marks the wrong
       period in compressive mode
     - High
     - FIRE passes a falling-edge flop at the sampling instant, a rising-edge flop and the VALID flop,
       all on CAPTURE, which is the PD-gated clock and not the fired one, all cleared by PD.
     - ``compressive`` at tt, own row ``compressive``; ``encoder`` bench with an unfired pattern at
       every corner, row ``encoder_codes``; first VALID code of ``wakeup`` at every corner (here)
   * - R15
     - Trim sensitivity half the true figure, and trim switches in series with the load
     - High
     - The tap-string trim of the plan was built and run: its selector sat in the latch path, and PMOS
       pass switches at the 0.73 V output common mode could not charge the latch input in time at ss
       (4 to 8 wrong decisions, 30 to 40 mV memory in a development slice). The load is instead a fixed
       rppd with five binary rppd branches in parallel, each through a PMOS switch at the drain, sized
       with the true sensitivity for at least 24 mV of reach at the cold corners; a switch carries only
       its branch current, and the latch input is taken straight from the drains.
     - ``trim`` at every corner, rows ``trim_step``, ``trim_range`` and ``trim_residual`` (here, CI run)
   * - R16
     - A preamp gain of 5 cannot coexist with a 0.75 V output common mode
     - Medium
     - Gain floor of 2.0 with undegenerated per-tap pairs of 24/0.2 um; the latch's own offset is held
       on its own bench.
     - Own row ``preamp_gain`` (``slice``, least of comparators 1, 8 and 15) at every corner;
       ``latch_offset`` at tt; ``offset`` at every corner, row ``offset_sigma`` (here, CI run)
   * - R17
     - Isolated latch inputs keep the last decision and share it onto the preamp outputs when CONNECT
       closes, 1 to 2 mV at the input toward the previous decision
     - High
     - A short between STROBE falling and CONNECT rising did not conduct at the gates' resting level
       after regeneration. The latch gates are equalized instead by two NMOS switches driven from the
       latch outputs, once the decision is made.
     - Own row ``slice_memory`` (``slice``, comparator 15's threshold after +FS against after -FS,
       0.5 mV) at every corner, and ``slice_decisions`` on the drawn slice (here, CI run)

Cases from a second reading of the revised plan
-----------------------------------------------

Both cases S1 and S2 above were read again against the revised benches. S1 now converts code 12 after
the negative end in one release a run at every corner (rows ``wakeup`` and ``wakeup_codes``); code 3
after the positive end repeats the same tap pairs, because comparators k and 16 - k share them, and runs
only outside CI. S2 is unchanged and still runs in ``bubble`` at tt and ``encoder``
at every corner.

Finding of a reading of the datasheet
-------------------------------------

The datasheet was read against the trim bench and the sampler's RTL. The one finding was fixed in the
text; no circuit or bench changed, so no run covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 32 27

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering test
   * - R18
     - Datasheet put the trim search's input at the threshold, not half a step above, and was silent
       on codes kept over temperature and on PD at power-up
     - Medium
     - Datasheet and README text corrected
     - None; documents only
