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
time. It prints each run as it starts and ends, then writes every printed figure line with its
command and signoff's own row verdicts to build/crossings/results.txt, and each run's whole output
to a log beside it. The script judges nothing itself. A run with `--bench` or `--case` rewrites
results.txt with its own runs alone. The script exits non-zero only when a run prints no figures.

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

The comparator and linearity rows simulate the drawn attenuator and comparator from their
extracted netlists, with the DAC, mux and kit cells as schematics: 4, 6, 10 and 102 units with a
12 um reset switch, the comparator's pair at W = 10 um and string segments of 1 um body. The
dac_path and settling rows come from a later run with the DAC and the mux drawn as well, so every
analog block is extracted there, `python3 -m tools.crossings --jobs 5 --bench settling --bench
dac_path` at eef7279.
They come from two runs of the script on this machine, `python3 -m tools.crossings --jobs 2
--bench dac_path --bench linearity` and `python3 -m tools.crossings --jobs 2 --bench comparator
--bench settling --bench dac_path`, and each row gives the command of its run. The dac_path rows
of the first run were made with the comparator's inputs at W = 15 um on tap3 and are replaced by
those of the second.

| Bench | Case | Command | Figures | Verdict |
|---|---|---|---|---|
| comparator | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml comparator --corner ss_n40C_1v71 --samples 0` | delay 4.19 ns, offset 0.039 mV, power 18.7 uW | met |
| comparator | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml comparator --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | delay 2.82 ns, offset 0.039 mV, power 26.7 uW | met |
| comparator | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml comparator --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | delay 2.56 ns, offset 0.055 mV, power 30.0 uW | met |
| comparator | ss, low res and cap | `signoff sim tools/crossings.toml comparator --corner ss_n40C_1v71_rclow --samples 0` | delay 4.16 ns, offset 0.039 mV, power 22.8 uW | met |
| comparator | ff, high res and cap | `signoff sim tools/crossings.toml comparator --corner ff_125C_1v89_rchigh --samples 0` | delay 2.06 ns, offset 0.055 mV, power 32.5 uW | met |
| dac_path | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml dac_path --corner ss_n40C_1v71 --samples 0` | path 41.1 kΩ at code 204, gate 0.533 pF, τ 30.9 ns | met |
| dac_path | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml dac_path --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | path 24.6 kΩ at code 167, gate 0.544 pF, τ 30.3 ns | met |
| dac_path | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml dac_path --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | path 24.0 kΩ at code 153, gate 0.513 pF, τ 25.5 ns | met |
| dac_path | ss, low res and cap | `signoff sim tools/crossings.toml dac_path --corner ss_n40C_1v71_rclow --samples 0` | path 38.3 kΩ at code 205, gate 0.533 pF, τ 23.8 ns | met |
| dac_path | ff, high res and cap | `signoff sim tools/crossings.toml dac_path --corner ff_125C_1v89_rchigh --samples 0` | path 26.8 kΩ at code 137, gate 0.522 pF, τ 32.9 ns | met |
| settling | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml settling --corner ss_n40C_1v71 --samples 0` | 0.352 mV (gate 0.352, tap 0.204), reset hold 13.0% | met |
| settling | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml settling --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | 0.216 mV (gate 0.216, tap 0.118), reset hold 13.1% | met |
| settling | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml settling --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | 0.297 mV (gate 0.297, tap 0.054), reset hold 19.2% | met |
| settling | ss, low res and cap | `signoff sim tools/crossings.toml settling --corner ss_n40C_1v71_rclow --samples 0` | 0.065 mV (gate 0.065, tap 0.041), reset hold 13.0% | met |
| settling | ff, high res and cap | `signoff sim tools/crossings.toml settling --corner ff_125C_1v89_rchigh --samples 0` | 0.818 mV (gate 0.818, tap 0.300), reset hold 18.3% | met |
| linearity | ss, −40 C, 1.71 V | `signoff sim tools/crossings.toml linearity --corner ss_n40C_1v71 --samples 0` | η 0.7436, headroom 47.8 codes, nonlinearity 3.00% | η and headroom met |
| linearity | ss, −40 C, 1.89 V | `signoff sim tools/crossings.toml linearity --corner ss_n40C_1v71 --samples 0 --at vdd=1.89` | η 0.7432, headroom 48.3 codes, nonlinearity 3.00% | η and headroom met |
| linearity | ff, 125 C, 1.71 V | `signoff sim tools/crossings.toml linearity --corner ff_125C_1v89 --samples 0 --at vdd=1.71` | η 0.7045, headroom 94.3 codes, nonlinearity 5.38% | η and headroom met |
| linearity | ss, low res and cap | `signoff sim tools/crossings.toml linearity --corner ss_n40C_1v71_rclow --samples 0` | η 0.7436, headroom 47.8 codes, nonlinearity 3.00% | η and headroom met |
| linearity | ff, high res and cap | `signoff sim tools/crossings.toml linearity --corner ff_125C_1v89_rchigh --samples 0` | η 0.7038, headroom 94.7 codes, nonlinearity 5.39% | η and headroom met |

Every block works at every case, and every row is met apart from the nonlinearity, which is out of
reach at every corner. signoff first gave the settling row at ss with low res and cap as not
measured, because 0.019 mV against a 1 mV limit looked to it like a figure that had lost its unit's
prefix. The settling bench now lists settle_error_mv as printed in mV, and a rerun of that case
(`python3 -m tools.crossings --jobs 2 --bench settling --bench linearity --case 4`) gave the same
0.019 mV, judged met. The linearity bench holds no passives, so its passive cases repeat the
figures of their transistor corner. The gate net reads 0.51 to 0.54 pF with every block
extracted, above the 0.4 pF of "Budgets" in "Toltap architecture", which gives way because
settling holds.

With the DAC extracted, settling with ff transistors at 125 C and high res and cap rose from
0.282 to 0.818 mV, the least margin of any case (0.18 mV). The path's time constant there rose from
27.0 to 32.9 ns, because each first-level output carries 15 to 38 fF of metal4 from the string to
the tree and the gate recovers from M4's kick through them. The row is met, so the layout was not
changed. Shorter first-level outputs, with the tree beside the middle of the string, are the way
to win the margin back.

## Settling with fast transistors and slow passives

The first crossing runs, on the schematic with string segments of 2 um body, missed the settling
row with ff transistors at 125 C and high res and cap: 1.065 mV, and 1.644 mV with the extracted
attenuator, against 1 mV. Release lifts the gate by 178 mV through the 102-unit M4's gate to tap3
capacitance, and the gate recovered through the string's Thevenin resistance (about 28 of the
35.6 kΩ path) with a time constant of about 41 ns. The 48-unit M4 had given 0.346 mV at the same
case, and a smaller chain under a 56-unit M4 gave 0.347 mV, but that chain halves the tap
conductance at VT + 0.15 V. The segments' body is now 1 um, which brings the string to 66 kΩ at
the typical corner and the case to 0.282 mV (table above). The mend and its cost are in "Gate
recovery from M4's kick at the passive crossing" in "Toltap design notes".
