Design review
=============

The plan of the channel was reviewed against the specification before the circuits were drawn up,
and again later on a second reading of the plan. Each finding below keeps its failing case, its
severity, the fix that was made (or the reason for none), and the test or run that covers it. The
state is that of the sign-off runs that the README names: the extracted view (``signoff run
signoff/readout.toml``) and the schematic view of the same configuration. Figures of the OTA sizing record
(``make sizing``) in the first two rounds are those of its run before the gain modes. Its run on
the cells of this revision does not agree with the cells, which is open in signoff/pending
(sizing-targets).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R1
     - Switches of 10 um lv devices put about 40 fC on the summing node and a 30 ns channel time
       constant into the fb and hold paths at ss_cold.
     - serious
     - Each switch device takes the shortest length that conducts over its node's range. The fb and
       hold gates use the 0.3 um NMOS and 0.13 um PMOS row of the length sweep (9 and 6 um wide for
       2 and 3 kOhm at ss_cold), and the hold gate carries a half-size dummy. The az gate took the
       fallback of the plan, an hv NMOS driven from vpix (0.3 by 0.6 um and 8 kOhm at ss_cold, 0.6 um
       wide since repair 6 of the signed-off revision) with a dummy of 0.55 of its size, because the lv dummy's gate tunnelling drooped the summing node
       at the hot corners.
     - The length sweep in the switch sizing record (``make sizing-switches``), offset, settle_60ns
       and pm_autozero at ss_cold. All three are met.
   * - R2
     - A cascoded PMOS source in the NMOS-cascode booster cannot reach the M2 gate at ss_cold, so the
       booster saturates at out 0.4 V.
     - serious
     - boost_ncascode has a single PMOS device on its output branch, x sits near 0.15 V.
     - ota_dc prints each booster's output headroom (boostn_headroom_mv, boostp_headroom_mv) with
       ota_gain at every corner. Headroom is several hundred mV at ss_cold; ota_gain is met there.
   * - R3
     - A booster at half its node pole leaves about 45 degrees in its loop.
     - serious
     - Each booster's unity-gain frequency is a sizing target, with its loop margin a constraint.
     - pm_boost_ncascode and pm_boost_pcascode at every corner, both met on both views. The planted
       fault ``booster_at_node_pole`` draws the NMOS-cascode booster's fold cascode 2 um long, in
       the cell and in the layout script's table, and is caught by pm_boost_ncascode (47.3 to 54.7
       degrees in the extracted run, 37.8 to 46.7 in the schematic run).
   * - R4
     - Sizing M1 for the stated margins pulls P_X down onto the booster window.
     - serious
     - M1 is sized for auto-zero margin as in the reference paper's procedure, with P_X and P_Y
       budgets; the specification's margins are minimum checks.
     - The OTA sizing record prints P_X and P_Y for every step (``make sizing``), and settle_tail
       is met at every corner. The record does not reach 75 degrees in auto-zero within M1's gate
       current (53.7), and says so; both boosters now sit inside their window (R11).
   * - R5
     - The NMOS stack needs about 0.46 V at out 0.4 V and 85 C, and the PMOS stack 348 mV at out
       0.8 V and 1.14 V.
     - serious
     - x and y track the saturation voltages through self-cascode references, and the headroom is
       checked at both slow corners.
     - ota_gain at every corner on both views and at the crossings: 81.79 dB at ss_hot and 82.85 at
       ff_hot on the extracted OTA.
   * - R6
     - The sink cascode gate cannot be made from vdd, and the column sits lower than planned.
     - serious
     - sink_bias makes both sink gates from hv devices on vpix; the sink holds 8.3 uA down to a
       column of 0.25 V.
     - function at ss_cold, whose full-scale row reads the lowest column: met.
   * - R7
     - The rising tx edge lifts the floating diffusion and rails the output for the transfer pulse;
       a two-clock release gap rails it as well.
     - serious
     - The release is one sequencer edge, and the cds phase drivers open az, then fbrst, then close
       fb and hold about 2 ns apart from it. The OTA recovers from the rail within the settle phase.
     - function at ff_hot on its dark row, and offset: both met.
   * - R8
     - No corner pairs low vdd with high vpix, where the level shifter's pull-down is weakest.
     - minor
     - The pull-downs are twice the width that still flipped at ss, -20 C, 1.14 V, 3.6 V.
     - Each block's shortest bench at four crossings, in the crossing record (``make crossings``).
   * - R9
     - hv gates see 3.6 V at ff_hot against a stated 3.3 V rating.
     - minor
     - hv devices that see vpix use at least 0.6 um (NMOS) and 0.5 um (PMOS). The vpix range stands.
     - No row; the stress is a stated operating condition in the README, with the kit's figure
       and its source (repair 5 below).
   * - R10
     - Offset at one corner leaves the model without its parameters elsewhere, and CI time was
       under-budgeted.
     - minor
     - The offset bench is a short release and hold, and the model bench runs the offset deck at its
       own corner for the model's offset, with ota_dc, the main loop's AC run and a large step.
     - offset with 30 samples at tt (met), model_agreement at the four corners in both views (met).
       The CI time is in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - C1
     - The channel error is judged against the column's own swing, so a dead pixel, a stuck shifter
       or a stuck sel passes with only the offset.
     - serious
     - The channel bench prints the dark, half and full-scale swings and gives no error figure
       unless the dark read stays within 10 mV and the half and full-scale reads lie in order
       between 20 and 100 mV.
     - function and function_typical. The bands are now tighter (repair 3): dark within 3 mV, half
       scale 40 to 60 mV and full scale 80 to 110 mV at every corner and crossing, so a sink that
       compresses the swing fails.
   * - C2
     - No run holds settling and gain on the extracted OTA and capacitors together, so 1.5 fF of
       drawn coupling between sum and fb (gain 3.94) would pass.
     - serious
     - readout.toml gives both drawn cells their layout, so settle, ota_dc and stab run the extracted
       OTA and capacitor array together at every corner; CI runs it as the schematic view too.
     - The extracted run: closed_loop_gain 3.9960 to 3.9969, settle_60ns 84.3 uV at worst (ss_hot).
       cds_caps.toml holds the drawn array alone, with its own planted via fault.
   * - C3
     - Settling sampled at 60 ns alone passes an error that crosses zero there and leaves the band
       afterwards.
     - serious
     - err60_uv is the largest absolute error from 60 ns to 1 us after the step, against the value
       at 1 us.
     - settle_60ns at every corner: met, 84.3 uV at worst (ss_hot) in the extracted run and 35.4 uV
       (ff_hot) in the schematic run.

Review of the first cut
-----------------------

The first cut was measured against the plan, and five repairs were asked for. Each is listed with
the case that failed, the fix, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 30

   * - Repair
     - Failing case
     - Fix
     - Covered by, and state
   * - 1
     - The sizing record put boost_ncascode at 0.13 and boost_pcascode at 0.19 to 0.21 of their
       loaded node poles at every corner, against 0.3 to 0.5.
     - Both boosters redesigned (design review R11, R12). The sizing step places each booster at
       0.30 (ff_hot) to 0.35 (ss_cold) of its loaded node pole with the bandwidth from input-pair
       current, holds the fold-node pole at 1.5 times the node pole, the loop margin at 55 degrees,
       ota_gain at 81 dB at ss_hot and the stack's margins in the same trial, and records each
       booster's current.
     - The sizing record (``make sizing``): 0.306 to 0.349 at the four corners and the fast hot
       low-supply crossing, fold poles 1.62 to 2.23 times the node pole, loops 59.3 to 67.9 degrees,
       30.6 and 24.1 uA at tt; every trial is listed. The cells hold the record's choice.
   * - 2
     - ota_gain was met by 0.2 dB at ss_hot, M1 sat 14 mV into triode at out 0.4 V at ff_hot, and
       ota_dc read 79.1 dB at ff, 85 C, 1.14 V. boost_ncascode's 2 um load took its gate from 0.5 um
       devices.
     - M1 10 by 0.25 um, M2 24 by 0.7 um, M4 1 um long; the booster loads and fold sinks mirror
       from diodes of their own length (vbpl, vbns).
     - ota_dc: 81.79 to 86.73 dB on the extracted OTA at the four corners, 81.23 to 87.62 at the
       crossings. The 81 dB aim at ss_hot on the real bias was missed (80.56) until the gain repair
       of the review of the signed-off revision, and M1 and M2's 40 mV margins stay open under
       sizing-targets.
   * - 3
     - The channel bench's photodiode swung the column by 12 to 99 mV at full scale over the corners
       and crossings, because an ideal switch reset it above the transfer barrier.
     - The pinned-diode bench model (design review R14): a collapsing capacitance that conserves
       charge; no bench element touches the floating diffusion. Dark, half and full charges swing
       the column by about 0, 50 and 100 mV at tt, and err_mv is printed only inside the bands.
     - function at the four corners (dark 1.4 to 2.2 mV, half 47.8 to 50.1, full 96.5 to 102.1 mV)
       and in the crossing record; pixel_lag on the pixel's block bench (dark, full, dark, dark
       rows: -0.02 to 0.05 mV).
   * - 4
     - The sizing record's auto-zero loop assumed a 20 kOhm switch (45.2 to 45.9 degrees) where the
       stab bench has the drawn 8 kOhm hv switch (65 degrees).
     - The sizing target's auto-zero loop runs through the cds cell's az gate with its capacitors
       and the column, as the stab bench does.
     - Sizing record 53.8 to 60.2 degrees at the four corners against pm_autozero 52.4 to 59.8 in the
       extracted run: within 2.1 degrees at each corner.
   * - 5
     - The hv switches and pixel devices see 3.6 V at ff_hot, above the 3.3 V that the kit rates at
       their lengths.
     - Kept as a stated operating condition: the SG13G2 Process Specification gives 3.3 V for the
       thick-oxide devices' gates, and the channel sees vpix up to 3.6 V, as the specification's
       range allows.
     - No row; the README and the datasheet state it.

Second round of the design review
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R11
     - Trials at 0.29 to 0.37 of the loaded node pole kept only 40 to 52 degrees in the booster loop,
       because a 2 um fold device put the fold node near the node pole.
     - serious
     - Fold sinks of 1 um and 0.5 um with short fold cascodes; the fold-node pole is a constraint of
       the sizing step, and the window is checked at ff_hot and ss_cold inside each trial. The NMOS
       side's fold sink is 1.5 um since the gain repair, which cost its loop 0.6 degrees at ss_cold
       on the extracted OTA and 2.1 on the schematic view.
     - The sizing record (fold poles 1.62 to 2.23 times the node pole), pm_boost_ncascode (64.9 to
       70.9) and pm_boost_pcascode (61.6 to 63.5) on the extracted cells at the four corners, and
       60.4 (pm_boost_pcascode) at the fast cold crossing in the crossing record.
   * - R12
     - Shorter load devices bought 11% of booster bandwidth and cost the gain row (76 to 79.7 dB at
       ss_hot).
     - serious
     - The bandwidth comes from input-pair current, and ota_gain at ss_hot is a constraint in the
       same trial.
     - The sizing record's gain columns, and ota_gain at every corner on both views.
   * - R13
     - The power table understated the rest of the channel; two boosters in the window would reach
       160 to 178 uW.
     - serious
     - Bias branches at a quarter of the reference; booster currents are recorded outputs of the
       sizing step.
     - power at tt: 175.3 uW in the channel bench at x4 (limit 180), 172.8 to 176.3 uW in the other
       gain modes. The local bias diodes of the booster devices and vbpl's 5 uA (repair 5 of the review
       of the signed-off revision) take about 9 uW of it, above the 170 uW design cap.
   * - R14
     - A clamped photodiode model drains the floating diffusion through the open transfer gate.
     - serious
     - The bench photodiode's capacitance collapses above the pinning voltage; no clamp.
     - function's bands at every corner and in the crossing record, and pixel_lag.
   * - R15
     - stab.tcl fell back to cells/ota.sp, so the extracted view could print schematic margins.
     - serious
     - Both views list ota and both booster cells in [library] and in stab's cell list; stab.tcl
       fails when its netlist holds no ota, and in the extracted view when that ota carries no
       parasitic capacitors.
     - tests/bench/test_stab.tcl (a netlist without ota, a plain ota under the extracted view, an
       extracted ota, a wrong view name), run by ``make test``; the extracted run's stab reads the
       extracted netlist.

Third round of the design review
--------------------------------

The third round read the plan for the gain modes, the drawing of the remaining leaves and the CI
budget. Its fixes were made in the plan and are built as stated below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - R16
     - An unused Cf group's floating plate drains through its off lv fb switch while out sits at its
       low rail in the transfer pulse, 5 pA over the pulse uses the whole function row.
     - serious
     - Every group's outer plate stays on fbp behind the one fb and fbrst pair. The inner plates of
       groups B, C and D sit behind static hv gain switches (1.5, 1.5 and 3 um at 0.6 um, 1.55 and
       0.77 kOhm at ss_cold in the switch sizing record), driven from vpix by level shifters. No lv
       device connects out or fbp to a floating plate.
     - The channel bench reads an x8 over-range row and then a dark x4 row and a full x1 row at every
       corner (function_modes, err_modes_mv 0.44 to 0.55 mV against 2 mV), beside the x4 rows of
       function and transfer_recovery.
   * - R17
     - An unused group's reset injection is not stored by the auto-zero, 1.1 to 4 mV at the column.
     - serious
     - The gain switches move only while az holds the summing node, and no switch that moves during
       a read touches an inner plate. The hold dummy is 3.08 um, which nulls the hold pedestal
       between x1 and x4 (Design failures, 'Hold pedestal in the x1 mode').
     - offset_x1 and offset_x8, 30 samples each at tt, ss_cold and ff_hot (mean and 3 sigma within
       1.5 mV), beside offset and offset_extremes at x4.
   * - R18
     - The x8 tail doubles the leakage drift, and M1's gate area is no lever.
     - serious
     - The x8 tail row is referred to the column, 80 uV at the output. The summing node's leakage is
       traced device by device (``make leakage``): M1's gate tunnelling is 99.5 to 100% of it, and
       a shorter M1 loses the gain row at ss_hot. The settle bench prints the leakage from the
       drift (sum_leak_pa) at every corner and mode.
     - settle_tail_x8 at every corner (57.5 uV at ff_hot in the extracted run) and record/leakage.md
       at ff_hot and the fast cold crossing.
   * - R19
     - The mode rows add 3 to 4.6 minutes on 8 cores, and CI was already over 30 minutes.
     - serious
     - Mode rows in the extracted view only, each as a deck parameter of an existing deck, the mode
       change and over-range rows in the channel bench's transient, and shorter offset and settle
       decks (Design failures, 'Auto-zero level read after the release' and 'Settle deck's largest
       step'). No row, corner, view or sample was dropped.
     - The clean-clone CI time, its CPU-minutes and the CPU-seconds by bench in the README
       (``make runtime``).
   * - R20
     - The three-times booster floor fails at x2, and at ss_hot the n booster crosses at 2.1 times
       x2's main crossing.
     - minor
     - The floor holds at x4 and x8. x1 and x2 are held by their own settling and tail rows, and
       the stab bench prints each booster crossing's ratio to the main crossing.
     - pm_main_x1 and pm_main_x2 (86.5 to 91.6 degrees), ratio_boostn_main and ratio_boostp_main
       (1.83 to 2.84 at x1 and x2, 3.79 to 7.16 at x4 and x8), settle_60ns_x1 and x2, settle_tail_x1
       and x2, all in the extracted run.
   * - R21
     - Drawn leaves drop their wire estimates from the schematic view.
     - minor
     - The drawn leaves carry no wire capacitors. cells/wires.sp holds their estimates, and only the
       schematic view adds it.
     - pm_autozero and offset on the schematic view with cells/wires.sp.
   * - R22
     - A per-net limit of 20 uV is not referred to the output and has no tail clause.
     - serious
     - The budget is the slow part of the held output, fitted by the settle bench's post script and
       held at 20 uV at 60 ns at x1, x4 and x8. Each shared net's deviation from its own 1.5 us level
       is printed at 10, 40, 60 and 150 ns without a row.
     - slow_part_x1, slow_part and slow_part_x8, and ``make bias-shares`` (record/bias_shares.md),
       which holds one net at a time at its own level.
   * - R23
     - A low impedance on every shared net needs 25 to 35 uA, beyond the power row.
     - serious
     - The booster devices whose drains swing take about 5 uA of bias diodes of their own inside the
       OTA, and vbpl's diode carries 5 uA (Design failures, 'Bias kick through M4').
     - The settle bench's slow part and channel power at tt, 175.3 uW at x4 and 172.8 to 176.3 uW
       in the other modes.
   * - R24
     - 20 uV on a 0.75 V net is two to three simulator tolerances.
     - minor
     - Each net's level is its own 1.5 us value in the same run, and the gated figure is at the
       output.
     - The settle bench's bias lines.
   * - R25
     - x1 and the overloads kick the bias nets harder than the x4 step.
     - minor
     - The slow part is held at x1 and x8 as well, and the channel bench prints the bias nets 60 ns
       after the tx fall and at the hold edge of every row, which includes the ff_hot overload and
       the x8 over-range row.
     - slow_part_x1 and slow_part_x8, and the channel bench's bias lines.

Review of the signed-off revision
---------------------------------

The revision that met the specification was read again with the gain modes, and five repairs were
asked for. The sixth row is a later finding on the auto-zero phase.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 30

   * - Repair
     - Failing case
     - Fix
     - Covered by, and state
   * - 1
     - ota_gain was met by 0.56 dB at ss_hot, and a mismatch sample there read 79.8 dB.
     - The x reference was not the lever: shifting x by -30 to +10 mV moved the lowest gain at
       ss_hot by 0.2 dB at most. The NMOS-cascode booster's fold sink and its vbns diode are 1.5 um
       long for the booster's gain, the PMOS-cascode booster's fold diode is fed from its tail
       diode so that its fold, tail and load currents carry one mirror error, and vrefy sits 17 mV
       lower. Power at tt rose by 0.1 uW (Design failures, 'Gain under mismatch at ss_hot').
     - ota_gain_mismatch_ss_hot, 30 samples at ss_hot. The lowest sample reads 81.01 dB and the nominal devices 81.79 dB at ss_hot (ota_dc bench on the
       extracted OTA).
   * - 2
     - The x4 tail read 28.6 uV at ff_hot from about 3.4 pA into the summing node.
     - ``make leakage`` sums every current into the summing node device by device at ff_hot and the
       fast cold crossing, and M1's gate tunnelling is 99.5 to 100% of it. The settle bench prints
       the current from the drift (sum_leak_pa). No device allows a cut: a shorter M1 loses the
       gain row at ss_hot, and the hv switches on the node leak 7 fA or less each.
     - record/leakage.md, and sum_leak_pa of the settle bench (3.37 pA at ff_hot at every mode in
       the extracted run).
   * - 3
     - CI took 27.7 to 32.8 minutes and 147 CPU-minutes before the modes.
     - The means of R19.
     - The README's CI times and its table of CPU-seconds by bench.
       The clean-clone run of this revision took 29.4 minutes and 159.5 CPU-minutes on 8 cores.
   * - 4
     - The drawn OTA's cell lost its wire estimates, so the schematic view ran without them.
     - cells/wires.sp, included by the schematic view alone.
     - The schematic sign-off run.
   * - 5
     - The output step kicks the shared bias nets, and a 14.5 to 16.5 ns exponential of 13 to 65 uV
       at 60 ns remained after 70 ns.
     - The booster devices whose drains swing have bias diodes of their own inside the OTA, vbpl's
       diode carries 5 uA, and the PMOS-cascode booster's tail diode is fed from vbp (Design
       failures, 'Bias kick through M4' and 'Local diode fed from vbpl'). The startup bench watches
       the new nodes. The model takes the summing node's leakage from the held output's slope
       before the step, and the loop gain at 1 kHz is traced to the deck's break point (Design
       failures, 'Loop gain at 1 kHz under the OTA's gain times the feedback factor').
     - slow_part_x1, slow_part and slow_part_x8, ``make bias-shares``, and the model bench's
       err60_diff_uv (-6.6 to +4.4 uV at x4 in the extracted run, +1.9 to +10.3 uV in the
       schematic run).
       slow_part and slow_part_x1 are met at every corner. slow_part_x8 read 67.1 uV at ss_hot, the kick
       on vbpl, and after repair 6 reads 0, because the fit merges that part with the main pole
       (Design failures, 'Slow part at x8 and ss_hot after the gain repair'). vrefx's self-cascode stays at 1.25 uA, because
       2.5 uA cost the NMOS-cascode booster's margin on the schematic view (Design failures, 'Kick
       on vrefx').
   * - 6
     - In auto-zero the booster loops read 46.9 and the auto-zero loop 41.7 degrees with the pixel.
     - Booster input pair 28 by 0.4 um, az switch 0.6 um (Design failures, 'Booster and
       auto-zero loops in auto-zero').
     - signoff/loops.toml, both views.
