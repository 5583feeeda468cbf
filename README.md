# Column readout channel

The channel reads one 4T pixel of the SG13G2 image sensor onto its column line and turns the
difference between the pixel's reset and signal levels into a held voltage for the column ADC.
An auto-zeroed inverting amplifier with a gain of 4 (400 fF in, 100 fF feedback) is built around a
single-ended gain-boosted cascode OTA. Auto-zero stores the OTA's offset and the pixel's reset level
on the input capacitor, so the held output starts at the 0.4 V reference and rises to 0.8 V for a
100 mV column swing. Each booster's unity-gain frequency sits at 0.30 to 0.35 of its loaded cascode-node
pole, well above the closed-loop bandwidth, which removes the slow settling tail of the booster
doublet. Every block is transistor level on the IHP SG13G2 kit (sg13_lv, sg13_hv and cap_cmim), and
the OTA with its boosters and the CDS capacitor array are drawn.

```
 vpix 3.3 V                     vdd 1.2 V
   |                              |
 [pixel]--col--+--[cin 4x100f]--sum--+--[ota]--out--[hold]--held (200 fF, ADC)
   rst tx sel  |                     |    |      |
   (shifters)  [column_sink]         +--[az]-----+
               0.5 pF column         +-[cf 100f]-+--[fbrst]-- vref 0.4 V
 [bias] <- iref 5 uA          [sequencer] <- clk 50 MHz: rst tx sel az fb hold
```

## Results

Two sign-off runs of this revision give the figures: `signoff run signoff/readout.toml`, the
extracted view, where ota (the OTA with both boosters) and cds_caps are the netlists extracted from
their drawn layouts with wiring capacitance, and the same configuration as the schematic view
(`make check` runs both, and the View column says which). Every other block is a
schematic with junction areas. No figure comes from a model.

| Figure | Limit | View | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Largest settling error from 60 ns to 1 us (uV) | 200 | extracted | 11.0 | 6.0 | 42.6 | 28.8 |
| | | schematic | 31.1 | 28.2 | 66.4 | 33.2 |
| Largest excursion from 150 ns to 1 us (uV) | 40 | extracted | 10.9 | 4.9 | 3.3 | 28.7 |
| | | schematic | 11.4 | 5.1 | 3.5 | 30.3 |
| Closed-loop gain | 3.96 to 4.04 | extracted | 4.0084 | 4.0076 | 4.0068 | 4.0090 |
| | | schematic | 3.9989 | 3.9990 | 3.9982 | 3.9985 |
| OTA DC gain, lowest over out 0.4 to 0.8 V (dB) | 80 | extracted | 84.28 | 85.58 | 80.56 | 81.40 |
| | | schematic | 84.28 | 85.58 | 80.56 | 81.40 |
| Main-loop phase margin (deg) | 60 | extracted | 92.0 | 94.1 | 91.8 | 90.3 |
| | | schematic | 92.9 | 95.2 | 92.9 | 91.1 |
| Auto-zero phase margin (deg) | 45 | extracted | 52.4 | 53.2 | 53.4 | 59.8 |
| | | schematic | 53.1 | 54.8 | 55.1 | 59.9 |
| NMOS-cascode booster loop margin (deg) | 55 | extracted | 67.8 | 64.3 | 70.8 | 71.7 |
| | | schematic | 64.6 | 60.4 | 68.1 | 69.0 |
| PMOS-cascode booster loop margin (deg) | 55 | extracted | 57.6 | 57.4 | 59.6 | 58.6 |
| | | schematic | 61.6 | 61.4 | 63.5 | 62.5 |
| Start-up (us) | 5 | extracted | 0.12 | 0.12 | 0.14 | 0.13 |
| Whole-channel readout error at the column (mV) | 2 | extracted | 0.21 | 0.26 | 0.15 | 0.20 |
| | | schematic | 0.13 | 0.23 | 0.10 | 0.19 |
| Dark, half and full-scale column swing of the channel bench (mV) | bench bands | extracted | 1.8, 50.0, 101.1 | 1.4, 49.5, 99.1 | 2.0, 47.7, 96.5 | 2.2, 50.0, 102.1 |
| Time from the tx fall to within 200 uV of the held value (ns) | 300 | extracted | 229 | 213 | 261 | 248 |
| Dark read after a full row less the one before (mV), pixel bench | 0.5 | either | -0.017 | 0.014 | 0.046 | 0.023 |
| Column noise, estimate from .noise (uV rms, stretch) | 350 | extracted | 423 | 380 | 445 | 431 |

| Figure over 30 fixed-seed mismatch samples | Limit | Extracted | Schematic |
|---|---|---|---|
| OTA DC gain at tt, lowest sample (dB) | 80 | 82.48 | 82.33 |
| Settling error from 60 ns at tt, largest sample (uV) | 200 | 16.3 | 44.7 |
| Closed-loop gain at tt, range of the samples | 3.96 to 4.04 | 3.9963 to 4.0245 | 3.9883 to 4.0107 |
| Residual offset at tt, mean and 3 sigma (mV) | 1.5 | -0.38 to 0.22 | -0.47 to 0.39 |
| Residual offset at ss_cold and ff_hot, mean and 3 sigma, widest (mV) | 1.5 | -0.57 to 0.24 | -0.76 to 0.39 |

Power with the pixel and sink is 164.5 uW at tt (limit 180, design cap 170), in the channel bench
of either run. The closed-loop gain reads about 0.25% higher on the extracted view, through the
drawn capacitor array's wiring. The drawn cells are signed off on their own:
`signoff run signoff/ota.toml` (DRC in the kit's KLayout deck, LVS, capacitance extraction and
ota_gain on the extracted OTA at the four corners, 2435 um2) and `signoff run
signoff/cds_caps.toml` (the same for the 3 by 3 common-centroid array, with closed_loop_gain in
settle, 1340 um2). `make layout-rules` measures LU.b and the wide-metal spacing on both cells.

The corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.14 V, 3.0 V, -20 C), ss_hot (1.14 V, 3.0 V,
85 C) and ff_hot (1.26 V, 3.6 V, 85 C). Four crossings of the specification's ranges are run with
each block's shortest bench by `make crossings`, recorded in record/crossings.md; the mismatch
runs are recorded in record/mismatch.md. Every open item, with its best figure and reason, is in
signoff/pending.

Operating condition: the hv devices that see vpix (the pixel's gates, the level shifters and the
az switch) carry up to 3.6 V at ff_hot, while the SG13G2 Process Specification gives 3.3 V for the
thick-oxide devices' gate voltage. The specification's vpix range allows 3.6 V, and the channel is
specified there; the stress is stated here and in the datasheet, not designed away.

## Set-up and use

Two commands do all the set-up on a fresh machine, from the root of a clone:

    bash .ci/run readout    # the whole channel at the typical corner, printing its readout
    bash .ci/run            # the tests: unit tests, then the sign-off run

`.ci/run` installs the distribution packages that the build uses and then calls `make readout` or
`make test`, the project's test command. The project needs these tools on the machine: `signoff`
(the sign-off command), ngspice 45 with d_cosim, Verilator, Icarus Verilog, tclsh with tcllib,
Magic and Netgen with the SG13G2 kit's set-up under $PDK_ROOT, and KLayout with its Python module.
signoff's last line is its verdict, and only SIGNOFF PASS is signed off. While items stand in
signoff/pending the run ends with SIGNOFF OPEN.

| Target | What it does |
|---|---|
| `make seq` | builds the sequencer's Verilator library for d_cosim |
| `make readout` | runs the channel bench at tt |
| `make test` | unit tests, then `signoff run` on every configuration |
| `make sizing` | the OTA sizing procedure, recorded in sizing/record/ota.txt |
| `make sizing-switches` | the switch length sweep at ss_cold, recorded in sizing/record/switches.txt |
| `make layout` | draws ota and cds_caps with Magic from layout/*.tcl into build/layout |
| `make layout-rules` | LU.b and wide-metal spacing on both drawn cells |
| `make layout-png` | the pictures of the drawn cells in doc/, with KLayout |
| `make crossings` | each block's shortest bench at the four crossings, recorded in record/crossings.md |
| `make mismatch` | the mismatch samples, recorded in record/mismatch.md |

One bench at one corner runs with `signoff sim signoff/readout.toml BENCH --corner tt`. On a clean
clone with 8 cores, `.ci/run` took 11.6 minutes with its installs, most of it in the two readout
runs with their mismatch samples. `make crossings` took 9.3 minutes and `make mismatch` 12.1 minutes
on 4 cores each.

## Contents

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit per block |
| benches | ngspice decks and command benches, one per figure group, and the pixel's block bench |
| rtl | the row sequencer and its d_cosim wrapper |
| sizing | Tcl sizing targets and their committed records |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | unit tests of the measurement, sizing, stab and layout-rule code, the sequencer tests, the planted faults |
| layout | Magic Tcl scripts of the two drawn cells, the rule script and the picture script |
| record | the crossing and mismatch records and their script |
| mk | make rules for the sequencer, the sizing, the layout and the records |
| doc | design review, design failures and the pictures of the drawn cells |
