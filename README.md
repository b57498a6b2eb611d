# flash_adc

flash_adc is a 4-bit, 500 MS/s flash ADC hard macro in IHP SG13G2 (sg13_lv devices, one 1.2 V supply)
for the channel-sensing receiver of a wearable radio. It samples compressively: an 11-bit LFSR picks
pseudo-random ticks of the 500 MHz grid, so the receiver scans wide bands at a mean rate of 500 MS/s
divided by 4 to 11.5, or converts every tick in uniform mode. A power-down pin stops the macro between
scans, and the wake-up to the first correct code is bounded.

A bootstrapped NMOS track-and-hold drives fifteen comparators. Comparator k compares the held input with
the tap pair (k, 16 - k) of one rppd ladder, so its threshold is (k - 8) x 25 mV and every tap pair
sits at the input common mode. Each comparator is a differential-difference preamplifier with digitally
trimmed loads, a double-tail latch and a NOR SR latch. A bubble-correcting encoder in kit cells turns
the thermometer code into CODE, and the sampler decides at every tick whether the converter samples.

```
 INP,INN --> track_hold --> HOLDP,HOLDN --+--> comparator 1 --> T1 --+
                 ^                        +--> ...                   +--> encoder --> CODE[3:0], VALID
 REFP - ladder --+-- taps (k, 16-k) ------+--> comparator 15 -> T15 -+
 REFN -+         |                                 ^  ^
 IBIAS - bias ---+----------- NBIAS ---------------+  | STROBE, CONNECT
 CLK -> PD gate -+-> clock_phases <-- FIRE <-- sampler (LFSR) <-- FACTOR[2:0]
```

## Results

The figures below come from one run of `.ci/run` (`make test`: pytest, then `signoff run` on
`signoff/slice.toml` and `signoff/adc.toml`, whole) on a clean clone of revision f205005. The table was
written by `python3 scripts/results_table.py build/signoff/adc/spec/values.csv signoff/adc.toml` from
that run. A row with samples gives its worst sample, or its sigma where the row is a sigma. Every bench
that holds the comparator (slice, offset, trim, convert, wakeup, compressive, common_mode and bubble)
simulated the drawn slice from its extraction, and the other cells from their xschem netlists with
junction areas and estimated wire capacitance, with the sampler as synthesised kit cells. The model
rows come from the real-number model with its parameters from those transistor runs, and the flow rows
from the stock OpenROAD flow. signoff
labels a run "schematic" while any of its cells comes from a schematic, which is why the last column
reads so throughout. The verdicts were SIGNOFF OPEN for the slice and for the converter. Every row that
misses is on the pending list with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Netlist |
|---|---|---|---|---|---|---|
| function_tt | at most 0 codes | 0 |  |  |  | schematic |
| function | at most 0 codes | 0 | 1 | 0 | 0 | schematic |
| function_750 | at most 0 codes | 24 |  |  |  | schematic |
| power | at most 8 mW | 8.461 |  |  |  | schematic |
| offset_sigma | at most 6 mV | 3.371 | 3.136 | 3.688 | 3.531 | schematic |
| trim_residual | at most 1.5 mV | 0.8125 | 0.6875 | 0.8125 | 0.8125 | schematic |
| trim_step | at most 2 mV | 1.451 | 1.187 | 1.526 | 1.346 | schematic |
| trim_range | at least 24 mV | 32.22 | 27.2 | 35.63 | 28.96 | schematic |
| pd_current | at most 5 uA | 0.746 |  |  |  | schematic |
| wakeup | at most 100 ns | 55.36 | 57.39 | 57.39 | 55.34 | schematic |
| sndr | at least 23 dB | 24.03 | 24.58 | 25.01 | 24.46 | schematic |
| model_agreement | at most 6.25 mV | 3.25 | 3.25 | 3.25 | 3.25 | schematic |
| logic_bench | at most 0 failures | 0 |  |  |  | configured |
| logic_reset | at most 0 outputs | 0 |  |  |  | configured |
| flow_violations | at most 0 violations | 0 |  |  |  | configured |
| setup_slack | at least 0 ns | 0.1084 |  |  |  | configured |
| hold_slack | at least 0 ns | 0.1177 |  |  |  | configured |
| th_stress_convert | at most 1.5 V | 1.286 | 1.366 | 1.308 | 1.401 | schematic |
| th_stress_wakeup | at most 1.5 V | 1.287 | 1.335 | 1.277 | 1.393 | schematic |
| model_agreement_tt | at most 6.25 mV | 3.25 |  |  |  | schematic |
| wakeup_codes | at most 0 codes | 0 | 0 | 0 | 0 | schematic |
| compressive | at most 0 periods | 0 |  |  |  | schematic |
| bubble | at most 0 codes | 0 |  |  |  | schematic |
| encoder_codes | at most 0 codes | 0 | 0 | 0 | 0 | schematic |
| encoder_setup | at least 0.1 ns | 1.032 | 0.2122 | 0.3048 | 1.367 | schematic |
| encoder_hold | at least 50 ps | 539.3 | 968.2 | 885.3 | 350.1 | schematic |
| encoder_pd | at most 0 outputs | 0 | 0 | 0 | 0 | schematic |
| strobe_order | at least 30 ps | 149.2 | 241.1 | 236.3 | 98.55 | schematic |
| sample_order | at least 30 ps | 74.39 | 131.4 | 126.7 | 46.7 | schematic |
| clock_glitches | at most 0 windows | 0 | 0 | 0 | 0 | schematic |
| clock_pd | at most 0 outputs | 0 | 0 | 0 | 0 | schematic |
| tracking | at least 0.9 ns | 0.9661 | 0.9381 | 0.9385 | 0.9761 | schematic |
| slice_decisions | at most 0 decisions | 0 | 1 | 1 | 0 | schematic |
| th_gain_error | at most 1 % | 1.023 | 0.214 | 0.5696 | 2.269 | schematic |
| th_turn_on | at most 150 ps | 164.2 | 276.8 | 278.2 | 109.2 | schematic |
| th_drift | at most 1 mV | 2.509 | 1.982 | 1.723 | 3.712 | schematic |
| th_stress_block | at most 1.5 V | 1.363 | 1.394 | 1.336 | 1.382 | schematic |
| hold_drift | at most 1 mV | 2.461 | 2.259 | 1.53 | 3.473 | schematic |
| common_mode | at most 0 codes | 0 |  |  |  | schematic |
| preamp_gain | at least 2 | 2.441 | 2.752 | 2.182 | 2.698 | schematic |
| latch_delay | at most 0.8 ns | 0.4517 | 0.7367 | 0.7225 | 0.3017 | schematic |
| slice_memory | at most 0.5 mV | 0.887 | 2.585 | 1.058 | 0.5587 | schematic |
| th_settling | at most 1 mV | 0.6048 | 1.245 | 2.229 | 0.4954 | schematic |
| ladder_error | at most 2 mV | 1.281 | 1.321 | 1.314 | 1.255 | schematic |
| ladder_switch | at most 2 % | 0.5417 | 0.5812 | 0.5789 | 0.505 | schematic |
| nbias_settle | at most 40 ns | 24.18 | 25.28 | 27.58 | 21.54 | schematic |
| latch_offset | at most 4 mV | 3.422 |  |  |  | schematic |
| tail_margin | at least 50 mV |  | 73.83 |  |  | schematic |

With the drawn slice, the converter reads every code right at tt, ss_hot and ff_cold, and one code
wrong at ss_cold, the negative end after +162.5 mV (the same in the run of e2e2eb9, and also the
negative end after +187.5 mV in the runs of e0410ab and a160385). Comparator 1's preamp output is still recovering from its 600 mV swing when CONNECT falls,
and its 38 fF of output wiring sets that recovery (Design failures, Converter). The slice's input lines were redrawn from about 25 fF to 10 fF a side, which
brought the wrong codes from 14 at ss_cold and 2 at ss_hot to this one, but the hold drift rose to 2.3
to 3.5 mV, because that wiring had acted as hold capacitance. The same benches on the schematic slice
(revision c040f53) read every code right at all four corners and at 750 MS/s, where the drawn slice
reads 24 of 32 codes wrong (a stretch row that gates nothing). Power in uniform mode at 500 MS/s is
8.46 mW at tt, over the specification's 8 mW. A copy of the convert deck at tt of revision 22c2704,
with a sense resistor in each block's supply, gave 3.58 mW for the preamps, 2.42 mW for the latches
and about 0.65 mW for the STROBE and CONNECT lines, and the wiring of the latches' switching nodes,
charged every period, accounts for about 1.3 mW. The offset sigma of comparator 15 is 3.37 mV at tt on the extracted slice, against 4.27 mV on the
schematic and 2.46 mV on the slice before its input lines were redrawn. Two causes are likely, and
neither was tested. Each input device is drawn as four unit devices, and the kit draws some mismatch
terms once an instance (such as its fixed 2 nm length sigma), so the units average them. And the
seeded draws land on the extracted devices in their netlist order, which the redraw changed, so the
20 samples are not the same dies as before. The power-down
current of 0.75 uA is taken over the last 40 ns of a 165 ns power-down, with the clock running, after
a start from zero, and it still falls slowly through that window. The track-and-hold's own rows
(settling at the slow corners, turn-on, gain error and drift through hold) are still missed, and the
block bench loads the hold nodes with schematic preamps.

### Comparator

Each comparator is a per-tap preamp (two undegenerated 24/0.2 um pairs, each comparing one held input
with its own tap, with neutralizing dummies), whose loads are a fixed rppd with five binary rppd trim
branches switched in parallel, a double-tail latch whose inputs follow the preamp through CONNECT
switches and are equalized from its outputs, and a NOR SR latch. The figures below are from
`signoff sim signoff/adc.toml slice track_hold latch_offset latch_power --corner tt,ss_cold,ss_hot,ff_cold`
at revision 8555e2a, on the schematic; the results table above gives the same rows on the drawn
slice:

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| slice_decisions | 0 | 0 | 0 | 0 | 0 |
| preamp_gain | at least 2 | 2.44 | 2.75 | 2.18 | 2.70 |
| latch_delay | at most 0.8 ns | 0.45 | 0.74 | 0.72 | 0.30 |
| slice_memory | at most 0.5 mV | 0.02 | 0.05 | 0.06 | 0.01 |
| latch_offset, 20 samples | at most 4 mV | 3.42 | | | |
| latch and SR latch supply current | | 95.6 uA | 79.8 uA | 85.2 uA | 111.2 uA |
| preamp supply current | | 200.5 uA | 179.3 uA | 193.4 uA | 208.8 uA |

The drawn slice is judged alone in `signoff/slice.toml` on Magic's whole extraction, where DRC, LVS
and the planted layout fault pass and slice_decisions is still missed at ss_cold. Every bench of
`signoff/adc.toml` that holds the comparator (slice, offset, trim and the converter benches)
simulates the drawn slice from that extraction, after `scripts/reduce_couplings.py` has moved the
couplings under 50 aF to ground at both of their ends (in the run of f205005 named above, 3,525
capacitors become 1,078, and the total stays 1,464 fF). When that threshold was chosen, it cut the
slice bench at tt from 134 to about 35 s of CPU (Design failures, Extracted slice too slow); in the
run of f205005 the memory figure at tt is 0.887 mV on the reduced extraction and 0.909 mV on the
whole one. The column wiring of HOLDP, HOLDN, NBIAS, STROBE and CONNECT runs
through every drawn slice, so the array carries wire estimates only for the taps and the T lines.

### Comparator phases and output timing

From the `clock_phases` and `encoder` benches of the same run, times after the CLK edge named:

| Event | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| CONNECT falls (rising edge) | 0.20 ns | 0.32 ns | 0.32 ns | 0.13 ns |
| SAMPLE rises (rising edge) | 0.27 ns | 0.45 ns | 0.44 ns | 0.18 ns |
| STROBE rises (rising edge, fired ticks) | 0.35 ns | 0.56 ns | 0.55 ns | 0.23 ns |
| SAMPLE falls, sampling instant (falling edge) | 0.28 ns | 0.45 ns | 0.44 ns | 0.18 ns |
| STROBE falls (falling edge) | 0.38 ns | 0.60 ns | 0.59 ns | 0.25 ns |
| CONNECT rises (falling edge) | 0.52 ns | 0.82 ns | 0.81 ns | 0.34 ns |
| CAPTURE rises (rising edge) | 0.51 ns | 0.72 ns | 0.79 ns | 0.36 ns |
| setup slack at the CODE flip-flops | 1.00 ns | 0.19 ns | 0.27 ns | 1.35 ns |
| hold slack at the CODE flip-flops | 557 ps | 997 ps | 914 ps | 362 ps |

The slack is taken in simulation from the last change at each CODE flip-flop's D to CAPTURE, less the
kit Liberty's setup, and from CAPTURE to the next change, less its hold, with latch models of 0.54 ns
(tt) and 0.86 ns (ss) from STROBE to the T lines.

### Offset breakdown

The revised comparator's offset was split by device group with `make offset_breakdown`: 20 samples at
tt on the schematic, with the seeds of the full run, and mismatch on one group at a time. Each
instance outside the group gets `mm_ok=0` and a twin on ground that takes its random draws, so every
group run sees the same 20 dies. The groups' offsets add to the all-groups run within 0.12 mV in every
sample.

| Group | Sigma at tt | Budget |
|---|---|---|
| preamp input pairs and neutralizing dummies | 4.10 mV | 3.5 mV |
| preamp tails | below 0.06 mV (every sample alike) | |
| loads, trim branches, trim switches and decode | 0.52 mV | 1.2 mV |
| latch and SR latch | 2.15 mV | 2.0 mV |
| all four groups | 4.20 mV | 4.2 mV |
| every device, bias included | 4.18 mV | |

The pairs exceed their share because the budget counted only the threshold area law. The kit also
draws each instance's length with a fixed 2 nm sigma, which at L = 0.2 um moves Vgs by 0.89 mV per
device. Independent groups would give about 4.55 mV; these 20 samples give 4.20 mV, within the
specification's 6 mV either way. The latch's own offset at its input is 3.47 mV sigma at tt over 20
samples, against its budget of 4 mV.

### Real-number model

`model/flash_adc.sv` is a real-number SystemVerilog model of the converter that reads like its
equations (`doc/model.rst`): the track-and-hold's gain, offset and noise, the fifteen thresholds with
each comparator's trim through its measured shift table, the encoder's bubble correction, the sampler's
own RTL, and CODE and VALID with their latency. The `model` bench (`scripts/model_bench.py`) takes the
parameters from transistor runs at each corner: the trim deck on the array with the drawn slice
(thresholds at code 0 by bisection on the comparators' decisions, codes by successive approximation,
the static shift table), a transient of the track-and-hold and array under the clock phases (gain and
offset from two full-scale samples), and a .noise run of the preamplifier with the hold's kT/C, which
is an estimate because ngspice has no periodic noise analysis. The same transient finds the
transistors' fifteen transition levels by parallel bisection around the model's levels. The model then
converts a -1 dBFS tone at 244.6 MHz in uniform mode for 1024 samples in Icarus.

From the `model` bench of the same run, without mismatch:

| Corner | Track-and-hold gain | Offset | Noise, estimate | SNDR, model | Largest level difference |
|---|---|---|---|---|---|
| tt | 0.9871 | 0.32 mV | 0.37 mV rms | 24.03 dB | 3.25 mV |
| ss_cold | 0.9858 | 0.52 mV | 0.32 mV rms | 24.58 dB | 3.25 mV |
| ss_hot | 0.9850 | 1.24 mV | 0.41 mV rms | 25.01 dB | 3.25 mV |
| ff_cold | 0.9785 | 0.36 mV | 0.33 mV rms | 24.46 dB | 3.25 mV |

An ideal 4-bit converter gives 24.3 dB. The transistors' levels are bisected to 1.6 mV brackets and
each is taken at the bracket's end farther from the model's level, so 3.25 mV means a difference
between 1.6 and 3.25 mV. The rounds of the bisection go up through the comparators and back down,
because with larger steps between samples the levels moved with the step by up to 4.9 mV at tt, the
slice's memory of the previous sample, which the model does not carry (Design failures, Real-number
model and its bench).

`make model-compressive` runs the model at each FACTOR over 8192 samples of a two-tone input and
recovers both tones by a least-squares fit on the known sampling instants; its result is in
`doc/model.rst`.

### Sampler flow

`scripts/flow.sh` runs `rtl/sampler.sv` through the kit's stock OpenROAD flow (`flow/config.mk`, slow
and fast corners, a 2 ns clock, a 5% derate) and times the routed design with one corner loaded at a
time. In the same run it routed the sampler with 0 violations, with a setup slack of 0.108 ns at the
slow corner and a hold slack of 0.118 ns at the fast corner, in about 1.2 CPU minutes. The flow's `make lvs` fails as installed and was not run.

### Crossings

`make crossings` runs each block's shortest bench at the crossings of the operating range outside the
sign-off corners. Its results are in `doc/crossings.rst`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog input | 0.75 V common mode, 400 mVpp differential full scale |
| REFP, REFN | analog input | 0.85 V and 0.65 V, the ladder ends |
| IBIAS | analog input | 50 uA into the macro from the chip's bias generator |
| CLK | input | 500 MHz grid clock, may run in power-down |
| PD | input | power-down, active high, asynchronous; also resets the logic; must be high while VDD comes up, or be pulsed high before the first scan; the sampler's state is defined only after PD has been high |
| FACTOR2..FACTOR0 | input | 0 uniform; 1 to 5 give mean undersampling 4, 4.5, 5.5, 7.5, 11.5; 6 and 7 act as 0 |
| TRIMk_5..TRIMk_0, k = 1..15 | input | comparator k's trim, sign (bit 5, 1 raises the threshold) and magnitude; 100000 is zero trim |
| CODE3..CODE0 | output | binary code, 0 for the most negative input |
| VALID | output | high in each period whose CODE is a new sample |

The sampling instant follows the falling CLK edge of a fired period by 0.43 ns (ff_cold) to 1.0 ns
(ss). CODE and VALID are loaded on the rising CLK edge 1.5 periods after that falling edge and settle
up to 1.7 ns after it at the slow corners, so the chip takes them on the next rising edge, 2.5 periods
after the sampling edge.

## Running it

The checks need the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic,
Yosys with `read_slang`, Icarus Verilog, Python 3 with pip, and `signoff`, the project's sign-off
tool. Only a last line of SIGNOFF PASS from `signoff` means signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

    make convert    # builds the netlists, the sampler and the slice layout, converts at tt and prints the code errors and power
    make test       # builds everything, runs pytest and `signoff run` on signoff/slice.toml and signoff/adc.toml, prints signoff/pending

Both install the Python packages of `requirements.txt` when they are missing. `.ci/run` calls
`make test`. Outside CI, `make crossings` runs the blocks at the crossings of the operating range,
`make offset_breakdown` splits the comparator's offset by device group, `make model` and
`make model-compressive` run the real-number model from a parameter file, and `make plots` draws the
datasheet's plots from the folders of a finished `signoff run`.

## Files

| Path | Content |
|---|---|
| `cells/` | leaf cells in xschem: track_hold, ladder, bias, the comparator slice_comparator with slice_preamp, slice_latch and slice_sr_latch, clock_phases, encoder |
| `spice/` | the comparator array and the top, flash_adc, in hand-written SPICE |
| `rtl/sampler.sv` | the sampler, synthesised by `make sampler` into kit cells (`build/sampler/sampler.spice`) |
| `model/` | the real-number model of the converter and its testbench |
| `flow/` | the sampler's configuration, constraints and timing script for the stock OpenROAD flow |
| `layout/` | the Magic Tcl script that draws slice_comparator, the GDS pass that adds EXTBlock over rppd, and the picture script |
| `benches/` | ngspice decks, the converter bench fixture and the logic benches |
| `scripts/` | measurements, the sampler netlist writer and the results table writer, with their tests in `tests/` |
| `signoff/` | the sign-off configurations (converter and drawn slice), the locked limits and the pending list |
| `crossings/` | the configuration run outside CI |
| `doc/` | datasheet, model description, design review record, design failures, crossings and the plots |

![slice layout](doc/slice_layout.png)

## CPU time

The run of `.ci/run` above (revision f205005) took 298 CPU minutes (user and system time of all its
processes, measured with `/usr/bin/time`) and 57 minutes of wall time on eight cores. That is over the
240 CPU minutes that a two-core machine allows in the 120-minute limit, and it is on the pending list.
Clean-clone runs of e3768e5 and a160385, whose sources differ from each other only in the design
review record, took 274 and 294 CPU minutes, so the total moves by about 7 percent with the machine's
load.
Against the run of e2e2eb9 (267 minutes), the model bench and the flow were added, the trim bench fell
from 106 to 66 minutes on ngspice's klu solver with a 1 Tohm shunt from every node (the same residual,
step and reach), and the common-mode bench converts both shifts after one release wait. The signoff
options leave klu out because it breaks .noise, so each deck that uses it selects it. The table gives
the CPU time of single runs in that CI run, each with one ngspice thread while other simulations
shared the machine, against the plan's budget.

| Bench | Runs in CI | One run | Plan |
|---|---|---|---|
| convert | 5 (4 corners and 750 MS/s) | 13.0 min at tt, 8.7 to 14.4 min at the other corners, 9.2 min at 750 MS/s | 10 min |
| wakeup | 4 | 11.3 min at tt, 8.0 to 11.4 min at the other corners | 6 min |
| compressive | 1 | 13.4 min | 5 min |
| common_mode | 1 (both shifts) | 14.1 min | |
| bubble | 1 | 8.7 min | |
| trim | 16 (4 samples at 4 corners) | 3.2 to 6.1 min, 66 min in all | 4 min |
| model | 4 | 10.4 min at tt, 8.8 to 11.2 min at the other corners | 12 min |
| offset | 81 (20 samples at 4 corners, and the nominal run at ss_cold for the tail margin) | 7 to 16 s | 30 s |
| encoder | 4 | 3.0 to 4.5 min | |
| slice | 4 | 18 to 24 s | |
| track_hold, clock_phases, ladder, bias | 4 each | 48 s or less | |
| latch_offset | 20 | 2 to 3 s | |
| logic, flow | 1 each | 1 s and 1.2 min | 10 min |
| slice configuration | DRC, LVS, extraction, 3 slice runs, layout fault | about 2 min of wall time in all | 5 min |
| faults | clock gate polarity (wake-up at tt), array tap swap (model at tt), LFSR tap | 10 min of wall time in all | 20 min |

The converter benches spend about as much time in the 24-tick wait after the power-down release as in
the samples they check, because the sampler, the clock phases and the encoder run at every tick.
