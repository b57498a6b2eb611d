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

RESULTS_TABLE

Every figure above is from the schematic: the leaf cells as xschem netlists with junction areas and
estimated wire capacitance, and the sampler as synthesised kit cells. No block is drawn yet. The
specification's rows that are not met, and the parts not built yet, are listed in `signoff/pending`.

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

CODE and VALID are loaded one clock period after the sampling instant, on the falling CLK edge.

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

CPU_TABLE
