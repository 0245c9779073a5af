=========================
Gribo Primitive Datasheet
=========================

Each primitive is a parameterised Python object that writes a Magic 8.3 Tcl script around the kit's device generators. It returns its Tcl, its ports and its matched groups, and every coordinate is an integer number of nanometres on the 5 nm grid. Each cell built from a primitive is compared by LVS with an xschem reference cell drawn apart from it.

1 Common-centroid pair
======================

``CommonCentroidPair`` places two matched transistors (A and B) in ABBA order, or ABBA over BAAB in two rows. Each device is split into two units in every row, and every unit is its own diffusion island with a source at both ends and its drains between. Every unit is therefore drawn alike and has sources for neighbours, whatever its place in the row. A dummy finger closes each end of every row, with its gate, source and drain on the ``source`` net, so that LVS drops it as a shorted device.

In two rows, a finger count that is a multiple of 4 but not of 8 would leave ABBA units with an odd number of fingers. Such a pair holds one unit of each device in every row instead, crossed as AB over BA, and each unit carries half of its device's fingers. A takes the left place of the lower row and the right place of the upper row, and B the other two, so each device is point-symmetric about the centre of the array and both share its centroid. The dummies, rails, crossings, straps and ring are those of ABBA rows. A finger count that is not a multiple of 4 is refused in one row and in two, because a unit would then have an odd number of fingers.

The sources, drains and gates run down or up in metal 1 to horizontal metal 2 rails (source, ``outp`` and ``outn`` below the row, ``inp`` and ``inn`` above). The two drain rails change places at the middle of the row, and so do the two gate rails, so that each matched net runs once on the near rail and once on the far one. At the crossing one net steps across in metal 2 and the other bridges it in metal 3. Where several rows or a net's two sides need joining, metal 3 straps at both ends of the rails join them, and the straps of matched nets change places between the left and the right end. A closed ring of tap, local interconnect and metal 1 encloses the pair. It is a substrate tap for n-channel pairs and an n-well tap inside the pair's own n-well for p-channel pairs. The generator writes ``build/tcl/CELL.groups.json`` (section 6).

The same rows, crossings, straps and ring draw the mirrors of sections 4 and 5 (``primitives/row.py`` and ``primitives/matched.py``).

A single diffusion row for all units was drawn first. It left the end sources beside the dummies with one finger each, against two for every other source. In a ``signoff run`` of that first layout, which was never committed, the offset after extraction lay between -127 and +419 uV at tt and ss, and zeroing the source resistors of the extracted netlists brought it under 1 uV. Separate islands, each drawn alike, remove the difference.

1.1 Ports
---------

The ports are labelled on metal in the top cell and are listed in the following table, in the order of the reference cell.

+------------+---------+----------------------------------+
| Port       | Layer   | Function                         |
+============+=========+==================================+
| ``inp``    | metal 2 | gate of A                        |
+------------+---------+----------------------------------+
| ``inn``    | metal 2 | gate of B                        |
+------------+---------+----------------------------------+
| ``outp``   | metal 2 | drain of A                       |
+------------+---------+----------------------------------+
| ``outn``   | metal 2 | drain of B                       |
+------------+---------+----------------------------------+
| ``source`` | metal 2 | joined sources and the dummies   |
+------------+---------+----------------------------------+
| ``body``   | metal 1 | guard ring (substrate or n-well) |
+------------+---------+----------------------------------+

1.2 Sizes
---------

The cells of the size table are listed in the following table. W is the total width of one device over its fingers. The area is the bounding box of the layout. Every table of this datasheet that comes from a run is written by ``doc/tables.py``, whose first line names the run.

.. include:: generated/pair_sizes.rst

``pair_short`` is the fast input pair at the shortest length of nfet_01v8. Below L = 0.26 um the kit's generator puts every other poly contact of a multi-finger device under its diffusion, where the source and drain straps run, so a unit of a short-gate pair is drawn as one island a finger, each island keeping the stripe nets of the unit. ``tests/test_tcl.py`` reads the drawn Tcl of such a pair back, with the generator's own one-finger cell at L = 0.15 um, and finds every gate contact on its own gate rail and on no other net. ``pair_pfet_std`` uses pfet_01v8, which needs 1.0 to 1.3 V of source-gate voltage over the corners, so the bench holds its gates at 0.2 V.

The kit's generator rounds the finger width and the length up to whole multiples of 10 nm, so a size off that grid is refused. A finger over 28 um both wide and long is refused too, because the generator would narrow it to 29 um. ``make probe`` draws 27 further sizes of the five primitives that no cell uses (short gates over two rows, one and three fingers, the shortest length of each device, 20 um and 25 um fingers, a 40 um by 4 um device in deep n-well, mirrors of ratio 1:3, in two rows, in pfet_01v8 and at the shortest lengths, and the crossed rows of section 1.5) and runs ``drc``, ``lvs`` and ``pex`` on them through ``tests/cases/probe.toml``.

1.3 Systematic offset
---------------------

The ``pair`` bench holds both drains of each pair at one voltage, feeds the tail with its nominal current (20 uA for ``pair_small`` and ``pair_short``, 40 uA for the others) and drives ``inp`` through an ideal loop until the two drain currents are equal. The row ``pair_systematic_offset`` allows -100 to 100 uV. The figures below are on the netlists extracted with resistance and capacitance, in uV.

.. include:: generated/pair_offset.rst

In the earlier layout of commit 9fbb680, whose rails were stacked without a crossing, the tt 27 C deck was repeated with the drain resistors of the extracted netlists set to 1 mOhm, which moved every figure of the first four cells by under 0.4 uV. Setting the source resistors to 1 mOhm instead brought every figure under 0.4 uV, so the residual offset comes from the extracted source network.

1.4 Wiring of matched nets
--------------------------

Matched nets must carry equal wiring capacitance, because in a folded cascode any difference lands on the folding nodes. With stacked rails the extracted ``pair_medium`` of commit caae146 carried 5.686 fF on ``outp`` against 4.617 fF on ``outn`` and 3.718 fF on ``inp`` against 3.972 fF on ``inn``. ``gribo wiring`` sums, for each net of an extracted netlist, every capacitor with one terminal on it, and compares the matched pairs named in the groups file. ``tests/test_wiring.py`` runs ``signoff extract`` on every pair and mirror cell and requires each pair to differ by at most 5 % of the larger figure. The figures of the run are listed in the following table.

.. include:: generated/wiring.rst

In a one-row pair the B units hold the middle, so ``inp`` and ``outp`` bridge the crossings in metal 3. In ``pair_short`` ``inp`` carries 0.09 fF more than ``inn`` to the body, over half of the 0.16 fF between the two. ``pair_short`` is the closest to the limit, at 4.71 % on its gates. The reference net ``in`` of a simple mirror is also the common gate, so it carries the gate rail that ``out`` lacks, and the two are not compared.

The sign and scale of the figure were checked on the schematic at tt and 27 C (``tests/test_pair_bench.py``). A 1 kOhm resistor in the source lead of A moves the offset of ``pair_small`` by +11.6 mV against I R = +10 mV, and that of ``pair_pfet_medium`` by -24.3 mV against -20 mV. The excess over I R is the body effect of the raised source.

1.5 Crossed rows
----------------

No cell of the size table has crossed rows. Three sizes of ``tests/cases/probe_sizes.toml`` have them, each with one unit of each device a row over two rows, and they are listed in the following table.

+------------+----------------+---------------+-----------+---------+--------+
| Cell       | Primitive      | Device        | W (um)    | L (um)  | Ratio  |
+============+================+===============+===========+=========+========+
| ``p_quad`` | pair           | nfet_01v8_lvt | 6.0       | 1.5     |        |
+------------+----------------+---------------+-----------+---------+--------+
| ``m_quad`` | mirror         | pfet_01v8     | 2.0       | 0.15    | 1      |
+------------+----------------+---------------+-----------+---------+--------+
| ``c_quad`` | cascode mirror | nfet_01v8_lvt | 1.68      | 2.0     | 1      |
+------------+----------------+---------------+-----------+---------+--------+

Every one of them has 4 fingers. Until rows were crossed, the pair was refused with "use a multiple of 8" and the cascode mirror with "1 units of R and 1 of O are both odd, so no row order shares one centroid".

The centroids of ``p_quad`` were predicted from its Tcl by arithmetic before the checker was first run on it. The two units of each row sit at x = 4.415 and 8.685 um, in rows at y = 0.905 and 5.995 um. The unit cell holds its two gates from -905 to 595 nm in y about its origin, symmetric in x, so every gate centre lies 155 nm below the unit's origin. A takes the left unit of the lower row and the right unit of the upper row, so its centroid is (4.415 + 8.685) / 2 = 6.550 um in x and (0.905 + 5.995) / 2 - 0.155 = 3.295 um in y. B takes the other two places and has the same centroid. The checker printed (6.5500, 3.2950) um for both.

``drc``, ``lvs`` and ``pex`` of ``signoff run`` passed on the three cells, and ``gribo check`` found every set of them at 0.0 nm. The wiring capacitance of their matched nets, from ``signoff extract`` and ``gribo wiring``, is listed in the following table.

+------------+-------------------------+---------------------+------------+
| Cell       | Nets                    | Capacitance (fF)    | Difference |
+============+=========================+=====================+============+
| ``p_quad`` | ``inp``, ``inn``        | 13.733, 13.679      | 0.39 %     |
+------------+-------------------------+---------------------+------------+
| ``p_quad`` | ``outp``, ``outn``      | 13.008, 13.070      | 0.47 %     |
+------------+-------------------------+---------------------+------------+
| ``c_quad`` | ``mid_in``, ``mid_out`` | 30.518, 30.927      | 1.32 %     |
+------------+-------------------------+---------------------+------------+

The nets of ``m_quad`` are not compared, for the reason given in section 1.4.

2 Guard ring
============

``GuardRing`` places one transistor inside the closed ring that the pair uses: tap, local interconnect and metal 1, a substrate tap (p+) around an nfet and a well tap (n+) inside its own n-well around a pfet. The transistor is drawn by the row placement that the pair uses, with its outer stripes as sources, so that the drain has the fewer stripes. The ring and its latch-up check are one function for both primitives: a device whose diffusion lies over 15 um from the ring's contact centre lines (rules LU.2 and LU.3) is refused. The groups file names the one device and the ring.

2.1 Ports
---------

+----------+---------+----------------------------------------+
| Port     | Layer   | Function                               |
+==========+=========+========================================+
| ``d``    | metal 2 | drain                                  |
+----------+---------+----------------------------------------+
| ``g``    | metal 2 | gate                                   |
+----------+---------+----------------------------------------+
| ``s``    | metal 2 | source                                 |
+----------+---------+----------------------------------------+
| ``body`` | metal 1 | the ring: substrate tap or n-well tap  |
+----------+---------+----------------------------------------+

The reference cells are ``xschem/primitives/guard.sch`` (n-channel) and ``guard_pfet.sch`` (p-channel).

2.2 Sizes
---------

.. include:: generated/guard_sizes.rst

No bench measures the guard ring cells: they hold no matched figure, and the signed-off checks on them are ``drc``, ``lvs`` and ``pex``. Their purpose is the ring, which the matched-group checker will judge with the open-ring fault (``gribo:faults:open_ring``).

3 Isolated well
===============

``IsolatedWell`` gives one transistor a well of its own, as the OTA's boost devices take their input at the body.

- Kind ``n``: an nfet_01v8 or nfet_01v8_lvt in a p-well of its own. A p-tap ring in that p-well is the ``body`` port. Deep n-well lies under the p-well and reaches 1.03 um under an n-well ring that passes its edge by 0.4 um (rules nwell.5a and nwell.6). That ring holds an n-tap ring, the ``tub`` port.
- Kind ``p``: a pfet_01v8 or pfet_01v8_lvt in an n-well of its own, with an n-tap ring as ``body``.
- Both kinds have a p-tap ring on the substrate outside every well, the ``sub`` port, so that the substrate is a net of its own.

A device of the wrong polarity for the kind, an unknown kind and an unknown device are refused (``tests/test_wells.py``).

3.1 Ports
---------

+----------+---------+---------------------------------------------------+
| Port     | Layer   | Function                                          |
+==========+=========+===================================================+
| ``d``    | metal 2 | drain                                             |
+----------+---------+---------------------------------------------------+
| ``g``    | metal 2 | gate                                              |
+----------+---------+---------------------------------------------------+
| ``s``    | metal 2 | source                                            |
+----------+---------+---------------------------------------------------+
| ``body`` | metal 1 | the device's own well, through its tap ring       |
+----------+---------+---------------------------------------------------+
| ``tub``  | metal 1 | kind n only: the deep n-well, through its n-well  |
|          |         | ring                                              |
+----------+---------+---------------------------------------------------+
| ``sub``  | metal 1 | the substrate ring outside                        |
+----------+---------+---------------------------------------------------+

The reference cells are ``xschem/primitives/tub_n.sch`` and ``tub_p.sch``. ``tub`` and ``sub`` join no device, so they are bare ports there. Extraction gives no junction device between the wells, and ``lvs`` matches each of these nets as a port of its own. When the deep n-well is left out, the body ring lands on the substrate, and ``lvs`` reports that ``body`` and ``sub`` are shorted (section 3.4).

3.2 Sizes
---------

The small size of each kind is at the shortest length of its device, and the large size holds over four times its gate area.

.. include:: generated/tub_sizes.rst

3.3 Body transconductance
-------------------------

The ``tub`` bench places each extracted cell twice at 6 uA, the share of one boost device in the OTA, with its source lifted 0.15 V from its rail and its body-source junction 0.1 V forward (body above the source for kind n, below it for kind p). The drain sits at vdd/2. A loop through a 1e9 H choke moves the gate until the drain current is 6 uA, and is open at the 1 kHz of the small-signal run. One copy is driven at the gate and one at the body, and ``gmb_ratio`` is the ratio of the two drain-current responses. The locked row ``tub_body_transconductance`` asks for at least 0.1 at every corner and temperature. The figures below are on the netlists extracted with resistance and capacitance.

.. include:: generated/tub_gmb.rst

The figure was compared with the operating point on the schematic at tt and 27 C, where ngspice reports gmbs/gm of each gate-driven device. ``tests/test_tub_bench.py`` requires agreement within 10 %, which would catch a swapped gate and body (a ratio near 5) or a factor of 2. The same run finds every device at least 0.5 V above its saturation voltage.

.. include:: generated/tub_op.rst

The two agree to the printed digits because the drain is held at a fixed voltage, so the output conductance drops out, and the schematic has no series resistance.

3.4 Fault: tub merged into the substrate
----------------------------------------

``tests/faults/tub_no_deep_nwell.patch`` makes ``IsolatedWell`` draw no deep n-well, and three ``[[fault]]`` entries in ``signoff/primitives.toml`` plant it and rebuild one kind n cell each. The prediction, written before the first run, was that ``lvs`` fails on ``tub_n_small``, ``tub_n_medium`` and ``tub_n_large`` with ``body`` and ``sub`` merged, and that ``drc`` passes, since an n-well ring alone is legal. Signoff 1.6c reported exactly that for each cell: "the ports body and sub are shorted (that net is the substrate's)", and ``drc`` passed on the planted copy.

4 Interdigitated mirror
=======================

``InterdigitatedMirror`` draws a reference device R and an output device O of ratio 1:N with a common gate. Both are split into units of two fingers, and every row holds its units in a palindrome, so that R and O share one centroid (R O O R for 1:1, O R O O R O for 1:2 and O O R O O in each of two rows for 1:4). The rarer device takes the centres of equal bins in each half row. A palindrome needs at least one even count. When a row holds an odd number of units of each device, the rows go in pairs and the second row of each pair is the first reversed (R O over O R for 1:1 and O R O O over O O R O for 1:3), with the rarer device at the centres of equal bins of the whole row. The unit at place k of one row then has a unit of the same device at place n - 1 - k of the other, so each device's centroid lies at the middle of the row for any counts. In an odd number of rows such counts have no common centroid in any order, because the places of R would have to sum to an odd number times an odd number over two. They are refused, and so are a ratio that is not a positive whole number and fingers that do not split into units of two over the rows (``tests/test_mirror.py``). W, L and the fingers given are those of R, and O has N times its width and fingers.

Every unit is its own island with a source at both ends and its drain in the middle, a dummy finger on ``source`` closes each end of every row, and the rows, rails, crossings, straps and ring are those of the pair (section 1). The drain rails ``in`` and ``out`` cross at the middle of each row. The gate rail above the row is ``in`` too, and the straps at both ends join it to the drain rail, which makes R a diode.

4.1 Ports
---------

The ports are listed in the following table, in the order of the reference cell (``xschem/primitives/mirror.sch`` and ``mirror_pfet.sch``).

+------------+---------+---------------------------------------+
| Port       | Layer   | Function                              |
+============+=========+=======================================+
| ``in``     | metal 2 | drain of R and the common gate        |
+------------+---------+---------------------------------------+
| ``out``    | metal 2 | drain of O                            |
+------------+---------+---------------------------------------+
| ``source`` | metal 2 | joined sources and the dummies        |
+------------+---------+---------------------------------------+
| ``body``   | metal 1 | guard ring (substrate or n-well)      |
+------------+---------+---------------------------------------+

The reference cell carries R as one device of W and nf, and O as one device of W times the ratio over nf times the ratio. The netlister substitutes the product of two size parameters (``W*ratio``, ``nf*ratio``) as a number, and refuses every other expression.

4.2 Sizes
---------

The cells of the size table are listed in the following table. The gate area counts both devices, and the large size holds five times that of the small one.

.. include:: generated/mirror_sizes.rst

4.3 Ratio error
---------------

The ``mirror`` bench feeds each extracted mirror its nominal reference current (20 uA for ``mirror_small`` and ``mirror_medium``, 40 uA for ``mirror_large``, 10 uA for ``mirror_pfet_medium``), and an ideal source holds ``out`` at the voltage of ``in``, so that only the layout can make an error. ``ratio_error_pct`` is the output current against N times the reference, in percent. The locked row ``mirror_ratio_error`` allows -1 to 1 %. The figures below are on the netlists extracted with resistance and capacitance.

.. include:: generated/mirror_error.rst

The sign and scale of the figure were checked on the schematic of ``mirror_small`` at tt and 27 C (``tests/test_mirror_bench.py``). A resistor R in the source lead of O lowers the output current by (g_m + g_mbs) R over 1 + (g_m + g_mbs) R, with g_m and g_mbs of O from the operating point, because the raised source reduces both the gate and the body drive. The test requires agreement within 10 %. The figures of the run are listed in the following table.

.. include:: generated/mirror_hand.rst

Without the body term the hand figure would be 15.4 %, 14 % from the run, so the body term is needed at this accuracy.

A second and a third copy of each mirror hold ``out`` 0.4 V from the mirror's own rail and at mid-supply. There the output conductance makes the error, which a designer reads as the mirror's output resistance, and the bench prints it as ``ratio_error_moved_pct``, which no row judges. The figures are listed in the following table, in percent.

.. include:: generated/mirror_moved.rst

On the schematic of ``mirror_small`` at tt and 27 C, ``out`` at mid-supply lies 0.105 V above ``in``, and g_ds of the output device times that step over its current gives 0.97 % against 0.93 % from the bench. ``tests/test_mirror_bench.py`` requires agreement within 10 % there, and requires the error 0.4 V from vss to be negative and larger than the linear figure, because g_ds grows as V_DS falls.

5 Cascode mirror
================

``CascodeMirror`` is the interdigitated mirror under rows of cascode devices in the same order, with a dummy at both ends of every row and one ring around both. The cascode devices have the width and fingers of the devices they sit on, and their gates are the ``cascode_gate`` port. The lower devices' gates are ``in``, the drain of the reference's cascode, which is the wide-swing arrangement. The nets between the two rows, ``mid_in`` under the reference and ``mid_out`` under the output, are internal. They carry plain text labels in the cell, so that they keep their names after extraction and the matched-group checker can name them, but they are not ports. Both pairs of drain rails cross at the middle of their rows, with the ``source`` rail between the two crossings of the cascode row. In crossed rows (section 4) an end stripe of ``mid_in`` and one of ``mid_out`` lie beside the middle of each cascode row, where their rails would cross. There the two rails do not cross but change tracks between the two cascode rows of each pair, so that each still runs once on the nearer track and once on the farther one.

5.1 Ports
---------

The ports are listed in the following table, in the order of the reference cell (``xschem/primitives/cascode.sch`` and ``cascode_pfet.sch``).

+------------------+---------+---------------------------------------------+
| Port             | Layer   | Function                                    |
+==================+=========+=============================================+
| ``in``           | metal 2 | drain of the reference cascode, lower gates |
+------------------+---------+---------------------------------------------+
| ``out``          | metal 2 | drain of the output cascode                 |
+------------------+---------+---------------------------------------------+
| ``cascode_gate`` | metal 2 | gates of the cascode row                    |
+------------------+---------+---------------------------------------------+
| ``source``       | metal 2 | sources of the lower row and the dummies    |
+------------------+---------+---------------------------------------------+
| ``body``         | metal 1 | guard ring (substrate or n-well)            |
+------------------+---------+---------------------------------------------+

5.2 Sizes
---------

The cells of the size table are listed in the following table. Every cascode cell is 1:1, as are the cascoded loads of a folded cascode, so ``mid_in`` and ``mid_out`` carry equal loads and are compared for wiring (section 1.4). The n-channel cells run at 1.25 uA for each um of width, and their fingers are 2 um wide, which kept ``mid_in`` and ``mid_out`` within 2.2 % of each other where 4 um and 8 um fingers gave 4.9 % and 5.1 %. ``cascode_pfet_medium`` (pfet_01v8_lvt) can't hold its cascodes in saturation when hot (section 5.3), so ``cascode_pfet_std`` gives the library a p-channel cascode mirror in pfet_01v8 that does.

.. include:: generated/cascode_sizes.rst

5.3 Bias
--------

Each cascode gate is biased as in the OTA, by a diode-connected device of the cell's own kind and length, 1 um wide and fed at a multiple of the cell's current density. Its V_GS tracks the cascode's V_GS over corners and temperature, so the lower devices' V_DS follows the difference of the two overdrives, as in a wide-swing cascode bias. Cells of one kind share their bias device, because they share length and current density. The bias densities are listed in the following table.

+-------------------------+---------------+---------------------------+------------------------+
| Cells                   | Bias device   | Cell density (uA per um)  | Bias density (times)   |
+=========================+===============+===========================+========================+
| n-channel cells         | nfet_01v8     | 1.25                      | 16                     |
+-------------------------+---------------+---------------------------+------------------------+
| ``cascode_pfet_medium`` | pfet_01v8_lvt | 1.25                      | 3                      |
+-------------------------+---------------+---------------------------+------------------------+
| ``cascode_pfet_std``    | pfet_01v8     | 0.625                     | 16                     |
+-------------------------+---------------+---------------------------+------------------------+

On the input side the gate of the lower device is ``in``, the drain of the cascode above it, so V_GS1 = V_DS1 + V_DS3 whatever the bias. The two margins above saturation therefore add up to V_GS1 - V_DSAT1 - V_DSAT3, and V_GS1 - V_DSAT1 stays at or under the threshold at any inversion level. Both margins can reach 100 mV only where the threshold exceeds V_DSAT3 + 200 mV. In pfet_01v8_lvt the threshold falls to about 0.2 V at 125 C, so no bias and no width gives ``cascode_pfet_medium`` its margins when hot.

``tests/test_mirror_bench.py`` runs ``benches/variants/cascode_op.sp`` on the schematic at the nine points and requires every device of every cell to keep 100 mV above V_DSAT. ``cascode_pfet_medium`` fails that test at every point, which is listed in ``signoff/pending``. The test also checks the margin of ``cascode_small`` M1 by a second route, its drain voltage against the node voltage and its saturation voltage against 2 I/g_m. The weakest margin of each cell, V_DS less V_DSAT on magnitudes, is listed in the following table with the device that holds it.

.. include:: generated/cascode_margin.rst

5.4 Ratio error
---------------

The ``cascode`` bench places each extracted cell three times with its nominal reference current (20 uA for ``cascode_small``, 40 uA for ``cascode_medium``, 80 uA for ``cascode_large`` and 10 uA for both p-channel cells). An ideal source holds ``out`` at the voltage of ``in`` in the first copy, so that only the layout can make an error, 0.4 V from the cell's own rail (vss for an n-channel cell, vdd for a p-channel cell) in the second and at mid-supply in the third. A cascode that leaves saturation moves its lower drain and shows in the second and third copies. Every copy prints ``ratio_error_pct``, the output current against the reference in percent, and the locked row ``cascode_mirror_ratio_error`` allows -1 to 1 % for each. The figures below are on the netlists extracted with resistance and capacitance.

.. include:: generated/cascode_error.rst

``cascode_pfet_medium`` misses the row 0.4 V from vdd at every point and at mid-supply when hot, and the row stays on ``signoff/pending``. Every other cell holds within 0.6 %. An ideal reference source can drive ``in`` far outside the rails when the solver lands on a false root, and the copy held at ``in`` then still reads no error. The bench therefore voids its run when any ``in`` lies outside the rails, and ``tests/test_mirror_bench.py`` forces one to -1 mV and to vdd + 1 mV (voided) and to +1 mV and vdd - 1 mV (read).

5.5 Prediction at ff and 125 C
------------------------------

The figures at ff and 125 C were predicted before the first run of the tracking bias, from the earlier bench's run at that point, and are compared with the runs in the following table. The cells as drawn before this bias were 4 um, 8 um and 16 um wide at the same currents, and their figures come from a ``signoff sim`` of the bench on their schematics while the bias was set, which is not part of ``make test``. The final figures come from the tables above.

+--------------------------------------------+--------------------------------+----------------------------------+-------------------------------------+
| Figure                                     | Predicted                      | Cells as drawn before            | Final cells                         |
+============================================+================================+==================================+=====================================+
| n-channel, margins of M1 and M3            | about 135 mV each, 275 mV sum  | 164 and 107 mV (bias 8 times)    | 179 and 161 mV                      |
+--------------------------------------------+--------------------------------+----------------------------------+-------------------------------------+
| n-channel, error 0.4 V from vss            | -0.3 to -1.0 %                 | -3.0 to -3.1 %                   | -0.33 to -0.37 %                    |
+--------------------------------------------+--------------------------------+----------------------------------+-------------------------------------+
| n-channel, error at mid-supply             | under 0.05 %                   | 0.07 to 0.08 %                   | 0.11 to 0.15 %                      |
+--------------------------------------------+--------------------------------+----------------------------------+-------------------------------------+
| ``cascode_pfet_medium``, M1 plus M3 margin | about -20 mV, none both 100 mV | -109 to -241 mV (bias 2 to 8)    | -182 and 39 mV                      |
+--------------------------------------------+--------------------------------+----------------------------------+-------------------------------------+
| ``cascode_pfet_medium``, error 0.4 V from  | -2 to -10 %                    | -1.0 to -4.5 % (bias 2 to 8)     | -3.19 %                             |
| vdd                                        |                                |                                  |                                     |
+--------------------------------------------+--------------------------------+----------------------------------+-------------------------------------+

The prediction held for the margins and for the p-channel cell, but missed the n-channel error 0.4 V from vss by a factor of 3 to 6. The output cascode does enter triode there and the lower device stays saturated, as predicted. That run moved the lower drain by about 100 mV (M2 kept 65 mV above V_DSAT against 164 mV for M1), so the -3.0 % points to a gds/I_D of about 0.3 per volt near the edge of saturation, not the 0.05 to 0.1 per volt assumed. Keeping the output cascode saturated 0.4 V from the rail needs V_DSAT1 + 100 mV + V_DSAT4 under 0.4 V, so the n-channel cells were widened four times at the same currents, which lowers V_DSAT from 0.235 V to about 0.13 V at ff and 125 C.

6 Matched groups file
=====================

Every pair and mirror writes ``build/tcl/CELL.groups.json`` beside its Tcl, for the matched-group checker and for ``gribo wiring``. Its keys are listed in the following table.

+-----------------+-------------------------------------------------------------------------------+
| Key             | Content                                                                       |
+=================+===============================================================================+
| ``cell``        | the cell's name                                                               |
+-----------------+-------------------------------------------------------------------------------+
| ``sets``        | matched sets, each a ``name`` and its ``groups``. A group has a ``name``,     |
|                 | the ``drain`` net that its drains reach and the ``gate`` net of its gates.    |
+-----------------+-------------------------------------------------------------------------------+
| ``dummies``     | the net of every dummy's gate, source and drain (``null`` without dummies)    |
+-----------------+-------------------------------------------------------------------------------+
| ``internal``    | nets that carry plain text labels and are not ports (mirrors only)            |
+-----------------+-------------------------------------------------------------------------------+
| ``rings``       | rings, each a ``name``, its ``net``, its tap ``kind`` (``p`` or ``n``) and    |
|                 | the groups it ``encloses``                                                    |
+-----------------+-------------------------------------------------------------------------------+
| ``wiring``      | pairs of matched nets of equal load, whose wiring capacitance is compared     |
+-----------------+-------------------------------------------------------------------------------+
| ``wiring_note`` | the reason, when ``wiring`` is empty                                          |
+-----------------+-------------------------------------------------------------------------------+

The pair has one set (A on ``outp`` and ``inp``, B on ``outn`` and ``inn``). The mirror has one set (R on ``in``, O on ``out``, both gated by ``in``). The cascode mirror has two, the lower devices (R on ``mid_in``, O on ``mid_out``) and the cascodes (RC on ``in``, OC on ``out``, gated by ``cascode_gate``). The guard ring and isolated well cells list their one transistor and their rings from the inside out.


7 Matched-group checker
=======================

``gribo check GDS --groups GROUPS.json`` reads a built cell with ``klayout.db`` together with the groups file that its generator wrote. It flattens the cell that the groups file names and finds every MOS gate as poly over diffusion. The device of a gate follows from its implant and well: n+ implant outside an n-well makes an nfet, p+ implant inside an n-well a pfet, and ``lvtn`` or ``hvtp`` over the gate marks the low- or high-threshold device. The diffusion is split at every gate, and connectivity is traced from it, from poly and from tap through contacts, local interconnect and metal 1 to metal 5 up to the labels. A gate belongs to the group whose gate net it is on and whose drain net one of its two diffusions reaches, or to the dummies when it is on the dummies' net.

The centroid of a group is the mean of its gates' centroids weighted by gate area, computed exactly in database units of 1 nm. Each gate finger counts as one device.

7.1 Rules
---------

The checker fails a cell, with exit status 1, in the cases listed in the following table. A cell that passes exits with 0.

+-----------+-----------------------------------------------------------------------------------------------+
| Check     | Fails when                                                                                    |
+===========+===============================================================================================+
| centroid  | two groups of one set have centroids more than 5 nm apart in x or in y                        |
+-----------+-----------------------------------------------------------------------------------------------+
| devices   | a group has no device, a gate belongs to no group or to two, a gate does not separate exactly |
|           | two diffusions, a gate's implant and well name no device, or one set holds two devices        |
+-----------+-----------------------------------------------------------------------------------------------+
| rings     | the tap on the ring's net is not one polygon with exactly one hole, the hole misses a gate of |
|           | the groups that the ring encloses, or the tap is not all of the ring's implant (p+ or n+)     |
+-----------+-----------------------------------------------------------------------------------------------+
| labels    | a net that the groups file names has no label, one label names two separate nets, two labels  |
|           | lie on one net, or a label lies on no shape of its layer                                      |
+-----------+-----------------------------------------------------------------------------------------------+
| inputs    | the GDS is missing, empty or unreadable or does not hold the cell, or the groups file is      |
|           | missing or unreadable or has a missing, unknown or ill-typed key                              |
+-----------+-----------------------------------------------------------------------------------------------+

For every group the checker prints its device count and centroid, and for every set its largest distance in x or y and the two groups between which it lies. A set in which a group has no device is reported as not measured, and that group is named. Then follow the number of dummies and, for every ring, its state, the number of its groups' gates inside the hole, and the number of gates of no group with how many of them lie inside the hole. Each gate of no group is listed with the rings whose hole holds it and the rings it lies outside. Such a gate fails the cell but opens no ring. The last lines name the set of the largest distance, or the set whose distance was not measured, then every failure on a line of its own that starts with ``FAIL:``, and the verdict ``gribo check CELL: PASS`` or ``FAIL``. A cell whose sets hold one group each ends with ``largest distance: none, every set holds one group``.

The checker does not judge the wells as conductors, so a body reached only through a well is not traced. It sees a ring by its tap alone, so a ring whose metal 1 is cut while its tap stays closed passes the checker. It compares centroids and not gate areas, so the unequal devices of a 1:N mirror pass as long as they share a centroid.

7.2 Figures of the cells
------------------------

``make check`` runs the checker on every cell of ``layout/sizes.toml`` in ``build``, and ``make probe`` runs it on the 27 off-table sizes of ``tests/cases/probe_sizes.toml`` in ``build/probe``. Each fails when a cell of its table has no groups file, or when a groups file in the build folder belongs to no cell of the table. Both are part of ``make test``. The sets of every cell are listed in the following table. In every passing cell the groups of a set share one centroid, so the table gives that of the first group. The guard ring and isolated well cells hold one group, which has no distance.

.. include:: generated/check_sets.rst

The rings of every cell are listed in the following table.

.. include:: generated/check_rings.rst

7.3 Hand check
--------------

The centroids of ``pair_large`` were computed from the placements in ``build/tcl/pair_large.tcl``, where the four units of each row sit at x = 3.415, 6.685, 9.955 and 13.225 um, in rows at y = 1.155 and 6.745 um. The unit cell of the kit's generator holds its two gates from -1155 to 845 nm in y about its origin, symmetric in x, so every gate centre lies 155 nm below the unit's origin. A takes the outer units of the ABBA row and the inner units of the BAAB row, so its centroid is (3.415 + 13.225 + 6.685 + 9.955) / 4 = 8.320 um in x and (1.155 + 6.745) / 2 - 0.155 = 3.795 um in y. B takes the other four places and has the same centroid. The checker prints (8.3200, 3.7950) um for both. ``tests/test_check.py`` repeats this from the Tcl after the build, to within one grid step. A unit counted twice would have moved a figure by about 1 um in x. In a common-centroid cell a swap of A and B leaves every figure as it is, so the ABAB copy of section 7.4 serves as the hand check for a swap: there the hand figures put A at 4.685 um and B at 6.955 um, and the checker agreed in both.

7.4 Faults
----------

Two ``[[fault]]`` entries in ``signoff/primitives.toml`` plant a damaged copy and run ``make check`` on it. Each was predicted before its first run.

``tests/faults/pair_abab.patch`` places the first row of the pair ABAB in place of ABBA, and its build rebuilds ``pair_medium``. From the unit places of 2.415, 4.685, 6.955 and 9.225 um, A moves to 4.685 um and B to 6.955 um, so the prediction was "set pair is off centroid: A and B lie 2270.0 nm apart in x", with the ring closed. The checker printed exactly that, with A at (4.6850, 1.0000) um and B at (6.9550, 1.0000) um. A ``signoff run`` of ``drc`` and ``lvs`` on the rebuilt copy passed, so the patched cell has well-formed devices and correct wiring.

``tests/faults/open_ring.py`` cuts the left side of the ring (tap, local interconnect, metal 1 and their contacts) out of the built ``pair_medium`` GDS. The prediction was that the tap becomes one U-shaped polygon with no hole, reported as "ring ring on net body is open: its tap has 0 holes, not one", while the body keeps its label on the bottom side. The checker printed exactly that. A ``signoff run`` of ``lvs`` on the cut GDS passed, because the three remaining sides still join the body, so only the checker sees this fault.

Signoff reported both faults caught, with the checker's message, in ``make test`` and in the release run of section 8.

8 Release 0.1
=============

Release 0.1 holds the pair, the two mirrors, the guard ring and the isolated well at the sizes of sections 1 to 5, their reference cells and benches, and the checker with its two damaged copies. Its scope was first completed at commit 07e7411, where ``taskset -c 0,1 signoff run --release signoff/primitives.toml`` ended with ``SIGNOFF PASS`` in 73 s on 2 cores. The cascode bench of section 5 then judged every cell 0.4 V from its rail and at mid-supply, and ``cascode_pfet_medium`` misses the row there, so the scope is open again. The release run with that bench is listed in the following table.

+------------------------------------------------+------------------------------------------------------------------------------------------+
| Item                                           | Value                                                                                    |
+================================================+==========================================================================================+
| command                                        | ``taskset -c 0,1 signoff run --release signoff/primitives.toml``                         |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| commit                                         | a4040e3, in a fresh clone after ``.ci/run``                                              |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| signoff                                        | 1.6c                                                                                     |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| checks passed                                  | lock (3 items), drc, lvs and pex (24 cells each), faults (5)                             |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| checks failed                                  | spec, on ``cascode_mirror_ratio_error`` (-5.05 % at ss 125 C, ``cascode_pfet_medium``)   |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| not applicable                                 | lef, rebuilt, goals                                                                      |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| last line                                      | ``SIGNOFF FAIL primitives (not signed off): 5 passed; failed: spec; not applicable:      |
|                                                | lef, rebuilt, goals``                                                                    |
+------------------------------------------------+------------------------------------------------------------------------------------------+
| wall time                                      | 79 s on 2 cores                                                                          |
+------------------------------------------------+------------------------------------------------------------------------------------------+

A release run admits no open row, and only the locked specification can mark a row out of reach, so release 0.1 waits for ``cascode_pfet_medium`` to leave the table or for its row to be marked out of reach there. The ``MimCapacitor`` of release 0.2, the OTA and the monitor are still listed in ``signoff/pending`` too, so no release is tagged yet.
