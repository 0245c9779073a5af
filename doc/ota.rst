===================
Gribo OTA Datasheet
===================

The OTA is a fully differential folded cascode with complementary input pairs, whose n-channel and p-channel cascodes are gain-boosted by auxiliary amplifiers that drive the bodies of the boost devices M11n (nfet_01v8_lvt in an isolated p-well) and M14p (pfet_01v8_lvt in its own n-well). Every bias is generated on chip from the reference current at ``ibias``. It is sized in code from gm/ID tables of the kit's four core devices.

1 Body transconductance of the boost devices
============================================

The boost that an auxiliary amplifier gives its cascode is its own gain times gmbs/gm of the boost device, and an offset of the auxiliary amplifier reaches node X divided by the same ratio. The ratio is therefore taken from the operating points of the kit's models, never from a textbook figure.

1.1 Bias
--------

The study biases each device as the ``tub_n_medium`` and ``tub_p_medium`` cells: W/L = 4/0.5 um in two fingers of 2 um, at 6 uA (the share of one boost device in the OTA), with V_DS = 0.75 V (drain at vdd/2, source lifted 0.15 V) and 0 or 100 mV of forward body bias. The sizing can use this bias as it stands. The operating points at tt and 27 C are listed in the following table.

.. include:: generated/ota_gmb_bias.rst

At this bias the n-channel devices sit in moderate inversion (gm/I_D near 18 /V) and the p-channel ones nearer strong inversion (gm/I_D of 9.5 to 11.3 /V).

1.2 Nine points
---------------

gmbs/gm at the study's bias, with 0 and +100 mV of forward body bias, is listed in the following table for every corner and temperature.

.. include:: generated/ota_gmb_points.rst

Over the nine points, 100 mV of forward bias raises the ratio by 3.8 to 7.1 %. The least figure of each boost device at +100 mV is 0.178 for nfet_01v8_lvt and 0.217 for pfet_01v8_lvt.

1.3 Body-effect fit and equation (1)
------------------------------------

*Cascode Bulk Driven Operational Amplifier with Improved Gain*, section II, gives gmb/gm = gamma / (2 sqrt(2 phi_F + V_BS)) as its equation (1). gamma and phi_F of each device are fitted to the table's V_T against body bias over the whole body axis (-1.2 V to +300 mV) at the study's bias, tt and 27 C, with V_T = V_T0 + gamma (sqrt(2 phi_F + s V) - sqrt(2 phi_F)). Here V is the forward bias, s = +1 reads the document's V_BS as written (body above source for an nfet), and s = -1 reads it as reverse bias. The fits under both readings and equation (1) at 0 and +100 mV are listed in the following table.

.. include:: generated/ota_gmb_fit.rst

The threshold supports the reverse reading. It fits the table to within 0.4 mV rms with gamma of 0.31 to 0.46 V^0.5 and phi_F of 0.33 to 0.42 V. Read as written, no phi_F up to the end of the search fits better than 11 mV rms, and gamma comes out negative.

Equation (1) with the fitted gamma and phi_F is set against the operating point in the following table, under both readings.

.. include:: generated/ota_gmb_readings.rst

At 0 mV both readings give the same figure, from 2.7 to 26.8 % above the operating point. The equation overstates the ratio at every bias, because the devices are in moderate inversion, where the surface potential is below 2 phi_F, and because the kit's threshold is not a single square root. At +100 mV the figure as written happens to land nearer the operating point for three of the four devices (-8.6 to +11.8 %, against +3.1 to +29.7 % read as reverse bias), but it moves the wrong way. As written, equation (1) falls by 5.5 to 6.9 % from 0 to +100 mV, while the operating point rises by 5.9 to 6.2 %. Read as reverse bias it rises by 6.6 to 8.7 %. The simulation therefore supports V_BS read as reverse bias (the textbook V_SB), and the document's sign is taken as a slip. gmbs/gm against body bias, with equation (1) drawn over it under both readings, is plotted for each device in the following figures.

.. figure:: figures/gmb_nfet_01v8_lvt.png

   gmbs/gm of nfet_01v8_lvt against forward body bias (written by ``doc/figures/charts.py`` from the tables of ``make gmid``, as its footer states)

.. figure:: figures/gmb_pfet_01v8_lvt.png

   gmbs/gm of pfet_01v8_lvt against forward body bias

.. figure:: figures/gmb_nfet_01v8.png

   gmbs/gm of nfet_01v8 against forward body bias

.. figure:: figures/gmb_pfet_01v8.png

   gmbs/gm of pfet_01v8 against forward body bias

1.4 Equation (2)
----------------

The document's equation (2) says that gmb exceeds gm for V_BS >= 2 phi_F - 0.25. Setting equation (1) to one gives 2 phi_F - gamma^2/4, so the document's constant holds for gamma = 1 V^0.5 only, two to three times the kit's. The bias at which gmb would reach gm is listed in the following table, from the document's form with the fitted phi_F and from equation (1) with the fitted gamma under both readings, beside the operating point at the bias that the as-written reading names.

.. include:: generated/ota_gmb_exceed.rst

Read as reverse bias, gmb would reach gm only at 627 to 777 mV of forward bias, and the document's own form gives 402 to 581 mV. Both lie beyond the 300 mV limit of ``junction_forward_bias``, where the junction conducts, so neither can be reached in this design. As written, gmb would reach gm at 627 to 777 mV of reverse bias, where the operating point reads 0.130 to 0.183. That reading is refuted. Within the table, gmbs/gm stays at or below 0.306.

1.5 Agreement with the tub bench
--------------------------------

The table's gmbs/gm at the bias of the ``tub`` bench (6 uA, V_DS = 0.75 V, +100 mV, each cell's own W and L) is set against the bench's ``gmb_ratio`` in the following table. ``tests/test_tub_bench.py`` holds every cell within 10 %.

.. include:: generated/ota_gmb_tub.rst

The medium and large cells agree within 0.05 %. The small cells differ by 5.5 and 6.1 %, because their fingers are 1 um wide, against the table's 2 um.

1.6 What the sizing takes from the study
----------------------------------------

The sizing uses the table's figures and not equation (1), and it takes the following from this section.

* The boost is computed with gmbs/gm of 0.178 for M11n and 0.217 for M14p, the least figures at +100 mV over the nine points.
* An auxiliary offset reaches node X multiplied by 1/(gmbs/gm), which is 5.6 for M11n. The estimate of design review R2 took 0.23 (4.3), so the n-side auxiliary term of the offset budget is about 30 % larger than that estimate.
* The boost devices are drawn with 2 um fingers, or the tables are swept again at the finger width that is drawn. The threshold of pfet_01v8_lvt at L = 0.5 um moves from 0.336 V at 1 um fingers to 0.428 V at 9 um (``ngspice -b benches/review/pfet_lvt_width.sp``, tt and 27 C).
* The threshold of pfet_01v8_lvt falls to 0.060 V at ff and 125 C with 2 um fingers (section 2.4), lower than the plan's 0.10 V. Every margin that rests on it is checked at that point.

2 gm/ID tables
==============

2.1 Sweep
---------

``gribo gmid`` sweeps nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt from the kit's ``sky130.lib.spice`` at tt, ss and ff and at -40, 27 and 125 C. Each device is one finger 2 um wide, inside the kit's 1 to 3 um bins at every length. Voltages are magnitudes for both kinds, and body bias is forward bias (body above source for an nfet, source above well for a pfet), so that no sign depends on the polarity. The axes are listed in the following table.

+----------------+----------------------------------------------------------------------------------+
| Axis           | Points                                                                           |
+================+==================================================================================+
| L              | 0.15, 0.25, 0.5, 1, 2 and 4 um (pfet_01v8_lvt: 0.35, 0.5, 1, 1.5, 2 and 4 um)    |
+----------------+----------------------------------------------------------------------------------+
| V_GS           | 0 to 1.8 V in 25 mV steps                                                        |
+----------------+----------------------------------------------------------------------------------+
| V_DS           | 0.05 to 1.8 V in 50 mV steps                                                     |
+----------------+----------------------------------------------------------------------------------+
| body bias      | -1.2, -1.0, -0.8, -0.6, -0.4 and -0.2 V, then -100 to +300 mV in 50 mV steps     |
+----------------+----------------------------------------------------------------------------------+

Each device, corner and temperature is one ngspice run, single-threaded in its own folder under ``build/gmid/runs/``. It loads the models once, places all lengths on shared nodes and runs one nested DC sweep of V_GS and V_DS for each body bias, so the 36 runs of ``make gmid`` each hold 15 sweeps of 2,628 points for six devices. The runs go in parallel over ``-j`` (``JOBS``, the number of cores by default). In ``make test`` at commit 09d133d on 2 cores (``taskset -c 0,1``), the 36 runs took 126 s. A run whose ngspice log holds an error line, such as a length with no model bin, fails the sweep and names the device, corner, temperature and length. So does a missing raw file, a sweep vector off its grid, a missing parameter or a value that is not a number. Nothing is filled in or extrapolated.

At each point the table keeps I_D, gm, gds, gmbs, C_gg, V_T and V_DS,sat (the last two as magnitudes) from ngspice's operating-point device parameters. C_gg is the model's ``cgg`` plus ``cgso``, ``cgdo`` and ``cgbo``, because ngspice reports the overlap capacitances apart from the intrinsic one. The reader derives I_D/W, gm/I_D, gm/gds, f_T = gm / (2 pi C_gg) and gmbs/gm. The tables are build products in ``build/gmid/`` and are not committed.

2.2 Reader
----------

``gribo.gmid.Tables`` answers, for a device, corner, temperature, length, V_DS and body bias, every quantity at a given gm/I_D (``at_gmid``), at a given current density (``at_id_w``) or at a given V_GS (``at_vgs``). Between grid points it interpolates linearly in V_DS and body bias and in the logarithm of L. gm/I_D is flat deep in weak inversion, and the pfet_01v8 model gives it a dip on the way up, in weak inversion at most lengths and at strong reverse bias, so a gm/I_D query takes the crossing nearest strong inversion. The charts of section 2.5 draw each curve down to the same point. A query outside the table (a length, V_DS, body bias, corner or temperature that is not swept, or a gm/I_D or current that no point reaches) fails with the axis and value named.

``tests/cases/gmid_slice.txt`` holds every parameter of nfet_01v8_lvt at tt, 27 C and L = 0.5 um on four values of V_DS and five body biases, written by the sweep's own writer. ``tests/test_gmid_built.py`` writes it again from the built table in ``make test`` and holds every value within 0.1 %, so that a change in the kit or the sweep shows.

2.3 Second routes
-----------------

``gribo gmid-check`` runs in ``make gmid`` and fails on any miss. At one point of each device it compares gm, gds and gmbs with central differences of I_D along V_GS, V_DS and body bias in the same table (within 2 %). It compares the largest gm/I_D at -40 and at 125 C with 1/(n U_T), where n comes from the steepest subthreshold slope of the same sweep and U_T from the absolute temperature (within 3 %), and it fails when n lies outside 1 to 2 or differs by more than a factor of 1.25 between the two temperatures, which a temperature that never reached the model would show. It runs one AC run of each device at L = 0.5 um and gm/I_D = 10 /V, and compares the frequency at which the small-signal drain current equals the gate current with the table's f_T (within 10 %). Along the whole body axis, forward bias must lower the magnitude of V_T and raise gmbs/gm for both kinds. The comparisons are listed in the following table.

.. include:: generated/ota_gmid_routes.rst

2.4 Thresholds
--------------

The threshold magnitude of the four devices at L = 0.5 um, V_DS = 0.9 V and no body bias, with 2 um fingers, is listed in the following table for every corner and temperature.

.. include:: generated/ota_thresholds.rst

The n-channel figures match the plan's table to within 10 mV. The p-channel figures lie 24 to 40 mV below it. The kit bins these devices by width, and the plan's table does not name its width. With 5 um fingers pfet_01v8_lvt reads 0.409 V at tt and 27 C, within 1 mV of the plan's 0.41 V (``ngspice -b benches/review/pfet_lvt_width.sp``).

2.5 Design charts
-----------------

gm/gds, f_T and I_D/W against gm/I_D, one curve a length, at tt and 27 C with V_DS = 0.9 V and no body bias, are plotted for each device in the following figures.

.. figure:: figures/gmid_nfet_01v8.png

   nfet_01v8 (written by ``doc/figures/charts.py`` from the tables of ``make gmid``, as its footer states)

.. figure:: figures/gmid_nfet_01v8_lvt.png

   nfet_01v8_lvt

.. figure:: figures/gmid_pfet_01v8.png

   pfet_01v8

.. figure:: figures/gmid_pfet_01v8_lvt.png

   pfet_01v8_lvt

nfet_01v8_lvt at L = 1 um reads less gm/gds than at 0.5 um above a gm/I_D of about 8 /V. The two lengths fall in different model bins of the kit. The charts show the tables as swept, and this was not looked into further.

3 Circuit and sizing
====================

3.1 Ports
---------

The ports of ``gribo_ota`` are listed in the following table, in the order of its subcircuit.

+-----------+-----------+-----------------------------------------------------------------+
| Port      | Direction | Function                                                        |
+===========+===========+=================================================================+
| ``vdd``   | supply    | 1.8 V nominal                                                   |
+-----------+-----------+-----------------------------------------------------------------+
| ``vss``   | supply    | ground                                                          |
+-----------+-----------+-----------------------------------------------------------------+
| ``inp``   | input     | non-inverting input (``outp`` rises with it)                    |
+-----------+-----------+-----------------------------------------------------------------+
| ``inn``   | input     | inverting input                                                 |
+-----------+-----------+-----------------------------------------------------------------+
| ``outp``  | output    | differential output, 1 pF in every bench                        |
+-----------+-----------+-----------------------------------------------------------------+
| ``outn``  | output    | differential output, 1 pF in every bench                        |
+-----------+-----------+-----------------------------------------------------------------+
| ``ibias`` | input     | 10 uA into a diode-connected nfet_01v8                          |
+-----------+-----------+-----------------------------------------------------------------+
| ``vcm``   | input     | analog ground, (vdd + vss)/2, and the output common-mode target |
+-----------+-----------+-----------------------------------------------------------------+

3.2 Topology
------------

The n input pair (nfet_01v8_lvt) folds into the p-side nodes Y and the p input pair (pfet_01v8_lvt) into the n-side nodes X. The n folding sinks M1 and the p folding sources M4 carry 40 uA each, and 20 uA flows in each output branch through the n cascode M2 (nfet_01v8_lvt) and the p cascode M3 (pfet_01v8_lvt). Each cascode is boosted by an auxiliary amplifier after Figure 5 of the first document. In A_auxn the body of M11n is the input at X, its gate is at V_Nrepl, and the cascodes M12 and M13 and the source M14 carry 6 uA to the gate of M2. A_auxp is the complement around M14p, whose body is Y.

The loop of A_auxn closes through M2, whose source is X, and its one high-impedance node is the gate of M2. The gate of M2 on each side, and that of the replica's M2, therefore carries a MOS capacitor to ``vss`` (``xanc_p``, ``xanc_n`` and ``xanc_r``, nfet_01v8_lvt, 8/2 um), which puts the loop's unity-gain crossing below the main loop's. The capacitor's gate is that of M2, which ``gribo size ota`` puts at 0.83 to 0.91 V at the nine points (in ``make test`` at commit 7971777), well above the threshold of nfet_01v8_lvt (section 2.4), so the capacitor stays in strong inversion. A_auxp carries none, because its output already drives the gate of M3 (120/1 um).

The two boost devices of a side share one source node, ``lift_n`` or ``lift_p``, so the differential body signal sees a virtual ground there. Each lift node is the source of a follower whose gate is a diode at a higher current density, so the drop is the difference of two gate-source voltages of the same device type as the folding device. It tracks the saturation voltage of M1 (nfet_01v8) and of M4 (pfet_01v8) over the corners, which a single triode device does not.

Each replica loop is a copy of one half circuit (M1, M2 and A_auxn on the n side) whose loop amplifier compares the replica's X with a target node and drives V_Nrepl. The target is made like the lift, with a second diode at a higher density, so it sits about 100 mV above ``lift_n``, and the body bias of every n boost device follows from it. The p side is the complement. The gates of M12 (A_auxn) and M13 (A_auxp) are taken from the lift nodes through a diode of the same type at a higher density (design review R18). The other cascodes of the auxiliary amplifiers have their gates at ``vcm``.

Common-mode feedback acts on all of M4. Two n-channel sense pairs compare ``outp`` and ``outn`` with ``vcm``, load the outputs with gates only, and return the current of their ``vcm`` halves to a pfet_01v8 diode that M4 mirrors four times. The other halves feed a diode of the same size, so the two sides of each pair work at the same drain voltage. With no integrator and no mismatch, the loop gain holds the output common mode within a few millivolts of ``vcm`` (``vocm_error_mv``, section 4.1). The offsets of the sense pairs add to that error, and no bench measures it under mismatch yet.

The schematic ``xschem/ota/gribo_ota.sch`` holds every matched set as an instance of a primitive's reference cell (pair, mirror, guard ring or isolated well), with the device and size of ``design/ota.sizes.toml``. It is written by ``xschem/ota/draw.py`` and netlisted by ``gribo netlist --block``, which expands each instance into its primitive's reference netlist. The sheet places the instances in titled groups (bias, input pairs, folded cascode, common-mode feedback, the auxiliary amplifiers of each side and of the replica, the replica loops, the lift and target generators and the cascode gate bias) and writes each instance's role under it. The schematic is shown in the following figure.

.. figure:: figures/gribo_ota.svg

   Schematic of ``gribo_ota`` (exported from ``xschem/ota/gribo_ota.sch`` by ``doc/figures/schematic.py``)

3.3 Sizing
----------

``gribo size ota`` sets every device by its current and its current density at a chosen length, and reads its gm/I_D, V_GS and V_DS,sat from the gm/ID tables at each of the nine points. The compensation capacitors carry no current, and their size is set in ``src/gribo/ota.py``. Devices are drawn in 2 um fingers as the tables were swept, except M3 and its replica, whose 10 um fingers lose less gain at the ends of the swing. It writes ``design/ota.sizes.toml`` and fails when a rule or a binding row is predicted to fail, unless ``signoff/pending`` holds that row open. The sizes are listed in the following table.

.. include:: generated/ota_sizes.rst

M1, M4 and their diodes are 2 um long, and so are the sources of A_auxn and the sinks of A_auxp. Their lower output conductance at X and Y weakens the path by which an auxiliary offset reaches the input (section 3.6). The input pairs are 1 um long, four times the area of the first sizing, so that the offset budget meets ``input_offset``, and M11n and M14p are 64/0.5 um. Together these changes lifted the worst swing of the schematic from 0.77 V (ff 125 C) to 1.06 V (ss 125 C), in two runs of ``signoff run signoff/ota.toml`` on the working tree before and after them.

3.4 Nodes and margins
---------------------

The node voltages predicted at the nine points are listed in the following table, with the margins that M11n and M14p would have if the gates of M12 and M13 were at ``vcm``.

.. include:: generated/ota_nodes.rst

The first sizing had the gates of M12 and M13 at ``vcm``. An exploratory schematic run of it (M11n and M14p 4/0.5 um), not committed, put M14p 32 to 166 mV into triode at 27 and 125 C, and at -40 C the p replica loop settled with V_Prepl within 0.14 V of ground. With the p-side devices widened, the tables still gave M11n -36 mV of margin at ss 125 C. The gates were therefore moved to the lift nodes (design review R18). With the final sizes the tables give M11n 18 mV at ss 125 C with its gate at ``vcm``, against 108 mV from the lift, and the lift bias stays.

The margins above saturation predicted at the nine points are listed in the following table. M1 and M4 keep at least 150 mV everywhere, as the offset budget needs.

.. include:: generated/ota_margins.rst

3.5 Predicted figures
---------------------

The gain is the first document's expression for the cascoded body-driven stage (section 2), gm_in times the two boosted cascodes in parallel, each with the gain of its auxiliary amplifier, gmb of the boost device times the amplifier's cascoded output resistance. The unity-gain frequency is gm_in into 1 pF. The non-dominant pole is the cascode's source at X, where the drains of M1 and the p input device are taken as half their gate capacitance, since the tables hold no junction capacitance. The swing is the differential output at which the output conductance, read from the tables' gds against V_DS of M2 and M3, has cost 1 dB of gain. The predictions at the nine points are listed in the following table.

.. include:: generated/ota_predicted.rst

The predicted gain of 104 to 108 dB stands beside the first document's 56 dB and its 18 dB over plain cascoding, which gate nothing. The predicted swing is 2.5 to 3.8 times under the schematic's (section 4.2), so the swing row is judged by the bench alone (design review P9).

3.6 Current and offset
----------------------

The current drawn from ``vdd`` is tallied by group in the following table. The reference current counts, because the bench feeds it from ``vdd``.

.. include:: generated/ota_tally.rst

The offset budget adds the threshold mismatch of each matched set, referred to the input at tt and 27 C, as root sum of squares. Each pair's sigma comes from ``gribo.matching``, which reads the matching constant and geometry factor of each device kind from the kit's model files. Its second route is a fixed-seed mismatch run of 200 pairs of one size of each kind in ``tests/test_matching.py``, which holds the measured sigma within 15 % of the prediction. An auxiliary amplifier's offset moves its folding node by 1/(gmbs/gm) times its value, and the node moves the folding current through the output conductance of M1 and the p input device (M4 and the n input device on the p side). The terms are listed in the following table, each as 3 sigma.

.. include:: generated/ota_offset.rst

The two auxiliary terms together stay under 0.5 mV, and the total under the 5 mV of ``input_offset``. That row is judged by the ``offset`` bench, which is not built yet.

4 Operating point on the schematic
==================================

4.1 Operating point
-------------------

The ``op`` bench is a command bench (``python3 -m gribo.opbench``). It runs one operating point of the cell in the bench ``benches/op.sp`` with the inputs at ``vcm``, reads every node voltage and every device's V_DS and V_DS,sat, and prints the figures of the following table. It finds the boost devices by the net on their body and refuses a netlist whose device count differs from the schematic's 90, the MOS capacitors included.

+--------------------+-------------------------------------------------------------------------------+
| Figure             | Meaning                                                                       |
+====================+===============================================================================+
| ``idd_ua``         | current from the ``vdd`` source, the reference current included               |
+--------------------+-------------------------------------------------------------------------------+
| ``vocm_error_mv``  | output common mode minus ``vcm``                                              |
+--------------------+-------------------------------------------------------------------------------+
| ``vbs_forward_mv`` | largest forward bias of any body against either diffusion, from node voltages |
+--------------------+-------------------------------------------------------------------------------+
| ``boost_n_vbs_mv`` | body minus source of each n boost device (bodies ``xp`` and ``xn``)           |
+--------------------+-------------------------------------------------------------------------------+
| ``boost_p_vsb_mv`` | source minus body of each p boost device (bodies ``yp`` and ``yn``)           |
+--------------------+-------------------------------------------------------------------------------+
| ``headroom_mv``    | smallest V_DS minus V_DS,sat of any device that is not diode-connected or a   |
|                    | MOS capacitor                                                                 |
+--------------------+-------------------------------------------------------------------------------+

The figures at the nine points are listed in the following table.

.. include:: generated/ota_op.rst

4.2 Output swing
----------------

The ``swing`` bench holds the differential output at each target with an ideal servo that is closed at DC only, and reads the incremental gain at the pins by one AC point at 10 mHz, from zero outward each way in 10 mV steps. The swing is the range within 1 dB of the gain at zero. A point that the servo reaches only with an input beyond the rails voids the run, because an OTA with little gain would otherwise read a swing that it can't deliver. The figures at the nine points are listed in the following table.

.. include:: generated/ota_swing.rst

4.3 Loop gain
-------------

The ``loop`` bench closes the OTA in unity gain by two wires, with 1 pF on each output, and splits both wires with Tian probes driven in antiphase, once by voltage and once by current. From 1 Hz to 10 GHz it reads the differential loop gain, unwraps its phase from 1 Hz and judges every unity crossing, so a gain that rises through 0 dB again above the first crossing is judged there too. It prints the least phase margin over all crossings (``pm_deg``), the frequency of the first crossing (``ugf_mhz``) and the number of crossings. The bench fails when the loop gain at 1 Hz is not above 0 dB or not within 90 degrees of zero phase, and when it is still above 0 dB at 10 GHz. A peak above 0 dB narrower than one step of the sweep (100 points a decade) is not seen. The figures at the nine points are listed in the following table.

.. include:: generated/ota_loop.rst

The margin has a second route in an open-loop run whose outputs carry the 1 pF loads and the inputs of a second copy of the OTA, biased as the first, as the feedback wires load them (``benches/variants/ota_open_loop.sp``). At tt and 27 C the two must agree within 1 degree and the crossings within 2 % (``tests/test_ota_stability.py``). The boost, replica and common-mode loops inside the cell are not probed yet.

4.4 Kick, supply ramp and loss of the reference
-----------------------------------------------

The ``startup`` bench runs three unity-gain buffers of the OTA in one transient of 4 us. The first starts at its operating point and takes 2 fC into X, Y and ``outp`` at 100 ns. The supply, analog ground and reference current of the second rise together from 0 V in 1 us. The third loses its reference current from 100 ns to 1.1 us. For each buffer the bench prints the largest peak-to-peak value over the last 500 ns of the differential output, of X on both sides and of the replica's X, and the largest distance of the outputs and of every internal net at the end of the run from the first buffer's operating point. Project rows of ``signoff/ota.toml`` hold the peak-to-peak values to 1 mV, a thousandth of the swing of ``output_swing``, and the distances to 10 mV. The figures at the nine points, in mV, are listed in the following table.

.. include:: generated/ota_startup.rst

At sf and -40 C, a corner outside the specification's table, the second buffer ends its supply ramp in a limit cycle that no kick from the operating point reaches. ``tests/test_ota_stability.py`` keeps that run as a listed miss. The design review traces such a state to replica loops that cross above the boost loops nested in them (R32, R44), which are not compensated yet.

4.5 Hand check
--------------

The sizing's predictions at tt and 27 C are set against the schematic in the following table.

.. include:: generated/ota_hand.rst

The supply current, X and the n body bias agree. Y and the p body bias miss, because the small p-channel diodes of the lift and target generators are single fingers of 0.8 to 2.6 um, whose threshold the tables at 2 um fingers do not hold (OTA datasheet, section 1.6). The swing misses by more, because the tables' M3 at 2 um fingers has about twice the gds/gm curvature of the drawn 10 um fingers near saturation. Both are findings of the design review (P9). ``tests/test_otasize.py`` keeps the two voltage checks as listed misses.
