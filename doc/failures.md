# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix that was made.

## Circuits

**Summing-node droop at the hot corners.** The held output drifted by 50 to 70 uV/us after the step at ss_hot and ff_hot, so settle_tail read 50 uV and 703 uV there in the sign-off runs of the first-cut cds. The lv az dummy is on whenever the az gate is off, and gate tunnelling through its thin oxide put about 35 pA into the summing node at ff_hot, with about 5 pA more from the off az gate. Without the dummy the drift fell to about 6 pA but the residual offset rose to 1.3 mV at tt and 2.4 mV at ff_hot (offset bench at single corners, no mismatch). The az gate and its dummy are now hv NMOS devices driven from vpix through level shifters, whose thick oxide does not tunnel. The leakage of the two devices is then a few fA, and what remains is the M1 gate current (about 8 pA at ff_hot).

**az dummy timing through the level shifters.** With both shifters fed from the same pair of lv phases, the dummy turned on up to 1.3 ns before the switch was off, because a shifter output falls more slowly than it rises, and the offset read about +2 mV at every corner in the offset bench without mismatch. An lv delay now precedes the dummy's shifter, and fbrst, fb and hold moved one delay later to keep the break-before-make order. A half-size dummy still left +0.3 to +0.4 mV, so the dummy is 0.55 of the switch, where the offset crosses zero at tt.

**Booster bias against the sizing bench.** The first bias tree made vbp, vbnc, vbpc, vrefx and vrefy with other devices than the sizing bench had assumed. The booster currents then no longer balanced, boost_pcascode could not pull its output low, and the OTA in unity feedback settled at out = 0.14 V with M3 off. The startup, stab and ota_dc benches all failed on it. The bias tree now uses the diode devices and currents that the sizing record states.

**False operating points of the boosted cascode.** The OTA has operating points with a booster at a rail (for example out at 1.2 V with the NMOS-cascode booster's output at ground). The ota_dc servo landed on one at ff_hot for two output levels, and a servo clamped to the rails made the solver fail at tt. Every deck with an operating point now gives nodesets on x, gn, gp and the summing node near the working point, and the start-up bench shows that the circuit powers up into the working one.

**PMOS-cascode booster loop margin in the first cut.** The loop margin of boost_pcascode read 53.9 to 54.5 degrees in the stab bench at ss_cold and tt, where the cascode node carries the real cds load, against 61 degrees in the sizing bench, and the first cut's cell left the sizing record's choice to get it back. The booster was redesigned with the window below; its sizing step now checks the loop margin at tt, ff_hot and ss_cold, and the cells hold what the record chooses (`make sizing`, sizing record, 'holds the choice').

**Photodiode model lag.** A bench capacitor as the photodiode shares its charge with the floating diffusion instead of emptying into it, so each read left the diode below its empty level and the dark read of the next row swung the column by 46 to 73 mV in the pixel block bench at the four corners. Two complete-transfer models were tried and dropped: a bench well behind a one-way switch lagged over several rows, and a reset through a copy of the transfer gate took charge from the transfer gate's own edge. The first cut then reset the diode to the floating diffusion with an ideal bench switch, which left the diode above the transfer barrier, so the first 1.5 to 1.7 fC of a read never transferred. The full-scale swing moved from 27 to 99 mV over the corners and read 12 mV at ff, -20 C, 1.26 V, where the channel bench failed its own swing check (runs of the first cut, as the review of the first cut reports). A diode that cannot rise above 1.2 V would be a clamp, and would drain the floating diffusion through the open gate (design review R14).

**Pinned-diode bench model.** The channel and pixel benches now hold the diode's charge as q = cwell min(v - vpin, 0), smoothed, on a node of its own with a controlled source returning its current, so the charge is conserved and an empty diode floats up to the transfer gate's pinch-off without pulling on the floating diffusion. No bench element touches the floating diffusion. Every tx edge pumps 0.5 to 0.8 fC between the diode and the gate, so the diode starts with 1.2 fC and a first row brings it to the state that a read leaves. In the pixel block bench (`signoff sim signoff/readout.toml pixel` at the four corners) dark, full, dark and dark rows read 1.4 to 2.2 mV, 94.9 to 99.8 mV, and the dark row after the full one differs from the first by -0.02 to 0.05 mV.

**Transfer gate's diode-side junction.** With a drain junction on the diode side, the transfer device held charge above the pinning voltage, and a dark row after a full one read 3.2 mV higher at the hot corners in the pixel block bench (a `signoff sim` run of the bench before the fix, not kept). The diode is the device's source and has no junction of its own (as=1e-20, since as=0 makes the kit compute an area).

**Shifter glitch at power-up.** The channel bench's supplies ramp from zero, and with vpix up before vdd the level shifters passed a glitch onto tx while their inputs had no supply, which put charge into the diode before the first row. vpix now ramps after vdd.

**Booster placement and the fold node (design review R11, R12).** The first sizing record put boost_ncascode at 0.13 and boost_pcascode at 0.19 to 0.21 of their loaded node poles. Its trials at 0.29 to 0.37 kept only 40 to 52 degrees in the booster loop, because a 2 um fold device put the booster's fold-node pole near the node pole, and shorter load devices bought 11% of bandwidth while the gain fell to 76 to 79.7 dB at ss_hot. Both boosters were redesigned: the fold sinks are 1 um (NMOS side) and 0.5 um (PMOS side), the fold cascodes 0.3 and 0.16 um (see the fast cold crossing below), and the bandwidth comes from input-pair current (18 vbp fingers, 22.5 uA, in the NMOS-cascode booster). The sizing step checks the ratio at ff_hot and ss_cold, the fold pole and the gain inside the same trial. In the sizing record both boosters sit at 0.306 to 0.349 of their loaded node poles at the four corners and the fast hot low-supply crossing, fold poles at 1.62 to 2.23 times them, with 59.3 to 67.9 degrees in their loops.

**PMOS-cascode booster loop at the fast cold crossing.** With a 0.2 um fold cascode, pm_boost_pcascode read 54.4 degrees at ff, -20 C, 1.26 V, 3.6 V on the extracted OTA in the first `make crossings` run (55.7 at ss_cold in the extracted sign-off run of that revision), about 4 degrees under the schematic. Moving the booster rows of the layout beside the rows of the nodes they sense cut the wiring on y only from 29.9 to 28.9 fF (summed from the extracted netlists of `signoff run signoff/ota.toml` before and after). Among the sizing grid's points inside the window, the widest worst-case loop margin was 57.7 against the chosen 57.4 degrees (both rows stand in the present sizing record). A 0.16 um fold cascode raises the fold-node pole and the margin by about 2 degrees while the ratio at ss_cold stays at 0.349, so the grid gained that length and the step now picks the widest worst-case margin inside the window rather than the lowest supply (both choose the same NMOS-cascode booster). The crossing record reads 56.1 degrees there now.

**Booster step picking by supply alone.** The first run of the redesigned booster step took the lowest supply current inside the window. Its NMOS-cascode booster's offset moved x so that M2 kept only 25 mV at ss_hot, and its PMOS-cascode booster (two load fingers) left M3 4 mV into triode at ff, 85 C, 1.14 V, while the verification failed at ff_hot (sizing runs of that revision, replaced by the present record). The trials now carry the stack margins at ss_hot as constraints (M1 and M2 35 mV, M3 and M4 15 mV, which share about 35 mV at 1.14 V), and the step picks the widest worst-case loop margin.

**Lower-wiring OTA layout left unfinished.** The drawn OTA carries about 192 fF of wiring (y 29 fF, vbpl 27, x 22, gn 22), which costs the PMOS-cascode booster about 4 degrees of loop margin against the schematic. A rewrite of the layout script with channel routing between the rows, aimed at 6 fF on the fold nodes and 10 fF elsewhere, was stopped before it built; the script keeps its track-and-spine wiring with the rows reordered, and the margin is held by the 0.16 um fold cascode instead.

**Booster mirrors across lengths (repair 2).** boost_ncascode's 2 um load took its gate from vbp, made by 0.5 um devices, so its current was no copy over the corners. Each booster current is now mirrored from a diode of its own length: the NMOS-cascode booster's 1 um load from vbpl, its 1 um fold sink from vbns, and the main branch's 1 um M4 from vbpl as well.

**M4 at 1 um.** With a 0.5 um M4 the PMOS side's output resistance held the gain at out 0.8 V under 81 dB at ss_hot (sizing bench runs before the change; that record was replaced by the present one). M4 is 22 fingers of 4 um by 1 um.

**Gate tunnelling of a larger M1.** A 24 um by 0.5 um M1 (12 um2 of thin gate) drew 5.8 pA at ff_hot in the sizing bench, and the held output drifted so that settle_tail read 75 uV against 40 (`signoff sim signoff/readout.toml settle --corner ff_hot` before the change). The sizing step for M1 now bounds the gate current at ff_hot at 3.5 pA before it looks at the auto-zero margin, and M1 is 10 um by 0.25 um (2.97 pA at ff_hot in the sizing record, settle_tail 28.7 uV at ff_hot in the extracted run). The auto-zero margin then stays at 53.8 degrees in the sizing bench, not 75 (pending under sizing-targets).

**M1 and M2 margins against the x reference.** Repair 2 asks for M1 and M2 each 40 mV out of triode at every corner. The sizing record reads M1 39 mV at ss_cold and M2 37 mV at ss_hot (out 0.4 V). Three attempts are recorded: the step 1 grid over eight M2 sizes (w2 16 to 28 um, l2 0.5 and 0.7 um), of which none keeps both 40 mV and 81 dB at ss_hot; the self-cascode x reference, which rises about 58 mV from -20 to 85 C where M1's saturation voltage needs about 43 mV, so the margin moves from M1 at the cold corner to M2 at the hot one; and the NMOS-cascode booster grid of the sizing record, whose offset moves x, with a column for both margins at ss_hot: M2 reaches 40 to 41 mV there only with the booster at 0.24 to 0.28 of its node pole, outside the window, and 39 mV at best inside it. The gain row holds (80.56 dB at ss_hot extracted), and the target stays pending under sizing-targets.

**Gain under mismatch at ss_hot.** The 30 mismatch samples at ss_hot read 78.59 dB at worst against 80 dB, with 80.51 dB on the nominal devices (`signoff sim signoff/readout.toml ota_dc --corner ss_hot` on the extracted OTA). A low sample lost gain over the whole output range and not only at its ends, and the NMOS side set the output resistance (27 to 44 MOhm against 56 to 228 MOhm on the PMOS side at the nominal point). The booster offsets moved x by -39 to +16 mV from vrefx and y by 4 to 50 mV above vrefy in the samples (13 and 11 mV rms). Where its pair was pulled off balance the NMOS-cascode booster lost up to 18% of its gain, and where y rose the output resistance of M4 halved. Both offsets come mostly from the mirror chains of the boosters' fold, tail and load currents, whose errors are divided by the small gm of the input pairs. Three attempts are recorded, in copies of the bench's decks with the OTA's references shifted or its devices edited (not kept) and then in the bench on the changed cells:

- The x and y references. Shifting x at the OTA by -30 to +10 mV moved the lowest gain at ss_hot by at most 0.2 dB (80.35 to 80.55 dB), because M2 leaves triode gradually and M1's output resistance falls as x drops. M1 and M2 saturation voltages rise together with temperature, so the x that balances their margins at out 0.4 V is nearly flat near 0.2 V at every corner, and the x reference is not what holds the gain row at ss_hot. Lowering y by 20 mV gave 0.26 dB. The x reference is left as it was, and vrefy is 17 mV lower (xmp4 1.2 um long), which leaves M3 12 mV and M4 20 mV out of triode at ss_hot and out 0.8 V.
- The NMOS-cascode booster's gain. A 2 um fold sink on a 2 um vbns diode raised the booster's gain at ss_hot from 70 to 89 and the lowest gain from 80.51 to 81.74 dB, and a 2 um load as well raised them to 106 and 82.46 dB. The booster loop pays for the longer devices. On the schematic view at ss_cold pm_boost_ncascode read 58.9 degrees before and 55.3 with the 2 um fold sink (stab bench), and the 2 um load took 5 degrees more on the extracted OTA and left a 20 ns tail of +20 uV at 60 ns at x1 (settle bench at tt). The fold sink and its diode are 1.5 um (56.8 degrees there), and the load stays at 1 um.
- One mirror error for each booster. The PMOS-cascode booster's fold diode is now fed from its tail diode in place of vbn, so fold, tail and load currents carry the same mirror error, and it cancels in the offset (twice the fold current less twice the load current less the tail current). The spread of y about vrefy fell from 13.5 to 7.6 mV rms, and with the 2 um fold sink and load the lowest sample rose from 80.31 to 82.33 dB. The NMOS-cascode booster can't take the same step without leaving the OTA's vbn or vbp port unused, and its x spread stays at 10.5 mV rms.

With the 1.5 um fold sink, the lower vrefy and the shared mirror error, `signoff sim` runs of ota_dc, stab, settle and channel read the figures below (extracted cells, 30 samples at ss_hot, and the nominal devices elsewhere).

| Figure | Before | After |
|---|---|---|
| ota_gain at ss_hot, nominal | 80.51 dB | 81.79 dB |
| ota_gain_mismatch_ss_hot, lowest of 30 | 78.59 dB | 81.01 dB |
| ota_gain at ss_cold, tt, ff_hot | 85.44, 84.31, 81.39 dB | 86.73, 85.39, 82.85 dB |
| pm_boost_ncascode at ss_hot, tt, ss_cold, ff_hot, extracted | 71.6, 69.0, 65.5, 72.9 degrees | 70.1, 67.9, 64.9, 70.9 degrees |
| pm_boost_ncascode, the same on the schematic view | 66.0, 63.1, 58.9, 67.5 degrees | 63.0, 60.4, 56.8, 63.7 degrees |
| pm_boost_pcascode at ss_hot, tt, ss_cold, ff_hot, extracted | 63.1, 60.7, 61.2, 61.0 degrees | 63.5, 61.8, 61.6, 62.4 degrees |
| err60 at x4, ss_hot, tt, ss_cold, ff_hot | 85.4, 42.4, 23.9, 83.7 uV | 84.3, 39.4, 22.0, 80.8 uV |
| slow_part at x4, ss_hot, tt, ss_cold, ff_hot | 21.3, 8.6, 1.9, 23.0 uV | 0, 1.1, 1.9, 0 uV |
| channel power at tt, x4 and x1 | 175.16, 176.18 uW | 175.26, 176.30 uW |

The sizing bench follows the new cells (vbns at 1.5 um, vrefy 1.2 um long), but `make sizing` was not run again, so its record still shows the previous cells.

**Kick on vrefx.** The output step kicks vrefx through the gate capacitance of the NMOS-cascode booster's input pair, by 2.5 mV at ss_hot, and vrefx read +37.7 uV 60 ns after the step (settle bench at ss_hot). Holding vrefx on 1 uF in a copy of the settle deck cut err60 from 86.8 to 76.9 uV at ss_hot and from 35.6 to 26.0 uV at tt. The self-cascode's bottom device is in triode and its gate follows vrefx, so its output conductance is about its current over vrefx whatever the sizes, and at 1.25 uA it recovers in about 15 ns against the 150 fF of gate. A capacitor alone would shrink the kick and stretch its recovery by the same factor. At 2.5 uA, on two fingers of each device, vrefx read +12.5 uV at 60 ns at ss_hot and err60 fell from 84.7 to 74.6 uV there and from 40.8 to 29.6 uV at tt, for 1.5 uW. The lower impedance of vrefx also tightens the NMOS-cascode booster's loop, whose margin on the schematic view at ss_cold fell by 3.3 degrees (55.7 with a 1 um fold sink, 51.9 with a 2 um one). Since the gain repair needs that margin, the self-cascode stays at 1.25 uA and the kick remains.

**Bias tree power (design review R13).** The first cut's bias tree drew 21 uA and its boosters 30.6 uW (the first cut's sign-off run and sizing record, as the review of the first cut reports), so two boosters in the window would have taken the channel to 160 to 178 uW. The bias branches are now at a quarter of the 5 uA reference (1.25 to 2.5 uA each), and the booster currents are outputs of the sizing step (30.6 and 24.1 uA at tt). The channel draws 164.5 uW at tt in the channel bench.

**Wide single fingers.** Kit devices drawn as one finger wider than about 10 um carried the wrong current in the sizing benches (a 20 um PMOS gave 7 uA where 10 uA was meant). Every OTA and booster device is fingered at 1 to 4 um a finger, and the bias devices use the same unit fingers.

**Triode references for x and y.** Gate-driven triode devices as the vrefx and vrefy references let x drift to 0.24 V at ss_hot, and the DC gain fell to 63 dB. The references are self-cascodes, which rise with temperature as the input device's saturation voltage does.

**Wider input device against the auto-zero margin.** A wider M1 raised gm/Id but lowered the auto-zero margin, because the loop crossover rose against the pole of the switch resistance and the summing node. The first cut picked the narrowest M1 with gm/Id of 17.5 or more (8 um); M1 is now bounded by its gate current first (see above).

**Column sink ratio.** A 1 um reference against a 16 um single-finger sink gave 5.3 to 7 uA over the corners, through the narrow-width effect. The sink is now 16 fingers of the reference device.

**Sink bias net aliasing.** The first sink bias needed iin and vbn on one net, which a subcircuit cannot give two ports. An input diode and a PMOS mirror on vpix now feed separate vbc and vbn branches, with no cascode on the first leg so the bias cannot rest at zero current.

**Pixel charge sharing.** With equal reset and transfer devices the reset feedthrough left the floating diffusion below the transfer barrier. A narrow reset device and a long transfer device fixed it, and the transfer edge now lifts the floating diffusion 0.17 to 0.23 V clear of the barrier.

**Level shifter at the crossing.** A 1 um pull-down stuck at ss, -20 C, vdd 1.14 V and vpix 3.6 V, where the pull-down has the least overdrive against the cross-coupled PMOS. The pull-downs are 4 um, twice the width that still flipped there.

**Capacitor ratio of the drawn array.** The extracted array put 3.82 fF of wiring between sum and col and 0.71 fF between sum and fb, so cin over cf read 4.010 and the closed-loop gain 4.0084 at tt in the extracted sign-off run of the previous revision. The sequencer's self-checking bench then read the half and full rows 0.44 and 0.88 mV away from four times the column swing, against 0.2 mV (seq bench on the extracted view before the fix). Widening cf's TopMetal1 over one side of its bottom-plate rim added only 0.06 fF (`signoff run signoff/cds_caps.toml` on that layout). cf's TopMetal1 now covers the whole rim, which adds 0.24 fF to cf alone: cin over cf reads 4.0009, and the closed-loop gain 3.9993 at tt in the settle bench of the extracted sign-off run.

## Gain modes and the isolated bias

**Floating plates without an operating point.** With the gain bits at x2, x4 or x8, the settle and offset decks stopped at their operating point (gmin and source stepping failed, 'timestep too small'), while x1 ran. An unused group's inner plate floats behind its off gain switch, so no DC path sets its level. A 1 GOhm shunt on every node found the point with the plates near ground, and 10 TOhm with them at 25 mV (deck copies at tt, not kept). The transient decks now start at x1 and move the gain bits to the mode 50 ns into auto-zero, as the sequencer moves them at the start of a reset phase. The AC decks (stab and noise) carry `rshunt=1e12`, 1 pA/V on every node, far below every conductance of their loops. At 1e13 the stab deck's operating point still failed at ss_hot with the plates floating (stab at ss_hot, extracted), and 1e12 finds it at every corner.

**Parking an unused group.** A switch that parks an unused plate on fbp would give it a DC level without loading out, but in the transfer pulse out and fbp sit at ground while the summing node stays near 0.5 V. The parked plate then holds the gain switch's source at ground with its gate at ground, and an hv NMOS leaks 1.9 pA per um at ff_hot there against 0.08 pA per um with its source 0.1 V up (operating points of one device at ff, 85 C). A 1.5 um switch would lose about 0.56 fC in the 200 ns pulse, 1.4 mV at the column at x4, so the plates float, as planned.

**Junction of the gain switches on the summing node.** The first gain switches of groups c and d were 3 and 6 um wide, twice what the 2 kOhm budget needs, and their source junctions added to the summing node's capacitance, which lowers the feedback factor of every mode. Each switch in series with its group is a pole at 1/(2 pi R C), so 1.6 kOhm with 100 fF (group c) or 0.8 kOhm with 200 fF (group d) still sits at 1 GHz, far above the main loop's 15 to 65 MHz crossings. Groups b and c are 1.5 um and group d 3 um wide at 0.6 um, 1.55 and 0.77 kOhm at ss_cold in the switch sizing record.

**Hold pedestal in the x1 mode.** With the half-size hold dummy, the offset bench read -0.85 mV at tt and -1.21 mV at ff_hot at x1 against -0.002 and -0.15 mV at x4 (offset at tt, ff_hot and ss_cold, schematic, no mismatch). The output stood 0.02 mV from the reference before the hold opened in both modes, and the hold edge moved it by 1.23 mV at x1 and 0.72 mV at x4 (deck copies at ff_hot). The pedestal is an output error, so x1 refers it to the column four times larger than x4. The dummy's NMOS is now 3.08 um, a little over half of the 6 um switch. The same runs read -0.19 to 0.19 mV at x1, 0.10 to 0.28 mV at x4 and 0.08 to 0.19 mV at x8, and 30 samples at x1 give -1.36 mV as mean less 3 sigma at ff_hot against 1.5.

**Lag of the bench diode after the x1 row.** The channel bench first read an x2 half-scale row after the x1 full-scale row, and its column swing was 135.7 mV against 80 to 120 mV, because the bench diode left part of the 1.8 fC of the x1 row for the next one (the x1 row itself swung 367.6 mV and read within 0.13 mV). The x1 row is now the last of the bench, and the x2 row reads 101.5 mV at tt on the schematic.

**Bias kick through M4.** With only the booster devices on bias diodes of their own, the slow part grew: at ss_hot on the schematic err60 went from 66 to 106 uV and the fitted slow part from 97 to 133 uV. The output step reaches vbpl through M4's gate-drain capacitance, and the NMOS-cascode booster's load, whose gn swings opposite to y and about four times as far, had been cancelling part of that kick. vbpl's diode now carries 5 uA in place of 2.5 uA, and the slow part reads 14 uV at ss_hot on the schematic. Holding vbpl with 1 uF (a diagnostic run, not a bench) gave 24 uV.

**Local diode fed from vbpl.** The PMOS-cascode booster's tail diode, fed from vbpl at first, carried the kick into that booster: vbpl still read +64 uV 60 ns after the step, y -106 uV, and err60 103 uV at ss_hot on the schematic. It is fed from vbp now, and err60 read 76 uV there.

**Half-width fingers as half units.** A 0.5 um by 2 um NMOS sink gave 0.92 to 1.07 times its planned current over the corners, and one fed from vbns 1.02 to 1.38 times. The half units are two whole units in series at 1.05 um, within 0.99 to 1.01.

**Lateral coupling between top plates.** In a three-unit test layout with 3 um between bottom plates, the extraction put 0.175 fF between facing top plates. The first 4 by 4 plan had about 16 such edges between sum or sb and the unused groups, 2.7 fF or 2.7% of cf at x4. The pitch is 13.4 um now, which leaves 8.08 um between top plates, past the 8 um where Magic's coupling extraction stops. The real coupling at that distance is small and is not in the extracted netlist.

**TopMetal2 beside another group's plate.** A TopMetal2 line in a channel 3 um from a top plate extracted 0.098 fF to it for each plate it passed. sum runs only over its own plates and on 45-degree links through the channel crossings (0.005 fF to each corner they pass), and sb, sc and sd on Metal2 under bottom plates or along channels.

**Trim by top-plate growth.** Growing a group's TopMetal1 across the MIM edge raised its fringe by about 0.2 fF a unit at once, more than the 0.04 to 0.3 fF a unit that the trims needed. The trims grow the bottom plate, which rises smoothly from 0.1 to 0.3 fF a unit.

**Shield over the sb and sc runs.** A Metal4 strip on col over the two Metal2 runs cut their coupling to sum from 0.12 to 0.08 fF but added 0.3 fF from each of them to col, which asked for 0.9 um of trim on group C against the via islands at its corners. The strips were removed; the spread of the x8 ratio between summed and floating plates is then 0.14% in place of 0.10%.

**First DRC of the 50 fF array.** The corner pads of the top-plate taps were 1.4 um wide against TM1.a's 1.64 um, and the Metal2 and Metal4 diagonals left notches against their via pads (M2.b, M4.b). The pads are 1.7 um, and square pads close the diagonal ends.

**Static loop error at x8 in the sequencer bench.** With the model's tt parameters the x8 full-scale row read 215 uV away from eight times the column swing against the bench's 200 uV, because 1/(A beta) at 85.6 dB and beta 0.10 is about 210 uV on a 0.4 V step. The bench's expected value now carries that error from the model's mid-range gain and the mode's feedback factor, and the rows land 1 to 7 uV away.

**Sizing's auto-zero loop after the cds split.** The first run of `make sizing` after cds was split into cds_caps and cds_switches failed at every auto-zero deck ('unknown subckt' for xcds.xswitches), because the sizing benches listed the old leaves, and then at the operating point, because the unused groups' plates float at x4. The benches now include cds_switches and shunt every node with 1 TOhm as the stab deck does. With that, the record ran through and no longer agrees with the cells (signoff/pending, sizing-targets).

**Nominal gains in the sequencer bench.** In the extracted sign-off run the self-checking bench missed four rows: the x8 full and half rows by 516 and 253 uV, the x2 full row by -470 uV and the x1 full row by -867 uV, against 200 uV. The model was right and the bench was not. The bench expected each row at the mode's nominal gain, while the drawn array's cin over cf reads 0.99784, 1.99766, 3.99970 and 8.01041, and 0.22% of a 0.4 V row is 860 uV. The bench now expects each row at its own mode's cin over cf, and the closed-loop gain rows hold the ratio. The seq bench at tt on the extracted view then reads every row within 7 uV.

**Auto-zero level read after the release.** The model bench reads the OTA's auto-zero level from the offset deck. When the deck's release moved from 200 to 150 ns, the window of that read (150 to 190 ns) stayed, so it read the output after the release, 0.412 to 0.446 V over the corners in the extracted sign-off run. The offset deck now releases at 100 ns and opens the hold at 220 ns (at 300 ns until the auto-zero repair, which moved the offset by 0.4 to 2.6 uV), with a 0.5 ns largest step, and the level is read from 70 to 95 ns, after the gain bits have moved at 50 ns. The shorter deck reads 0.0715 and -0.0043 mV against 0.0711 and -0.0062 mV on two mismatch samples (tt at x4, ff_hot at x8, copies of the sign-off run's decks) in 6.2 to 6.8 CPU-seconds against 10.9 to 11.5.

**Settle deck's largest step.** The extracted sign-off run of the gain modes used 140 CPU-minutes, against 180 for the whole of CI. At 0.5 ns in place of 0.2 ns the settle deck reads err60 42.44 against 43.51 uV, tail 10.80 against 10.79 uV and the gain 3.99642 against 3.99641 at tt and x4, and 1273.9 against 1266.3 uV, 41.90 against 42.04 uV err100 at x8 (copies of the sign-off run's decks), in 13 CPU-seconds against 23. A micro-volt at 60 ns is under a hundredth of the row's limit, so the deck runs at 0.5 ns.

**Booster and auto-zero loops in auto-zero.** In auto-zero the OTA is in unity feedback and its main loop crosses at 105 to 161 MHz, beside the NMOS-cascode booster's own crossing (93 to 197 MHz on the schematic view), so the booster loop works into the main loop's closed-loop output. The stab bench broke the booster loops in the amplify phase alone. Run in auto-zero at x4, the NMOS-cascode booster loop read 46.9, 49.8 and 54.9 degrees at ss_cold, tt and ss_hot on the schematic view (43.3 to 50.3 with the pixel on the column), and 49.9 at ss_cold on the extracted view broken at x (47.2 with the pixel). The PMOS-cascode booster loop read 54.2 degrees there, broken at y with the pixel. The auto-zero loop itself read 41.7 to 50.5 degrees with the pixel's follower on the column (stab bench before the repair, both views at the four corners). The follower holds cin's column plate less firmly than the 2 kOhm source, so the summing node loads the OTA less and the loop crosses higher, onto the pole of the az switch with the OTA's output node.

Three changes were tried first, each on the schematic view at x4 and the four corners (stab, settle and ota_dc benches, with the stab bench still dropping the wire estimate at its break, which reads about 0.6 degrees low). M1 at 6 um, the sizing rerun's choice, gained 2.3 to 2.7 degrees in the booster loops but slowed the main loop by 14%, and the x8 error at 60 ns rose from 1123 to 2392 uV at ss_hot. 20 fF on gn slowed the booster and left 53.5 degrees with the pixel at ss_cold. A 26 by 0.5 um input pair in the NMOS-cascode booster raised p_x but left 53.8 degrees there, and the OTA's gain at ss_hot fell by 0.58 dB, with the lowest of 30 mismatch samples at 80.14 dB.

The input pair is now 28 by 0.4 um. Its w/l stays near the old 72, so gm and the booster's gain stay (33.8 against 34.0 dB at tt), while its gate area falls from 18 to 11.2 um2. p_x rises from 0.72 to 0.88 GHz at tt, the booster sits at 0.30 to 0.31 of it at tt, ff_hot and ss_cold, and the OTA's gain at ss_hot falls by 0.12 dB (the sizing procedure's node-pole and booster-loop decks and ota_dc, run on the cells before and after). The az switch is 0.6 um wide with its dummy at 0.33 um. That halves its resistance and moves its pole with the output node clear of the auto-zero crossing, which gains 8 to 9 degrees in the auto-zero loop and 0.8 to 1.5 in the PMOS-cascode booster loop. In the `make check` runs of this revision the booster loops in auto-zero read at least 56.5 degrees over both views, both break points, both column drives and the four corners, and the auto-zero loop with the pixel at least 56.4 degrees.

## Figures away from the budgets

**Auto-zero margin and GBW in the sizing record.** The sizing record's auto-zero loop now runs through the cds cell's hv az gate with its capacitors and the column, as the stab bench has it, and reads 53.8 to 60.2 degrees at the four corners against the stab bench's 52.4 to 59.8 on the extracted cells. The 75 degrees of the reference procedure is not reached within M1's gate current: the first cut's narrowest M1 with gm/Id of 17.5 read 45.5 degrees through a 20 kOhm switch, the step 2 grid of ten M1 sizes through the real switch reads 48.5 to 64.0 degrees, and every size above 54 degrees either draws 5.2 pA at ff_hot (0.4 um long, where a 24 um M1 already failed settle_tail, above) or holds the gain at ss_hot under 81 dB (6 and 8 um at 0.25 um). GBW is 197.1 MHz at tt within the 22 vbpl fingers of M4; the step 3 grid over 18 to 24 fingers reaches 200 MHz only beyond the main branch's budget, and the first cut read 192 MHz.

**Slow part at x8 and ss_hot after the gain repair.** The two-exponential fit of the settle bench's post script reads 67.1 uV at x8 and ss_hot after the gain repair, with a 15.4 ns exponential beside a 10.9 ns main pole, where it read 0.13 uV before and decided the slow part absent. The held output lies closer to its final value at every time from 40 ns on than before, so the figure moved because the two time constants now lie 1.42 apart, just over the 1.3 at which the fit takes them as one. slow_part_x8 was unmet at ss_hot, and the x4 and x1 rows were met at every corner (settle bench on the extracted cells, before and after). The exponential is the bias kick and not an artefact of the fit. In copies of the x8 deck at ss_hot each shared net was held on 1 uF in turn: vbpl alone removes it (0.22 uV, where the second exponential only follows the drift's bend), and all eight nets held together give the same, while vbp, vbn, vbnc, vrefy and vbns held alone leave 52 to 96 uV. The kick partly cancels the main settling, so holding vbpl raises err100 from 65.7 to 78.3 uV. A vbpl diode of 7.5 uA in place of 5 uA (six 4 um fingers at the same mirror ratio, 3 uW more) removes the x8 slow part, but at x4 and ss_hot err60 rises from 84.3 to 107.8 uV and a slow part of 70.2 uV with 8.9 ns appears. The cells stayed as they were. A vbpl that recovers faster than the main pole in every mode needs the 11 to 16 uA of design review R23, beyond the power row. After the auto-zero repair the fit takes the two time constants at x8 as one at every corner (11.5 and 11.5 ns at ss_hot, with a 6.6 uV rms residual against 0.57 before), so slow_part_x8 reads 0 and is met. The held output at ss_hot is where it was (err100 65.6 against 65.7 uV), so the kick on vbpl is merged into the fit of the main pole, not removed. At x4 the same repair lets the fit resolve a 10 to 15 ns part of 7.9 to 13.8 uV at 60 ns, where it read 0 to 1.9 uV, while err60 falls from 84.3 to 77.1 uV at ss_hot (settle bench on the extracted cells before the repair, and the extracted sign-off run of this revision). At the fast hot low-supply crossing it reads 19.4 uV against the row's 20 uV (crossing record). The az switch alone already merges the x8 part (3.7 uV rms residual at ss_hot) and leaves the x4 part as it was, so the x4 change comes with the NMOS-cascode booster's input pair.

| Held output less its final value, x8 at ss_hot | 60 ns | 80 ns | 100 ns | 120 ns | 150 ns |
|---|---|---|---|---|---|
| before | -2562 uV | -405.0 uV | -69.9 uV | -17.3 uV | -7.8 uV |
| after | -2493 uV | -389.7 uV | -65.7 uV | -15.9 uV | -7.4 uV |

| slow_uv in uV | ss_hot | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| x1 before | 7.4 | 5.3 | 4.0 | 4.3 |
| x1 after | 6.0 | 2.7 | 0 | 2.4 |
| x8 before | 0.13 | 0 | 0.12 | 0.27 |
| x8 after | 67.1 | 10.9 | 0 | 0.21 |

**Noise.** In the extracted sign-off run the estimate reads 380 to 445 uV against the stretch limit of 350 uV. Most of it is the noise that the release samples on the summing node in unity feedback (345 to 400 uV), which includes the OTA's wideband noise and not only kT/C. The first cut's sign-off run read 307 to 389 uV; what raised it has not been traced.

**M3 at the fast hot low-supply crossing.** At ff, 85 C, vdd 1.14 V the sizing record reads M3 11 mV into triode at out 0.8 V, because y sits at 0.944 V. M3 and M4 share about 35 mV of margin at 1.14 V and out 0.8 V at any corner. The gain holds there (81.6 dB at out 0.8 V in the sizing record, 80.9 dB in ota_dc on the extracted OTA in the crossing record).

## Benches and tools

**Slow part read on the main settling.** The settle bench's post script fitted a constant, a drift and one exponential from 70 ns after the step. That held while the main closed-loop time constant was 5.5 to 6 ns. On the extracted view it is about 7 ns at x4 at ss_hot and 10.5 ns at x8, so the exponential after 70 ns was the main settling itself. In the extracted sign-off run the x8 figures equalled err60 (843 and 2003 uV), and the x4 figures took 8 to 9.9 ns time constants. The script now fits a constant, a drift and two exponentials from 20 ns after the step, with both time constants on a log grid and refined by Nelder-Mead, and reports the slower exponential as slow_uv and slow_tau_ns and the faster one as main_tau_ns. With plain weights the first nanoseconds, where the main settling is still tens of mV and not yet exponential, chose both time constants (3.8 and 5.6 ns at tt at x4). Each point is therefore weighted by the inverse square of the error still ahead of it plus 0.5 uV, which lies above the tail's bend over the last microsecond (up to 0.27 uV).

The window starts 20 ns after the step. The x1 main pole (about 2.2 ns) reads 1.7 ns from a start at 25 ns and is lost from 30 ns. At 20 ns the local time constant at x4 and x8 is within 20% of its small-signal value, and starts at 15 and 25 ns move the x4 figures by at most 12%. A fit takes about 1 s per held output. The slow part is decided absent, with slow_uv at 0 and the reason printed, when the two time constants lie within a ratio of 1.3, when two exponentials fit less than 1.5 times better than the main pole alone, or when the slower exponential holds under 0.05 uV at 60 ns. An exponential counts as the main pole when, taken back to the step, it holds at least a tenth of the step. An unparsed line, a run that ends before 250 ns after the step, fewer than 100 points or a fit without a number still fail the script.

The held outputs of the extracted sign-off run, refitted with the new script, read:

| Corner | Gain | slow_uv before | slow_tau_ns before | slow_uv | slow_tau_ns | main_tau_ns |
|---|---|---|---|---|---|---|
| tt | 4 | 26.0 | 8.0 | 9.7 | 10.5 | 5.55 |
| ss_hot | 4 | 60.7 | 9.1 | 17.9 | 12.9 | 6.12 |
| ff_hot | 4 | 41.8 | 9.9 | 24.0 | 11.6 | 5.71 |
| ff_hot | 8 | 2003 | 10.6 | 0.19 | 111 | 10.58 |
| ss_cold | 8 | 843 | 8.9 | 0.20 | 197 | 8.91 |
| tt | 1 | 8.3 | 7.8 | 5.3 | 10.5 | 2.17 |
| ss_hot | 1 | 23.8 | 9.5 | 7.5 | 14.7 | 2.23 |

At x4 the slow part at ff_hot is above the 20 uV of slow_part. At x8 no slow exponential is distinct from the main pole, and the second exponential follows the tail's bend. At x1 at ss_hot the slow part rises and falls within 60 ns, which one exponential follows to 0.79 uV rms from 60 ns on. In a settle run at tt (`signoff sim signoff/readout.toml settle --corner tt`) the x8 slow part is decided absent, because two exponentials fit only 1.09 times better than one, and the 30 mismatch samples at x4 read 4.6 to 18.8 uV.

**Ports of the routed sequencer.** The flow's new port check first failed because the routed block also lists VDD and VSS. Ports are filtered by signal type.

**Run folder of the model's decks.** The settle deck writes held.txt for its post script, and the model bench's copy of the deck wrote it at the project's root. The model's decks run in their own run folder.

**Parameters in the control section.** The offset deck's control section could not read the gain parameter ('RHS invalid'), and the noise deck lost figures across the plots of its operating point and noise runs. Each deck carries the gain as a source voltage, and the noise deck keeps it in a shell variable.

**Loop-gain fit of the model.** The first fit took the main loop above its dominant pole as an integrator with one pole-zero pair and a far pole. The pair landed on the rise of the loop above the crossing (zero 67 MHz, pole 89 MHz at tt), and the model settled without the transistors' overshoot, which reads up to 66 uV at 60 ns and decays in about 15 to 20 ns. Agreement at ss_hot read 0.0209% on the extracted view and 0.0225% on the schematic view against 0.02% (model bench runs at the four corners). The loop also carries a small doublet, 0.5 to 1.5% apart near 8 to 14 MHz, that the rise hides. A second pair in the fit found it on the extracted view but not on the schematic view at ss_hot, where both pairs settled on the rise. The fit now has both pairs and a free first pole, ends where the loop gain falls to 0.1, and weights the points below half the crossing ten times, which finds the doublet on both views at ss_hot (agreement 0.0024% there on the schematic view, from the same runs refitted). The tests fit a netlist with a known doublet, pair and far pole, and one with the doublet moved by 2. In the sign-off runs of this revision the agreement reads at most 0.0132% on the extracted view and 0.0104% on the schematic view, both at ff_hot. On the schematic view at ss_cold and ff_hot the fit still finds no slow doublet, and the model reads 4.4 and 8.1 uV at 60 ns against 28 and 33 uV on the transistors.

**Slew of the model.** The largest rate of change between 0.45 and 0.75 V read 1675 V/us up, from the kick of a 0.1 ns column edge through cin and cf. The slew rates are now the mean rates from 0.5 to 0.7 V after a double full-scale step and back (61 and 33 V/us at tt in the model bench of the extracted sign-off run). A hard limit then left the model's first 20 ns ahead of the transistors, whose time constant falls from about 7 to 5 ns as the input error shrinks. The model limits its rate softly, as the slew rate times the hyperbolic tangent of the linear rate over it.

**Summing-node leakage missing from the model.** On the extracted view the model's err60 read 27.6, 19.8, 87.0 and 42.6 uV against the transistors' 43.5, 24.2, 87.3 and 87.2 uV at tt, ss_cold, ss_hot and ff_hot, 44.6 uV short at ff_hot (model bench, one `signoff sim` run per corner). The transistors' held output drifts at 12.6, 5.7, 4.0 and 33.7 uV/us in the last 60 ns before the step and at 12.7, 5.6, 4.0 and 33.7 uV/us after it, so the drift is not part of the settling but a current out of the floating summing node, 1.28, 0.58, 0.40 and 3.44 pA over the 101.8 fF that params::capacitors gives cf from the drawn area. The kit's capacitor corners move cf, so the current at ff_hot is nearer the 3.3 pA that record/leakage.md finds device by device, almost all of it M1's gate tunnelling. Because err60 is taken against the 1 us value, the drift adds 11.9, 5.2, 3.8 and 31.6 uV to it. The model bench now takes the current from the slope of the transistors' held output between 440 and 499 ns of its own settle run, before the step, and the model integrates it on the summing node's capacitance, so the output drifts by the current over cf in every mode. In the same runs the model reads 39.4, 25.2, 90.7 and 74.3 uV, and err60_diff_uv (model less transistors) reads -4.1, +1.0, +3.3 and -12.9 uV. On the schematic view it moves from -7.5 to +5.3 uV at tt and from -24.8 to +9.7 uV at ff_hot (the same bench before and after, those two corners only). The sequencer bench makes no settle run and keeps the current at zero.

**Slow part left out of the model.** With the drift taken out, the transistors still settle behind the model at ff_hot: 972 against 780 uV at 42 ns, 55.7 against 42.6 uV at 60 ns and 5.0 against 1.4 uV at 81 ns. The main loop's gain there is an integrator, |T| times frequency flat within 0.1% from 1 to 15 MHz, and it crosses at 25.7 MHz with the servo at out 0.6 V and at 26.1 MHz at 0.8 V (copies of the model bench's main-loop deck, not kept), so no doublet of the small-signal loop accounts for the lag. The bias lines that the settle deck prints point at the step's large-signal kick instead: vrefx is 2.7 mV off 10 ns after the step and still 33 uV off at 60 ns at ff_hot (17 uV at tt). A slow part fitted as a drift and one exponential from 80, 90 or 100 ns reads 36 to 38 uV at 60 ns with 10.3 to 10.5 ns at ff_hot, more than the whole difference, and from 70 ns at tt it takes the main pole itself (8 ns), because the fit cannot tell the slow part from the main settling's tail. A doublet of that size would carry the model past the transistors, so the model has none, and the 12.9 uV at ff_hot is the largest difference of the four corners.

**Loop gain at 1 kHz under the OTA's gain times the feedback factor.** The main loop's return ratio at 1 kHz reads 2.39, 2.27, 1.61 and 2.87 dB under ota_dc's gain at out 0.6 V times the feedback factor at 2 MHz at tt, ss_cold, ss_hot and ff_hot (2572 against 3388 at tt, main-loop runs of the model bench on the extracted view). The OTA keeps its gain in the loop deck, where v(drive)/v(sum) reads within 0.06 dB of ota_dc at every corner, and the summing node's shunts take no part, because rshunt and the servo are 1 TOhm each against the node's 280 MOhm of reactance at 1 kHz and the az switch is off. What falls is v(sum)/v(load), 0.1363 at 1 kHz against 0.1767 at 2 MHz at tt (2.26 dB, and 2.21, 1.53 and 2.03 dB at the other corners). The loop is broken between the OTA's output (drive) and the cds output (load), where drive swings T times load, and every capacitance from drive to the summing node stays closed around the OTA as a local loop. The extracted OTA holds 6.88 aF of wiring between in and out, and M1's gate-drain capacitance sees drive through x, which follows the output at 5.2e-4 (x over load is -1.357 at 1 kHz in a copy of the tt deck that saves x). With the OTA's 85.7 dB these make a local loop gain of about 0.30 against the node's 0.55 pF, which divides the return ratio by 1.30. Without the 6.88 aF the same deck reads 3110 at 1 kHz, 0.75 dB under the product, and v(sum)/v(load) 0.1656. The 0.57 dB left in the feedback factor is about 1.9 aF seen from drive, which a gate-drain capacitance of about 3.7 fF on M1 gives through x. The last 0.07 to 0.89 dB is the current run's share, the OTA's output impedance against the feedback network and the held load (2572 against v(drive)/v(load) alone of 2626 at tt, 1830 against 2028 at ff_hot). In the closed loop drive and load are one node and these capacitances add about 8 aF to cf, so the return ratio at 1 kHz is no measure of the static loop gain, and the model takes ota_dc's gain and the feedback factor at 2 MHz. The local loop falls with the OTA's gain above its dominant pole near 12 kHz and is gone by 1 MHz, so the margins at the crossing are not affected.

**Booster faults that left the settling alone.** A planted fault must move a figure of the model. A booster tail drawn 3.6 um wide in place of 36 um broke the operating point, so ota_dc found no working point at out 0.4 V and the model bench stopped. An input pair drawn 3.6 um wide lowered the OTA's gain to 78.3 dB at out 0.4 V but left the settling as it was, with 10.9 uV at 60 ns on the transistors and 10.3 uV on the model (model bench at tt on patched copies). The planted fault is M2 drawn 7 um long in place of 0.7 um, whose gate loads the NMOS-cascode booster ten times more: the transistors ring and read 13 mV at 60 ns, and the model 1.08 mV, so the row on the model's settling error catches it. In the fault runs of `make check` the model reads 380 to 5781 uV over the four corners on the extracted view and 251 to 4358 uV on the schematic view.

**Parameter named ln.** A length parameter called ln failed every expression, because ngspice reads ln as the natural logarithm. The parameters have other names.

**False operating points of the extracted OTA in ota_dc.** On the extracted OTA at ss_cold and ff_hot, and later on both views at ff_hot, some output levels of ota_dc read out at a rail or near ground with a gain of -130 to -210 dB. The servo had a genuine solution with out near ground and the input some hundreds of volts below it, and where the solver failed it fell back to a transient operating point, which never charges the servo's 1 F hold capacitor. A servo bounded with tanh, and one without the capacitor, made the solver fail at tt on every level. The servo now stays linear, with two diodes that hold the input between about -1.6 and 2.6 V, which removes the false solution; each level starts afresh from nodesets that include the servo's nodes and out at its level, and an attempt counts only when out lies within 5 mV of the level and the gain is above 40 dB, or the level is tried from four more input starts and fails the run if none reaches it. In the sign-off runs of this revision four levels needed a second start (at ss_cold on both drawn-OTA configurations, and in two of the mismatch samples at tt), each time because the small-signal run found a false point where the operating point had found the working one.

**Planted booster fault too weak.** The first rewrite of booster_at_node_pole drew the NMOS-cascode booster's fold cascode 1 um long, which left the booster loop at 53.7 degrees at tt on the schematic, under the row by little more than a degree (`signoff sim ... stab --corner tt` on a patched copy). The fault now draws it 2 um long (41.9 degrees there) and is caught by the row at every corner.

**Sizing open loop at ff_hot.** The sizing record's verification failed at ff_hot with 'magnitude already below 1', because the open-loop bench's servo settled at out 0.003 V for the 0.4 V level. The servo benches now give out a nodeset at its level.

**Wire-estimate capacitors in a cell.** The first-cut OTA cell carried ideal capacitors for its estimated wiring. LVS refuses ideal elements in a schematic, and the extracted view measures the wiring itself, so they were removed.

**Sizing servo on a false operating point.** An integrating servo in the node-pole bench converged with the input at 2e7 V. The sizing benches use finite-gain servos and check that x and y sit on their references before a figure is taken.

**ngspice output read as figures.** Notes that ngspice writes to stderr split figure lines, and a garbled netlist ran on through an ignored line and a transient operating point. The sizing scripts read stderr apart and fail a run on 'not a valid', 'singular matrix' or 'Transient op started'.

**$ROOT in included files.** The sign-off tool replaces $ROOT in the deck and not in the files it includes, so the d_cosim model line in the sequencer include could not find its library. Each deck now defines seq_logic itself.

**Figures across ngspice plots.** The ota_dc deck lost its AC gain when the following operating point opened a new plot. The gain is now carried across in a shell variable.

**Servo and injection on one node.** The first stab deck named the servo's output and the injection's driving node alike, which shorted the servo onto the loop break and gave a loop gain of -1000. The servo nodes have names of their own.

**Greedy match in Tcl.** The loop-break rewrite put the new ports after the subcircuit's parameters, because a Tcl regular expression takes the greediness of its first quantifier for the whole expression. The .subckt line is now split into words.

**Verilator library name.** vlnggen takes the library name from a .v argument only, and exits with status 0 when the build fails. The make rule writes a .v file that includes the sources, deletes the old library first and tests for the new one.

**SystemVerilog keywords as names.** The first model and its bench named variables within, inside and before, which are SystemVerilog keywords, and Icarus stopped with syntax errors far from the cause. The names were changed.

**Icarus and $isunknown.** Icarus 13 reported x for $isunknown applied to a function result that was 000000. The value is assigned to a variable before it is tested.

**Wire estimate lost at a loop break.** The stab bench broke a booster loop by making the cascode gate a port of a copy of the OTA, so the schematic view's 2 fF estimate on gn, which cells/wires.sp hangs on xota.gn, went to a node of its own, and pm_boost_ncascode read 56.81 degrees at ss_cold where 57.96 holds with the estimate in place (stab bench before and after, schematic view). Each break is now a 0 V source and a 0 A source inside the copy, so every net keeps its name and its estimate.

**Model bench's decks in the background.** Running the model bench's slew, offset and transistor settle decks in the background beside its other block runs cut a model run at tt from 105 to 45 s and the extracted run's fault stage from 420 to 225 s. The clean-clone run then took 28.3 minutes and 188 CPU-minutes against 25.8 minutes and 165.6 CPU-minutes for the revision before it, because the extra processes crowded the extracted run's spec stage (1106 against 905 s) and starved the schematic view, which runs beside it at a lower priority. The decks run one after another again.
