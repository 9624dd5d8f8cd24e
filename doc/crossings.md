# Toltap crossing runs

The three sign-off corners move process, supply, temperature and the passives together. Slow
transistors always meet a low supply, cold and slow passives, and fast transistors a high supply,
heat and fast passives. The crossing runs pull them apart once, outside CI, before the corners
count as closed. Each block's shortest bench runs at five cases:

| Case | Transistors | Supply | Temperature | res and cap | Options of `signoff sim` |
|---|---|---|---|---|---|
| ss, −40 C, 1.71 V | ss | 1.71 V | −40 C | high | `--corner ss_n40C_1v71` |
| ss, −40 C, 1.89 V | ss | 1.89 V | −40 C | high | `--corner ss_n40C_1v71 --at vdd=1.89` |
| ff, 125 C, 1.71 V | ff | 1.71 V | 125 C | low | `--corner ff_125C_1v89 --at vdd=1.71` |
| ss, low res and cap | ss | 1.71 V | −40 C | low | `--corner ss_n40C_1v71_rclow` |
| ff, high res and cap | ff | 1.89 V | 125 C | high | `--corner ff_125C_1v89_rchigh` |

The two passive cases keep the supply and temperature of their transistor corner. Their corners
are defined in tools/crossings.toml, which includes signoff/toltap.toml and adds them. It lies
outside signoff/, so CI never runs it, and its runs go to build/signoff/crossings.sim.BENCH, apart
from the sign-off benches' own folders.

## Running

```
make crossings
```

The target runs `python3 -m tools.crossings --jobs 2`, which calls
`signoff sim tools/crossings.toml BENCH --samples 0` with each case's options, two benches at a
time.
It prints each run as it starts and ends, then writes every printed figure line with its command
and verdicts to build/crossings/results.txt, and each run's whole output to a log beside it. A run
with `--bench` or `--case` rewrites results.txt with its own runs alone. The script exits non-zero
only when a run prints no figures.

| Option | Use |
|---|---|
| `--bench NAME` | runs one bench (comparator, dac_path, linearity or settling), repeatable |
| `--case N` | runs one case, counted from 1 in the table above, repeatable |
| `--jobs N` | runs N benches at once, each in its own folder (1 without the option) |
| `--schematic` | simulates the schematic of every block, drawn or not |

The whole set is 20 runs and takes about 15 CPU minutes (9 minutes with `--jobs 2`). Every run
uses one ngspice thread and a fixed seed with no mismatch.

## Rows

| Bench | Block | Row | Limit |
|---|---|---|---|
| comparator | comparator | strobe to output delay for ±0.5 mV | ≤ 20 ns |
| dac_path | string DAC and tree | path resistance, codes 96 to 255 | ≤ 60 kΩ |
| settling | DAC, mux and attenuator | gate and tap error at the strobe | ≤ 1 mV |
| linearity | attenuator | η, slope of the least-squares line | 0.70 to 0.75 |
| linearity | attenuator | upper-crossing headroom | ≥ 5 codes |
| linearity | attenuator | top-tap nonlinearity | ≤ 1%, out of reach |

The nonlinearity row is out of reach in this architecture (see "Lower crossing on the subthreshold
floor" in "Toltap design notes"), so it is recorded as missed at every case.

## Results

Every figure below comes from the schematic, with the attenuator of 4, 6, 10 and 102 units and a
12 um reset switch. All of them come from one `python3 -m tools.crossings --jobs 2` on this
machine, made before the attenuator was drawn, when the top level placed estimated wire loads and
160 fF for M4's p-well junction. Each row gives the command of its run. Now that blocks are drawn,
the same commands simulate their extracted netlists, and `--schematic` keeps the schematics.

| Bench | Case | Command | Figures | Verdict |
|---|---|---|---|---|
| comparator | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml comparator --corner ss_n40C_1v71 --samples 0` | delay 2.90 ns, offset −0.008 mV, power 17.3 uW | met |
| comparator | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml comparator --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | delay 1.97 ns, offset −0.008 mV, power 25.0 uW | met |
| comparator | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml comparator --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | delay 1.80 ns, offset −0.023 mV, power 28.5 uW | met |
| comparator | ss, low res and cap | `signoff sim tools/crossings.toml comparator --corner ss_n40C_1v71_rclow --samples 0` | delay 2.90 ns, offset 0.008 mV, power 21.4 uW | met |
| comparator | ff, high res and cap | `signoff sim tools/crossings.toml comparator --corner ff_125C_1v89_rchigh --samples 0` | delay 1.43 ns, offset −0.023 mV, power 30.6 uW | met |
| dac_path | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml dac_path --corner ss_n40C_1v71 --samples 0` | path 46.4 kΩ at code 202, gate 0.387 pF, τ 32.0 ns | met |
| dac_path | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml dac_path --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | path 32.2 kΩ at code 147, gate 0.398 pF, τ 31.4 ns | met |
| dac_path | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml dac_path --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | path 30.5 kΩ at code 144, gate 0.367 pF, τ 26.6 ns | met |
| dac_path | ss, low res and cap | `signoff sim tools/crossings.toml dac_path --corner ss_n40C_1v71_rclow --samples 0` | path 42.2 kΩ at code 203, gate 0.387 pF, τ 24.1 ns | met |
| dac_path | ff, high res and cap | `signoff sim tools/crossings.toml dac_path --corner ff_125C_1v89_rchigh --samples 0` | path 35.6 kΩ at code 134, gate 0.376 pF, τ 35.1 ns | met |
| settling | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml settling --corner ss_n40C_1v71 --samples 0` | 0.394 mV (gate 0.394, tap 0.213), reset hold 13.8% | met |
| settling | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml settling --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | 0.250 mV (gate 0.250, tap 0.131), reset hold 13.5% | met |
| settling | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml settling --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | 0.318 mV (gate 0.318, tap 0.062), reset hold 19.6% | met |
| settling | ss, low res and cap | `signoff sim tools/crossings.toml settling --corner ss_n40C_1v71_rclow --samples 0` | 0.065 mV (gate 0.065, tap 0.035), reset hold 13.8% | met |
| settling | ff, high res and cap | `signoff sim tools/crossings.toml settling --corner ff_125C_1v89_rchigh --samples 0` | 1.065 mV (gate 1.065, tap 0.362), reset hold 18.5% | missed |
| linearity | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml linearity --corner ss_n40C_1v71 --samples 0` | η 0.7436, headroom 47.8 codes, nonlinearity 3.00% | η and headroom met |
| linearity | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml linearity --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | η 0.7432, headroom 48.3 codes, nonlinearity 3.00% | η and headroom met |
| linearity | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml linearity --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | η 0.7045, headroom 94.3 codes, nonlinearity 5.38% | η and headroom met |
| linearity | ss, low res and cap | `signoff sim tools/crossings.toml linearity --corner ss_n40C_1v71_rclow --samples 0` | η 0.7436, headroom 47.8 codes, nonlinearity 3.00% | η and headroom met |
| linearity | ff, high res and cap | `signoff sim tools/crossings.toml linearity --corner ff_125C_1v89_rchigh --samples 0` | η 0.7038, headroom 94.7 codes, nonlinearity 5.39% | η and headroom met |

Every block works at every case, and the only row missed apart from the nonlinearity is settling
with fast transistors and slow passives. The linearity bench holds no passives, so its passive
cases repeat the figures of their transistor corner. The gate net reads 0.367 to 0.398 pF, close
to the 0.4 pF of "Budgets" in "Toltap architecture", which may give way as long as settling holds.
With the 48-unit M4 it read 0.264 pF at ff with high res and cap.

## Settling with fast transistors and slow passives

With ff transistors at 125 C and high res and cap, the settling error is 1.065 mV against 1 mV.
The worst case is the gate after the step from code 255 down to 147 (gate +1.065 mV, tap +0.346 mV
at the strobe). The error is the gate's recovery from the kick that M4's gate to tap3 capacitance
gives it when the tap is released, and at this case the high-res string gives the gate its slowest
path (35.1 ns). The table below repeats that run with other attenuators, each in a copy of its
deck, and the dac_path run at the same case.

| Attenuator | Settling | Gate capacitance |
|---|---|---|
| 4, 6, 10, 102 units, 12 um reset (the netlist) | 1.065 mV | 0.376 pF |
| 4, 6, 10, 102 units, 6 um reset | 1.043 mV | |
| 4, 6, 10, 48 units, 6 um reset | 0.346 mV | 0.264 pF |
| 2, 4, 6, 56 units, 12 um reset | 0.347 mV | |
| 2, 4, 8, 56 units, 12 um reset | 0.367 mV | |

The miss therefore comes from the larger M4 and not from the reset switch. A smaller chain under a
56-unit M4 gives the same η and settles to 0.35 mV, but in a DC run of the attenuator alone it
halves the tap conductance at VT + 0.15 V (from 17 to 9.6 uS at ff_125C_1v89, against a budget of 20
uS), so the attenuator was kept.

With the drawn attenuator's extracted netlist (capacitance only) and the top level's junction
estimate for the drawn wells, the same command gave 1.644 mV (gate 1.644 mV, tap 0.552 mV). In that
run the release lifts the gate by 178 mV within 10 ns, and the gate then recovers with a time
constant of about 41 ns. For 0.8 mV at the strobe it would need about 35 ns, or half the kick. The
string's Thevenin resistance (about 28 kΩ of the 35.6 kΩ path at code 134) sets most of that time
constant, so the row stays missed at this case until the string or the tree is made faster there and
the settling bench is run again.
