=========================
Gribo Design Review Table
=========================

1 Findings
==========

The plan and its work items were reviewed in four rounds, which raised 29 findings (Gribo Design Review, sections 2, 3, 4 and 5). Each finding is listed below with the case in which the plan fails, the fix or the reason for none, and the test or run in the project that covers it. A finding whose part is not built names the rows of ``signoff/pending`` that stand for it, and it is not covered until that part lands and those rows are cleared.

A finding is graded high when the circuit as planned would fail a binding row or sign-off could pass a block that fails its specification, medium when a check or a planted fault would reject correct work or judge nothing, or when the circuit loses margin without failing a row, and low when only an estimate, a stretch row or the schedule is affected.

1.1 First review
----------------

The findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 7 20 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1
     - The p-channel cascodes of the auxiliary amplifiers are off in pfet_01v8.
     - With its gate at 0.9 V, M13 needs its source near 2.0 V. A pfet_01v8 9/0.5 at 0.8 V source-gate conducts 59 nA at tt and 0.8 nA at ss -40 C, so the boost is absent and the gain row fails.
     - high
     - M12 in nfet_01v8_lvt, M13 and the p input pair in pfet_01v8_lvt. Every primitive accepts pfet_01v8_lvt, and ``IsolatedWell`` holds it in its own n-well.
     - Covered for the primitives. pfet_01v8_lvt is a library device with its own 0.35 um length limit (``tests/test_devices.py``). ``pair_pfet_medium`` is drawn in it and passes DRC, LVS, extraction and ``pair_systematic_offset``, and ``tub_p_small``, ``tub_p_medium`` and ``tub_p_large`` hold it in its own n-well and pass DRC, LVS, extraction and ``tub_body_transconductance``, all in ``make test``. Covered for the OTA's operating point: M12 and M2 are nfet_01v8_lvt and M13, M3 and the p input pair pfet_01v8_lvt (``src/gribo/ota.py``), and the ``op`` bench prints ``headroom_mv`` at all nine points (OTA datasheet, section 4.1, from ``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). The gain row waits for the ``ac`` bench (``ota:spec:dc_gain``).
   * - R2
     - The auxiliary offset leaks into the input offset.
     - An auxiliary offset of about 5 mV sigma appears as about 22 mV at node X (gmbs/gm of 0.23). With M1 at 100 mV drain-source, its output conductance turns this into about 8 mV of input 3 sigma at 27 C, over the limit of ``input_offset``.
     - high
     - The offset budget counts the auxiliary path and holds its term under 0.5 mV. M1 and M4 are kept 150 mV above saturation.
     - The budget part is covered. ``gribo size ota`` prints every offset term at tt 27 C, with each pair's sigma from the kit's matching constants and geometry factors (``gribo.matching``, second route in ``tests/test_matching.py``), and fails when both auxiliary terms together exceed 0.5 mV of input-referred 3 sigma. They are 0.39 and 0.30 mV (0.49 mV together) and the total is 4.5 mV (OTA datasheet, section 3.6, from ``gribo size ota`` in ``make test`` at commit 652e7e7). M1 and M4 keep at least 157 and 205 mV above saturation at the nine points. The first sizing, with 1 um M1 and M4, 4/0.5 um boost devices and 0.5 um input pairs, had 3.1 mV of auxiliary term and 9.5 mV in all. The ``input_offset`` row over 40 samples waits for the ``offset`` bench (``ota:spec:input_offset``).
   * - R3
     - The quarter-width boost fault may not fail the gain row.
     - If the replicas are cut as well, the boost gmbs falls from 24.4 to 15.5 uS (about 4 dB), and a design with more gain margin still meets the gain row.
     - medium
     - The fault patches only the boost devices' own key. Its effect is to be predicted by a hand calculation and simulated on the patched schematic at all nine points, and a second failing row gets its own entry.
     - Not covered yet (``gribo:faults:boost_quarter_width``). The hand prediction and the patched run will be entered in this table with the ``ac`` bench, and a miss stays listed.
   * - R4
     - The checker rejects correct cells.
     - Cascode-mirror drains and OTA folding nodes are unlabelled internal nets. Dummies that share a diffusion are neither dummies nor members of a group.
     - medium
     - A groups file lists internal nets under plain labels, names the dummies' net and names each ring with the groups it encloses.
     - The pair and both mirrors write ``build/tcl/CELL.groups.json`` naming the groups by drain net, the dummies' net (``source``), the internal nets and the ring with the groups it encloses (``tests/test_tcl.py``, ``tests/test_mirror.py``). The cascode mirrors label ``mid_in`` and ``mid_out`` in plain text and not as ports (``tests/test_mirror.py`` reads the Tcl). In ``make test`` at commit cdc1ce5 (``.ci/run`` on a fresh clone), ``tests/test_wiring.py`` found both nets by name in the netlists that ``signoff extract`` wrote from the built cells of every cascode size, so the labels survive extraction. ``make check`` runs ``gribo check`` on the GDS and groups file of every cell of the size table in ``make test``, and every one of the 24 cells and the 27 off-table sizes of ``make probe`` passes it, the cascode mirrors with their internal nets and every cell with its dummies assigned (datasheet, section 7.2). The checker's own cases, including a dummy on the wrong net and a net with no label, are in ``tests/test_check.py``.
   * - R5
     - Moving one finger in the GDS breaks the device or changes nothing.
     - A 1 um move lands poly on a contact. Moving a device cell under fixed routing keeps its connectivity.
     - medium
     - The off-centroid copy is an ABAB patch to the pair generator, rebuilt.
     - The ``[[fault]]`` entry ``pair_off_centroid`` applies ``tests/faults/pair_abab.patch``, rebuilds ``pair_medium`` and runs ``make check``, which prints "set pair is off centroid: A and B lie 2270.0 nm apart in x", the figure predicted from the unit places before the run. Signoff reports it caught in ``make test`` and in the release run. ``drc`` and ``lvs`` pass on the rebuilt copy, so only the centroid moved (datasheet, section 7.4).
   * - R6
     - The ring fault on a ``GuardRing`` cell is judged by nothing, and a ring cell without a device fails LVS.
     - ``GuardRing`` cells held no device and no group.
     - medium
     - Each ``GuardRing`` cell encloses one transistor. The ring fault damages the built ``pair_medium`` GDS.
     - Covered for the cells: ``guard_small``, ``guard_medium`` and ``guard_large`` each enclose one transistor, name it in their groups file and pass DRC, LVS and extraction in ``make test``. The ``[[fault]]`` entry ``pair_open_ring`` runs ``tests/faults/open_ring.py`` on the built ``pair_medium`` GDS and then ``make check``, which prints "ring ring on net body is open: its tap has 0 holes, not one", as predicted. Signoff reports it caught in ``make test`` and in the release run. ``lvs`` still passes on the cut GDS, so the checker alone catches it (datasheet, section 7.4). The ring check itself is tested on drawn cells with a gap of one grid step and with a gate outside the hole (``tests/test_check.py``).
   * - R7
     - LVS references from xschem carry no ``.subckt`` card and the wrong width.
     - xschem writes the top level as a comment. W in the symbol is the total over nf, while Magic's ``w`` is one finger.
     - medium
     - The top level is netlisted as a subcircuit renamed for each size. ``devices.py`` passes W/nf and refuses off-grid fingers.
     - Covered for every primitive by ``tests/test_netlist.py`` (a real card named after each size, sizes as numbers), ``tests/test_devices.py`` (W/nf, off-grid and undersized fingers refused) and ``lvs``, which compares device sizes, passing on every cell of the size table in ``make test``.
   * - R8
     - The forward-bias row can pass on a bad script.
     - A script that parses no devices prints 0. Swapped source and drain read -100 mV for a +100 mV boost bias, and a pfet sign error hides 350 mV.
     - high
     - Both diffusion terminals are judged, and the boost devices are found by their body net. The script fails on no devices or a wrong count.
     - Covered on the schematic. ``gribo.opbench`` judges both diffusion terminals from node voltages, finds the boost devices by their body nets, and fails on no device, a device count other than the schematic's 87, a missing value or a garbled netlist. ``tests/test_opbench.py`` holds an nfet body 350 mV above its source, a pfet source 350 mV above its well, both with source and drain swapped, a reverse-biased case, the hierarchical and flat forms of one netlist, and one comparison with ngspice's own ``@m...[vbs]``, within 1.2 uV. ``junction_forward_bias`` is met at the nine points, 93 to 142 mV (``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). After extraction it waits for the layout (``ota:spec:junction_forward_bias``).
   * - R9
     - Rail-to-rail input is never exercised.
     - Every row runs at vcm, and ``icmr`` and ``settle`` had no row, so signoff never runs them and a dead p pair passes.
     - high
     - Binding rows ``input_range_low`` and ``input_range_high`` and the stretch row ``settling_time`` are added. The halved input device of the fault is in the n pair.
     - Not covered yet (``ota:spec:input_range_low``, ``ota:spec:input_range_high``, ``gribo:faults:input_half_width``, ``gribo:stretch:settling_time``). The design review puts the offset of the fault at about 23 mV times the n pair's share of Gm.
   * - R10
     - Stretch rows in the pending list fail CI, and no release could be cut.
     - A stretch row yields no item, so signoff reports that nothing fails under the pending row. OTA rows block release 0.1.
     - medium
     - The pending list holds binding rows, views, cells and faults, and ``gribo:stretch:`` rows only while their bench is missing. A release scope is completed by ``signoff run --release`` on its configurations, and a tag waits for an empty list.
     - Covered for the list. ``signoff/pending`` holds only such rows, and ``make test`` prints it. Release 0.1's scope holds no pending row, and ``signoff run --release signoff/primitives.toml`` ended with ``SIGNOFF PASS`` (datasheet, section 8). No tag is cut while the list holds the rows of later releases.
   * - R11
     - The 1.2 V table is out of reach for this topology.
     - 2 V_T + 4 V_DS,sat is 1.33 V at tt and 1.65 V at ss -40 C, so at 1.2 V neither input pair conducts.
     - low
     - None in this topology. The 1.2 V rows stay stretch rows and are printed, a bulk-driven 1.2 V variant is later work, and ss -40 C at 1.2 V joins the crossing run.
     - Not covered yet (``gribo:runs:crossings``, ``gribo:stretch:dc_gain_1v2`` and the eight other ``_1v2`` rows).
   * - R12
     - CI time was underestimated.
     - An operating point of a 400-transistor netlist with mismatch costs about 1.7 s, so the ``ota`` configuration needs about 35 to 40 minutes of processor time.
     - low
     - The budget was corrected to about 25 minutes of wall time on 2 cores.
     - Covered from release 0.1 on by the CI wall time of section 3, recorded at each landing.

1.2 Second review
-----------------

The three cases of the second review are listed in the following table. Section 2 gives the run or arithmetic that confirmed each of them and the rule that binds its part.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 7 20 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R13
     - Internal loops can oscillate while every binding row passes.
     - A boost loop with right-half-plane poles near 200 MHz at ff -40 C leaves the DC and AC rows intact and ``pm_deg`` above 55. Only the stretch ``settle`` bench runs a transient.
     - high
     - Every boost and replica loop is probed (section 2.1). ``settle`` prints the ringing.
     - Partly covered. The ``startup`` rows catch an inner loop that oscillates after a kick, a supply ramp or a loss of the reference, and hold at the nine points on the schematic (OTA datasheet, section 4.4, from ``signoff run signoff/ota.toml`` in ``make test`` at commit 7971777). The inner loops' margins are not probed yet (``gribo:bench:internal_loops``), and a planted unstable boost loop must fail the ``loop`` bench.
   * - R14
     - M1 cannot hold both the 100 mV body bias and its saturation margin.
     - M1 is in triode at 100 mV drain-source at 27 C and 125 C, and with its margin node X forward-biases M11n past the junction limit (section 2.2).
     - high
     - The boost sources are lifted by a replica-tracked MOS drop, and the gates of M12 and M13 move with it (section 2.2).
     - The case is confirmed by the run of section 2.2. The fix is covered on the schematic. The lift drops are differences of two gate-source voltages that track the saturation voltage of M1 and M4 (OTA datasheet, section 3.2). ``gribo size ota`` prints V_DS, V_DS,sat and body bias of M1, M4, M11n, M14p, M12 and M13 at the nine points and fails when M1 or M4 comes within 150 mV of saturation (``tests/test_otasize.py``). The ``op`` bench's ``headroom_mv`` and ``vbs_forward_mv`` are printed at nine points (OTA datasheet, section 4.1, from ``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7).
   * - R15
     - The input-range bench passes a dead zone inside the range.
     - A gain of 62 dB at 0.3 V, 50 dB at 1.0 V and 62 dB at 1.5 V prints 0.3 V and 1.5 V, and both rows pass.
     - high
     - ``icmr`` sweeps outwards from vcm (section 2.3).
     - Not covered yet (``gribo:bench:icmr_outward_sweep``). The bench script's test on a gain table with a dip inside the range comes with the bench.

1.3 Review of the lifted sources
--------------------------------

The findings on the lifted boost sources of R14 are listed in the following table. The reviewer built the lifted half circuit with the kit's models at tt, ss and ff and at -40, 27 and 125 C.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 7 20 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R16
     - The lift moves neither X nor Y, so the body bias is not held.
     - With the replica cascode gate held at analog ground, X and Y are the same with and without the lift. At ff 125 C M14p is 373 mV forward, and at ss -40 C M4 has 13 mV of margin and M14p is in triode.
     - high
     - The replica loop compares the replica's X with the lift node plus 100 mV and sets V_Nrepl (V_Prepl).
     - Covered on the schematic. Each replica loop compares the replica's X (Y) with a target node made like the lift, about 100 mV away from it. ``boost_n_vbs_mv`` reads 60 to 115 mV and ``boost_p_vsb_mv`` 93 to 142 mV at the nine points, inside both stretch rows, and ``junction_forward_bias`` is met (``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). After extraction it waits for the layout (``ota:spec:junction_forward_bias``).
   * - R17
     - The top of the swing is cut at ff 125 C.
     - Y at 1.28 V and M3's V_DS,sat of 0.18 V put M3 in triode above 1.09 V, with 5.6 dB of gain lost at 1.0 Vpp.
     - high
     - Y is held at vdd minus the lift minus 100 mV by the loop of R16.
     - Covered on the schematic: Y sits 93 to 142 mV under ``lift_p``, and ``output_swing`` is met at the nine points, 1.06 to 1.41 V (``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). After extraction it waits for the layout (``ota:spec:output_swing``).
   * - R18
     - The lift drifts with temperature, and a fixed gate shift of M12 does not follow it.
     - A triode drop goes from 90 mV (ff -40 C) to 242 mV (ss 125 C), and M11n's margin falls to -91 mV at ss 125 C.
     - high
     - The gates of M12 and M13 are taken from the lift node plus a replica V_GS, and the margins are checked at all nine points.
     - Covered on the schematic. The first sizing had the gates of M12 and M13 at ``vcm``. An exploratory schematic run of it, not committed, put M14p 32 to 166 mV into triode at 27 and 125 C, and at -40 C the p replica loop settled with V_Prepl within 0.14 V of ground. With the p-side devices widened the tables still gave M11n -36 mV of margin at ss 125 C. The gates were moved to the lift nodes through a diode of the same type at a higher density. ``gribo size ota`` prints the margins both ways at the nine points: from the lift M11n keeps 79 to 109 mV and M14p 67 to 78 mV, and with the final sizes at ``vcm`` M11n would keep only 18 mV at ss 125 C (OTA datasheet, section 3.4, from ``gribo size ota`` in ``make test`` at commit 652e7e7). The ``op`` bench's ``headroom_mv`` is printed at nine points.
   * - R19
     - A drop for each boost device degenerates it.
     - A (gm + gmbs) R_drop of 1.9 to 5.5 costs 4.5 to 7.8 dB of boost.
     - medium
     - One drop is shared by the two halves of each side, a virtual ground for the differential body signal. The gain expression gains a degeneration term for the common-mode path.
     - Not covered yet (``gribo:study:gain_expression``). The gain expression must agree with simulation at tt within its stated tolerance.
   * - R20
     - The plan's own numbers break its 150 mV margin rule at 125 C.
     - X near 250 mV against 157 mV of V_DS,sat leaves 93 mV.
     - medium
     - X is set to at least about 310 mV when hot, and the low end of the swing is checked again.
     - Covered on the schematic. X is predicted at 0.23 to 0.34 V at the nine points, with M1 at least 157 mV above saturation (OTA datasheet, section 3.4, from ``gribo size ota`` in ``make test`` at commit 652e7e7), and ``output_swing`` is met at the nine points (``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). After extraction it waits for the layout (``ota:spec:output_swing``).
   * - R21
     - One loop goes unprobed.
     - Each replica holds a boost loop nested in its own loop, so there are ten loops, not eight.
     - high
     - Every probe point is named, and the ``loop`` bench fails when fewer are probed.
     - Not covered yet (``gribo:bench:internal_loops``). The count check goes into the ``loop`` bench's tests.

1.4 Review of the OTA work items
--------------------------------

A fourth round read the OTA work items (gm/ID tables, sizing and schematic, AC and loop benches) against the locked specification and the plan. R22 to R26 rest on short ngspice runs with the kit's models. R27 to R29 rest on a schematic study of the whole OTA, biased entirely on chip and run at the nine points, which is kept outside the project. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 7 20 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R22
     - A plain deck cannot break a loop inside the block.
     - Because signoff puts in its own ``gribo_ota`` and discards the one in the deck, a deck can drive a net inside the block but cannot split it. Neither the body of M11n nor the output of the common-mode amplifier can be probed, and a loop count printed by the deck is a constant.
     - high
     - ``loop`` is a ``command`` bench. Its script copies ``$SIGNOFF_NETLIST`` with probes inserted, opening every loop at a device terminal that it locates by net name, and prints ``loop_count``, how many loops it opened and measured.
     - Not covered yet (``gribo:bench:internal_loops``, ``ota:spec:cm_phase_margin``). The script's tests come with the ``loop`` bench. With every probe at zero the operating point must stay within 1 uV, every probed loop must show more than 20 dB of low-frequency gain, and a netlist missing one break net must fail.
   * - R23
     - A single probe in one half of a symmetric pair reads the loop wrongly in both directions.
     - A model of a fully differential unity-gain loop, probed in the wire from outp to inn alone, reads a flat -0.18 dB and never crosses, which fails a sound loop. The two boost loops on ``lift_n`` show 70 degrees each when probed one side at a time, while their differential mode has 41 degrees.
     - high
     - Each symmetric pair is probed by two probes, driven first in antiphase and then in phase. This applies to the two feedback wires (differential mode only), to both bodies of M11n and to both bodies of M14p. The common-mode loop is broken in its own path. The ten loops are the main differential loop, the common-mode loop, the n and p boost pairs in their differential and common modes, the two replica loops and the boost loop nested in each replica.
     - Covered for the main loop on the schematic. The ``loop`` bench probes both feedback wires in antiphase and judges every unity crossing, and ``phase_margin`` holds at the nine points, with 63.8 to 67.9 degrees at one crossing (OTA datasheet, section 4.3, from ``signoff run signoff/ota.toml`` in ``make test`` at commit 7971777). Its margin is held within 1 degree of an open-loop run loaded by a biased copy at tt 27 C (``tests/test_ota_stability.py``). The boost pairs and the common-mode loop are not probed yet (``gribo:bench:internal_loops``, ``ota:spec:cm_phase_margin``).
   * - R24
     - The start-up check comes before compensation, and nothing judges start-up once the loops are compensated.
     - A supply ramp can ring past 10 mV while the boost loops are uncompensated, and the capacitors fitted later are never checked again. The check had no bench, no figure and no row.
     - high
     - The sizing step checks only the operating point. After compensation a ``startup`` bench prints ``err_mv``, and the project row ``startup_error`` holds it to at most 10 mV at nine points.
     - Covered on the schematic. The ``startup`` bench prints ``err_mv`` at the end of a supply ramp from 0 V, ``kick_mv`` and ``down_mv`` after a kick and a loss of the reference, and the stillness of each. ``startup_error``, ``kick_error``, ``power_down_error`` and the three stillness rows hold at the nine points (OTA datasheet, section 4.4, from ``signoff run signoff/ota.toml`` in ``make test`` at commit 7971777), and after extraction they wait for the layout. At sf -40 C, outside the table, the ramp ends in a limit cycle, a listed miss in ``tests/test_ota_stability.py``.
   * - R25
     - The DC path of the ``ac`` bench pins the input common mode that ``icmr`` sweeps.
     - The DC feedback from output to input forces the input common mode to equal the output common mode. Stepping the source then moves nothing, and a dead p pair passes both input-range rows. A gain taken at 1 Hz, inside the bandwidth of that path, measures only the feedback factor.
     - high
     - Only the low-passed differential output is fed back, and the input common mode is set by its own source ``vicm``. The gain is v(outp,outn)/v(inp,inn) taken at the pins.
     - Not covered yet (``gribo:bench:icmr_outward_sweep``, ``ota:spec:dc_gain``, ``ota:spec:input_range_low``, ``ota:spec:input_range_high`` and their ``/schematic`` rows). The ``ac`` bench will print how far the input common mode it reached lies from ``vicm`` (``vicm_error_mv``) and fail beyond 1 mV.
   * - R26
     - The body-bias range of the gm/ID grid does not reach the input pairs at the ends of the input range.
     - With its gate at 1.5 V and its body at vss, an nfet_01v8_lvt is reverse-biased by 0.76 to 0.88 V, and a pfet_01v8_lvt with its gate at 0.3 V by 0.66 to 1.04 V. The grid stopped at -600 mV, and at +200 mV forward, short of the 300 mV limit of ``junction_forward_bias``.
     - low
     - The grid covers -1.2 V to +300 mV of body bias, with 50 mV steps between -100 and +300 mV.
     - The gm/ID sweep runs body bias from -1.2 V to +300 mV, and ``gribo gmid-check`` finds the threshold falling and gmbs/gm rising with forward bias over that whole axis for the four devices (``make gmid`` in ``make test`` at commit 09d133d, OTA datasheet, sections 2.1 and 2.3). ``gribo size ota`` reads both input pairs at the ends of the input range inside the table at the nine points, with the n pair's body 0.76 to 0.88 V reverse-biased at 1.5 V and the p pair's 0.65 to 1.03 V at 0.3 V, and fails with the axis named where a query leaves it (``gribo size ota`` in ``make test`` at commit 652e7e7).
   * - R27
     - The swing row, not gain or phase margin, binds when hot.
     - The study of the whole OTA, biased entirely on chip (102 transistors, 8 MIM capacitors), met every other binding row at nine points (110 to 117 dB, 76 to 108 MHz, 69 to 71 degrees, 228 to 239 uA), but its swing at 1 dB gain loss was 0.50 to 1.21 Vpp, below 1.0 Vpp at seven points. The gain is lost because gds/gm of each cascode curves with its drain voltage, by 1.8 to 2.7 per V squared about 0.6 V from its folding node at 125 C, while 1 dB of loss at 0.25 V a side allows about 1.95. Neither equal output conductance on both sides (0.45 Vpp) nor longer cascodes (0.50 Vpp) helped. Wider cascodes at low saturation voltage, with X and Y further apart, gave 0.80 Vpp. The study reached 1.07 to 1.33 Vpp only once the output common mode was held within a few tens of mV of the centre of the cascodes' headroom at every point. Its on-chip common-mode feedback let it spread over 80 mV at 125 C, which by itself cost 0.2 to 0.3 Vpp.
     - high
     - The sizing budgets the swing before anything else. The cascodes are given a low saturation voltage, X and Y are spread as far as the margins of M1, M4 and the lift sources permit, and the output common mode is placed at the centre of the headroom. The common-mode loop keeps it within about 20 mV (an integrating stage, or the whole folding source under feedback). How much of the 150 mV margin of M1 and M4 (R2, R20) is given up for swing is decided in the sizing code, and any margin below it is accepted only if the auxiliary offset term of the budget stays under 0.5 mV.
     - Covered on the schematic. The swing was budgeted first: M3 in 10 um fingers, X and Y held by the replica targets as far apart as the 150 mV margins of M1 and M4 allow, the output common mode within 6.4 mV of ``vcm``, and M1, M4 and the input pairs lengthened. ``output_swing`` is met at the nine points, 1.06 V at ss 125 C to 1.41 V at ff -40 C (``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). The first sizing reached 0.77 V at ff 125 C. ``gribo size ota`` prints the gain loss at 0.25 V each side at the nine points, but its swing prediction misses the bench by more than 15 % (P9). After extraction the row waits for the layout (``ota:spec:output_swing``).
   * - R28
     - A nested boost loop shows no loop gain while its replica loop is closed.
     - In the same study the boost loops nested inside the two replica loops showed about -70 dB of low-frequency loop gain while the replica loop was closed, and fail the 20 dB check of R22.
     - medium
     - Each loop is measured while every loop enclosing it is held open at its operating point (closed at DC only).
     - Not covered yet (``gribo:bench:internal_loops``). The ``loop`` script's test that every probed loop, nested ones included, shows more than 20 dB comes with the bench.
   * - R29
     - The output common mode drifts away from ``vcm``, and the swing pays for it.
     - In the same study a degenerated sense, used for 0.4 V of linear range, cut the gain of the common-mode loop, and the output common mode ranged from 0.85 to 0.96 V across the nine points.
     - high
     - The common-mode loop is given enough gain by one of the two means of R27. The project row ``output_cm_error`` limits the error to at most 20 mV at nine points.
     - Covered on the schematic. Two gate-loaded sense pairs return their ``vcm`` halves to a diode that all of M4 mirrors, and a second diode balances their drains. ``output_cm_error`` (``op.vocm_error_mv``, at most 20 mV) is met at the nine points, -6.4 to -0.7 mV (``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7). After extraction it waits for the layout (``ota:spec:output_cm_error``).

1.5 Findings of the project's own runs
--------------------------------------

The findings below came from trying the library as a user would and from its own runs, not from the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 7 20 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - P1
     - Short-gate pairs are shorted.
     - A pair of nfet_01v8 at L = 0.15 um built DRC-clean, and LVS found ``inp``, ``inn``, ``outp``, ``outn`` and ``source`` shorted. Below L = 0.26 um the kit's generator puts every other poly contact under the diffusion, where the straps run.
     - high
     - A short-gate unit is drawn one finger a generator call, each finger keeping the unit's stripe nets. A device cell with a gate contact under its diffusion is refused.
     - ``pair_short`` passes DRC, LVS, extraction and ``pair_systematic_offset`` in ``make test``. ``tests/test_tcl.py`` reads the drawn Tcl back with the generator's own cells at L = 0.15 um: every gate contact reaches only its own gate rail, a strap planted onto one is seen, and the two-finger cell is refused.
   * - P2
     - A cell's primitive was taken from its name.
     - A cell named ``input_pair`` failed with "no reference schematic for cell input_pair (input, n-channel)".
     - medium
     - Every entry of ``layout/sizes.toml`` has a ``primitive`` key, which the netlister and ``gribo layout`` read, and an unknown one is refused.
     - ``tests/test_netlist.py`` (any cell name, a missing, unknown or stray key, an isolated-well kind missing, unknown or of the wrong polarity) and ``tests/test_build.py``.
   * - P3
     - A length or finger width off the generator's 10 nm grid is redrawn.
     - L = 0.255 um on the 5 nm grid was drawn 0.26 um by the generator, and LVS failed on the size.
     - medium
     - Finger widths and lengths off the 10 nm grid are refused, and so is a finger over 28 um both wide and long, which the generator would narrow to 29 um.
     - ``tests/test_devices.py`` (0.255 and 0.26 um, 0.425 and 0.43 um fingers, 28.01 um by 28.01 um), and ``make probe``, which runs DRC, LVS and extraction on sixteen sizes that no cell uses.
   * - P4
     - The pair had no latch-up check.
     - Only ``GuardRing`` refused a device over 15 um from its ring's contacts, so a pair of very wide fingers could be drawn against rule LU.2.
     - medium
     - The pair and the guard ring draw their ring by one function, which holds the limit.
     - ``tests/test_tcl.py`` (a pair of 40 um high diffusion refused, 20 um drawn) and ``tests/test_wells.py`` (the limit at 27.99 and 28 um of square diffusion).
   * - P5
     - The ``tub`` bench lost its operating point after extraction.
     - With a loop gain of 1e9 V/A the operating point of the extracted cells did not converge at tt 125 C. The transient fallback left five of six figures between -7.9e7 and -25.
     - high
     - The loop gain is 1e7 V/A, which leaves a current error under 1 % of the 6 uA.
     - ``tub_body_transconductance`` on the extracted cells at all nine points in ``make test``, and the agreement with the schematic's gmbs/gm at tt and 27 C (``tests/test_tub_bench.py``).
   * - P6
     - Matched nets carried unequal wiring.
     - The rails were stacked, so ``outp`` and ``inp`` lay nearer the row than ``outn`` and ``inn``. The extracted ``pair_medium`` of commit caae146 carried 5.686 fF on ``outp`` against 4.617 fF on ``outn``, and 3.718 fF on ``inp`` against 3.972 fF on ``inn``.
     - medium
     - Matched rails cross at the middle of every row, every unit has sources at both ends so that its neighbours are alike, and the straps of matched nets change places between the two ends. The reference net of a simple mirror is also its gate, so its wiring is not compared with the output's.
     - ``tests/test_wiring.py`` in ``make test``, at most 5 % on every matched pair of every pair and cascode mirror cell (``pair_short`` gates at 4.71 % are the closest), and the pair offsets of ``pair_systematic_offset``.
   * - P7
     - The p-channel cascode mirror leaves saturation when hot, and its row could not see it.
     - The bench set the cascode gate a fixed 0.40 V from ``in``, and held ``out`` at the voltage of ``in``, so both branches left saturation alike. On the schematic of ``cascode_pfet_medium`` (pfet_01v8_lvt, 8/1, 10 uA) the cascode kept -108 mV at tt 125 C and -195 mV at ff 125 C while ``cascode_mirror_ratio_error`` read under 0.07 %.
     - high
     - Each cascode gate comes from a diode-connected device of the cell's kind that tracks the threshold (datasheet, section 5.3), and the error is also measured 0.4 V from the cell's own rail and at mid-supply. The input side obeys V_GS1 = V_DS1 + V_DS3, so both margins reach 100 mV only where the threshold exceeds V_DSAT3 + 200 mV, which pfet_01v8_lvt misses at 125 C at any width. ``cascode_pfet_medium`` stays as drawn and fails, and ``cascode_pfet_std`` (pfet_01v8, 16/1) was added, which meets the row. The n-channel cells as drawn could not keep the output cascode saturated 0.4 V from vss (-3.0 % at ff 125 C), so they were widened four times at the same currents.
     - ``cascode_mirror_ratio_error`` at nine points with three outputs a cell in ``make test``, and the margin test at nine points on every cell (``tests/test_mirror_bench.py``). ``cascode_pfet_medium`` misses both and is listed in ``signoff/pending`` (``primitives:spec:cascode_mirror_ratio_error``, ``gribo:margin:cascode_pfet_medium``). The prediction at ff 125 C and the runs are in the datasheet, section 5.5.
   * - P8
     - A false root of the operating point read as a met ratio.
     - With its bias at 4 times its current density, the extracted ``cascode_pfet_medium`` at ss -40 C solved with ``in`` of all three copies outside the rails (-141 V in the copy at mid-supply). The copies held 0.4 V from vdd and at mid-supply read -49.7 % and -47.3 %, and the copy held at ``in`` read -0.002 %, a pass.
     - high
     - The ``cascode`` and ``mirror`` benches void their run when any ``in`` lies outside the rails. The p-channel bias of ``cascode_pfet_medium`` is 3 times its density, where every point solves.
     - ``tests/test_mirror_bench.py`` forces ``in`` of one copy to -1 mV and vdd + 1 mV, which void the run, and to +1 mV and vdd - 1 mV, which are read.
   * - P9
     - The sizing's predictions of the p side and of the swing miss the schematic.
     - At tt 27 C the tables put Y 51 mV under the schematic and the p body bias 64 mV over it, against 30 mV allowed. The predicted swing is 0.30 to 0.50 V at the nine points against 1.06 to 1.41 V on the schematic, against 15 % allowed. The p-channel diodes of the lift and target generators are single fingers of 0.8 to 2.6 um, and M3 is drawn in 10 um fingers, while the tables hold 2 um fingers only. The tables' M3 shows about twice the rise of gds/gm near saturation that the drawn M3 shows.
     - medium
     - None yet. The swing row is judged by the ``swing`` bench alone, and ``gribo size ota`` lists its predicted swing as a known miss while ``ota:spec:output_swing`` is open. A sweep of the tables at the drawn finger widths is not built.
     - ``tests/test_otasize.py`` keeps the checks of Y and of the p body bias as listed misses (strict xfail), and holds the current, X and the n body bias within their limits against one operating point of the schematic. The swing comparison is printed in the OTA datasheet, section 4.5.
   * - P10
     - The ``swing`` bench reads a swing where the OTA has no gain.
     - At 1.2 V the gain at zero output is -6.4 to 7.2 dB at four points, and the bench prints 0.02 to 2.30 V there. Each output stays inside the rails, so a differential swing of up to twice the supply is possible, and the figure follows the row's definition. Only the stretch row ``output_swing_1v2`` reads these points, and only ``dc_gain_1v2`` would show that the OTA has no gain there.
     - low
     - None for the definition. The ``ac`` bench of the next step measures ``dc_gain_1v2``. The bench now also voids a point that the servo reaches only with an input beyond the rails, a case that these points do not reach.
     - ``tests/test_swing_bench.py`` holds the rail check: a stand-in with a gain of 0.45 is read and one of 0.33 voids the run, and an input beyond the rails at zero output voids it too. The 1.2 V figures are from ``signoff run signoff/ota.toml`` in ``make test`` at commit 652e7e7.
   * - P11
     - The OTA oscillated in feedback at every corner.
     - The n auxiliary amplifiers' loops crossed above the main loop uncompensated.
     - high
     - An nfet_01v8_lvt capacitor, 8/2 um, on each gate of M2.
     - ``loop`` and ``startup`` rows at nine points.

1.6 Review of release 0.1
-------------------------

The review of release 0.1 ran cases outside the project on the primitives and on ``gribo check``. Its findings other than P7 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 17 24 7 20 27

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - V1
     - The checker's report misled where its verdict was right.
     - A set whose group lost every device read "one group, no distance" and had no largest-distance line. A ring's hole count took only assigned gates, so a gate that fell out of every group was never tested against the hole. Counts read "1 devices" and "1 errors".
     - low
     - The set's line names the group with no device and the largest-distance line says that the distance is not measured. The ring's line counts its groups' gates and the unassigned gates in its hole, and each unassigned gate is placed against every ring. Counts agree in number. No verdict changed.
     - ``tests/test_check.py``, a case for each line.
   * - V2
     - ``make check`` took whatever groups files lay in the build.
     - A groups file left by a cell removed from the table was checked and could pass unseen, and a cell whose build wrote no groups file was not missed.
     - medium
     - ``make check`` checks exactly the cells of its size table (``gribo.checkall``), and fails on a groups file that no cell of the table owns and on a cell with none.
     - ``tests/test_checkall.py`` (stale, missing and foreign groups files, missing and garbled tables), and ``make check`` and ``make probe`` in ``make test``.
   * - V3
     - The cross-coupled quad was refused.
     - A pair of nfet_01v8_lvt, 6/1.5, 4 fingers, 2 rows was refused with "use a multiple of 8", and a 1:1 cascode mirror of nfet_01v8_lvt, 1.68/2, 4 fingers, 2 rows with "1 units of R and 1 of O are both odd, so no row order shares one centroid". Both have a common centroid in AB over BA.
     - medium
     - Odd counts in a row are drawn in pairs of rows, the second reversed (datasheet, sections 1.5 and 4). Odd counts in one row or in an odd number of rows, which have no common centroid, are refused with a message that says so.
     - ``tests/test_mirror.py`` and ``tests/test_tcl.py``, and ``p_quad``, ``m_quad`` and ``c_quad`` of ``make probe`` through ``drc``, ``lvs``, ``pex`` and ``gribo check``. The centroids of ``p_quad`` were predicted from its Tcl by arithmetic before its first check (datasheet, section 1.5).
   * - V4
     - ``gribo netlist`` took its cells by an option where ``gribo layout`` takes them as arguments.
     - ``gribo netlist pair_small`` was refused.
     - low
     - Cells are arguments of both commands, all by default.
     - ``tests/test_netlist.py``.
   * - V5
     - The pair's docstrings described a source in the middle of each unit.
     - The drawing, the groups file and the datasheet put a source at both ends.
     - low
     - The docstrings say what is drawn.
     - None, since no test reads a docstring.

2 Second review cases
=====================

The three cases of the second review (R13 to R15) were raised against the plan from reading alone. Each was checked with the shortest run that shows it, or by arithmetic where the part is not built. The rules below bind the parts when they are built, and each case has its own row in ``signoff/pending`` until then.

2.1 Internal loops can oscillate while every binding row passes
---------------------------------------------------------------

As first planned, the ``loop`` bench probed only the outer differential loop and the common-mode loop. A boost loop (auxiliary amplifier, cascode, node X back to the body) or a replica loop with right-half-plane poles would leave the DC and AC rows unaffected, and only the stretch ``settle`` bench runs a transient. The case holds for the plan. No OTA exists yet, so nothing was simulated.

Rule for the ``loop`` bench: the ten loops (R21, R23) are probed at all nine points, each symmetric pair by two probes and each loop with every loop around it held open (R28). The bench fails when any of them has less than 45 degrees of phase margin, no crossing or a right-half-plane pole, and when fewer loops are probed. Pending row ``gribo:bench:internal_loops``.

2.2 M1 cannot hold both the body bias and its saturation margin
---------------------------------------------------------------

The body of M11n is node X, the drain of M1. With M11n's source on the rail, the replica's 100 mV body bias sets M1's drain-source voltage to 100 mV, while the offset budget keeps M1 150 mV above saturation. The run ``ngspice -b benches/review/m1_saturation.sp`` (nfet_01v8, W/L = 20/1, 40 uA, tt) gives the saturation voltages in the following table.

+-------------+---------+----------+---------------------+
| Temperature | V_GS    | V_DS,sat | X for 150 mV margin |
+=============+=========+==========+=====================+
| -40 C       | 0.731 V | 99 mV    | 249 mV              |
+-------------+---------+----------+---------------------+
| 27 C        | 0.699 V | 124 mV   | 274 mV              |
+-------------+---------+----------+---------------------+
| 125 C       | 0.659 V | 157 mV   | 307 mV              |
+-------------+---------+----------+---------------------+

At 100 mV M1 is in triode at 27 C and 125 C, and at the margin node X would forward-bias M11n by up to 307 mV, over the 300 mV limit of ``junction_forward_bias``. The case holds.

Rule for the OTA sizing: the sources of M11n and M14p are lifted off their rails by a replica-tracked drop of about 150 mV, shared by the two halves of each side (R19). The replica loop holds X at the lift node plus 100 mV (R16), the gates of M12 and M13 follow the lift node plus a replica V_GS (R18), and X stays at about 310 mV or more when hot (R20) unless the swing trade of R27 settles on a smaller margin. ``gribo size ota`` prints the drain-source voltage, saturation voltage and body-source bias of M1, M4, M11n and M14p at all nine points (R14).

2.3 The input-range bench passes a dead zone inside the range
-------------------------------------------------------------

``icmr`` prints the lowest and highest common modes at which the gain is 60 dB, but nothing requires 60 dB between them. A gap near the hand-over of the two pairs (about 1.0 V at ss -40 C) would pass both rows. The case holds for the plan. No OTA exists yet, so nothing was simulated.

Rule for the ``icmr`` bench: the sweep starts at vcm and steps outwards each way in steps of at most 50 mV, stops at the first point under 60 dB and prints the last passing value. The bench fails when the gain at vcm itself is under 60 dB. Its script is tested on a gain table with a dip inside the range, which must narrow the printed range. Pending row ``gribo:bench:icmr_outward_sweep``.

3 CI wall time
==============

The wall time of ``.ci/run`` at each landing is recorded in the following table.

+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| Landing                                     | Content                                                                                                                                                                                                         | Wall time                                            | Cores   |
+=============================================+=================================================================================================================================================================================================================+======================================================+=========+
| release 0.1, common-centroid pair           | pair cells through DRC, LVS, extraction and the pair row, unit tests                                                                                                                                            | 55 s (8 cores), 63 s (2 cores by ``taskset -c 0,1``) | 8 and 2 |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.1, guard rings and isolated wells | 15 cells through DRC, LVS, extraction, the pair and tub rows and three faults; 16 off-table sizes; unit tests (commit 0a55135)                                                                                  | 137 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.1, mirrors                        | 23 cells through DRC, LVS, extraction, the four rows and three faults; 24 off-table sizes; wiring balance; unit and bench tests (commit cdc1ce5)                                                                | 182 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.1, checker                        | as for the mirrors, with ``gribo check`` on 23 cells and 24 off-table sizes and five faults (commit 07e7411)                                                                                                    | 217 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.1, repairs                        | 24 cells, the cascode bench at three outputs, margins at nine points, 27 off-table sizes, make check by table (commit a4040e3)                                                                                  | 212 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.2, gm/ID tables                   | as for the repairs, with the gm/ID sweep of 36 runs (126 s), its second routes and the gmb/gm study's tests (commit 09d133d)                                                                                    | 344 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.2, OTA sizing and schematic       | as for the gm/ID tables, with ``gribo size ota``, the OTA's block netlist, the ``op`` and ``swing`` benches at nine points and at 1.2 V (the OTA's spec check 383 s) and the OTA's build tests (commit 652e7e7) | 799 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
| release 0.2, OTA compensation               | as for the OTA sizing and schematic, with the ``loop`` bench at nine points and at 1.2 V, the ``startup`` bench at nine points (the OTA's spec check 416 s) and their tests (commit 7971777)                    | 810 s (2 cores by ``taskset -c 0,1``)                | 2       |
+---------------------------------------------+-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------+------------------------------------------------------+---------+
