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

The figures below come from one run of `.ci/run` (`make test`, so `signoff run signoff/adc.toml`
whole) on a clean clone of revision 3b8d74b, on the schematic. Each row names its bench, and a row with
samples gives the worst sample. The verdict of that run was SIGNOFF OPEN: every failing row is on the
pending list.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| function_tt, function: wrong codes, uniform 500 MS/s | 0 | 0 | 31 | 31 | 0 | convert |
| function_750 (stretch): wrong codes, 750 MS/s | 0 | 32 | | | | convert |
| power, uniform 500 MS/s | 8 mW | 7.11 | | | | convert |
| offset_sigma, comparator 15, 20 samples | 6 mV | 8.58 | no decision | no decision | 9.70 | offset |
| trim_residual, 4 samples | 1.5 mV | 1.59 | 3.97 | 3.97 | 2.16 | trim |
| trim_step, 4 samples | 2 mV | 1.73 | 1.93 | 1.96 | 1.71 | trim |
| trim_range, 4 samples | 24 mV min | 24.9 | 20.7 | 26.4 | 22.8 | trim |
| pd_current, clock running | 5 uA | 0.24 | | | | wakeup |
| wakeup, release to first correct code | 100 ns | 55.2 | 66.4 | 66.4 | 55.1 | wakeup |
| sndr, model_agreement | 23 dB, 6.25 mV | model not built | | | | |
| logic_bench, logic_reset | 0 | 0, 0 | | | | logic (RTL in Icarus) |
| th_stress_convert | 1.5 V | 1.290 | 1.211 | 1.192 | 1.409 | convert |
| th_stress_wakeup | 1.5 V | 1.294 | 1.191 | 1.212 | 1.415 | wakeup |
| wakeup_codes, wrong VALID codes after release | 0 | 0 | 2 | 2 | 0 | wakeup |
| compressive, periods against FIRE, FACTOR 1 | 0 | 0 | | | | compressive |
| bubble, crossed thresholds at codes 1, 8, 14 | 0 | 0 | | | | bubble |
| encoder_codes | 0 | 0 | 0 | 0 | 0 | encoder |
| slice_decisions, comparator 15 at 2 mV | 0 | 0 | 5 | 7 | 0 | slice |
| th_settling, 0.9 ns of tracking | 1 mV | 0.79 | 6.66 | 10.27 | 0.50 | track_hold |
| ladder_error | 2 mV | 1.28 | 1.32 | 1.31 | 1.25 | ladder |
| ladder_switch | 2 % | 0.54 | 0.58 | 0.58 | 0.50 | ladder |
| nbias_settle | 40 ns | 24.2 | 25.3 | 27.6 | 21.5 | bias |
| tail_margin | 50 mV min | | 127 | | | offset |

At ss_cold and ss_hot the latch does not resolve before STROBE falls, so the converter's codes, the
offset search and the trim search fail there. The offset bench then reads the end of its search range
in every sample, which signoff reports as an error of the row rather than a sigma. The wake-up row is
met at every corner, but at the slow corners two wrong VALID codes come before the first correct one,
which the project's wakeup_codes row catches. The whole run took 33.4 minutes on eight cores
(208 CPU minutes).

Every figure above is from the schematic: the leaf cells as xschem netlists with junction areas and
estimated wire capacitance, and the sampler as synthesised kit cells (121 cells, 1236 transistors). No
block is drawn yet. The specification's rows that are not met, and the parts not built yet, are listed
in `signoff/pending`, which `make test` prints.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog input | 0.75 V common mode, 400 mVpp differential full scale |
| REFP, REFN | analog input | 0.85 V and 0.65 V, the ladder ends |
| IBIAS | analog input | 50 uA into the macro from the chip's bias generator |
| CLK | input | 500 MHz grid clock, may run in power-down |
| PD | input | power-down, active high, asynchronous; also resets the logic |
| FACTOR2..FACTOR0 | input | 0 uniform; 1 to 5 give mean undersampling 4, 4.5, 5.5, 7.5, 11.5; 6 and 7 act as 0 |
| TRIMk_5..TRIMk_0, k = 1..15 | input | comparator k's trim, sign (bit 5, 1 raises the threshold) and magnitude; 100000 is zero trim |
| CODE3..CODE0 | output | binary code, 0 for the most negative input |
| VALID | output | high in each period whose CODE is a new sample |

CODE and VALID are loaded on the rising CLK edge 1.5 periods after the sampling instant, which is the
falling CLK edge of a fired period.

## Running it

The checks need the IHP SG13G2 kit in `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Yosys with
`read_slang`, Icarus Verilog, Python 3 with pip, and `signoff`, the project's sign-off tool. Only a last
line of SIGNOFF PASS from `signoff` means signed off; SIGNOFF OPEN means that everything that failed is
on the pending list.

    make convert    # builds the netlists and converts at tt, printing the code errors and power
    make test       # builds everything, runs pytest and `signoff run signoff/adc.toml`, prints signoff/pending

Both install the Python packages of `requirements.txt` when they are missing. `.ci/run` calls
`make test`.

## Files

| Path | Content |
|---|---|
| `cells/` | leaf cells in xschem: track_hold, ladder, bias, preamp, latch, sr_latch, comparator, clock_phases, encoder |
| `spice/` | the comparator array and the top, flash_adc, in hand-written SPICE |
| `rtl/sampler.sv` | the sampler, synthesised by `make sampler` into kit cells (`build/sampler/sampler.spice`) |
| `benches/` | ngspice decks, the converter bench fixture and the logic benches |
| `scripts/` | measurements and the sampler netlist writer, with their tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review record and design failures |

## CPU time

CPU time of one run at tt on this machine, one ngspice thread a run, beside the plan's budget. The
whole-converter benches simulate about 3,700 transistors with the sampler, and run at about 11 s of CPU
for each active clock period.

| Bench | Runs in CI | CPU a run, measured | Plan |
|---|---|---|---|
| convert | 5 (4 corners and 750 MS/s) | 13 min | 10 min |
| wakeup | 4 | 22 min | 6 min |
| compressive | 1 | 19 min | 5 min |
| bubble | 1 | 9.4 min | |
| offset | 81 (20 samples at 4 corners, 1 nominal at ss_cold) | 5 s | 30 s |
| trim | 20 (4 samples at 4 corners and the nominal runs) | 3.2 min | 3 min |
| encoder | 4 | 1.8 min | |
| slice | 4 | 9 s | |
| track_hold, ladder, bias | 4 each | 3 s or less | |
| logic | 1 and the planted fault | 1.5 s | 10 min with the flow |
| model, flow, drawn slice | not built | | 12, 10 and 5 min |

The wake-up and compressive runs are over their budgets because each active period costs about twice the
plan's estimate, and the wake-up bench holds two releases in one run.
