=========================
Gribo Primitive Datasheet
=========================

Each primitive is a parameterised Python object that writes a Magic 8.3 Tcl script around the kit's device generators. It returns its Tcl, its ports and its matched groups, and every coordinate is an integer number of nanometres on the 5 nm grid. Each cell built from a primitive is compared by LVS with an xschem reference cell drawn apart from it.

1 Common-centroid pair
======================

``CommonCentroidPair`` places two matched transistors (A and B) in ABBA order, or ABBA over BAAB in two rows. Each device is split into two units in every row, and every unit is its own diffusion island with its drains at both ends and its source in the middle. Every source contact therefore carries two fingers of one device. A dummy finger closes each end of every row, with its gate, source and drain on the ``source`` net, so that LVS drops it as a shorted device.

The sources, drains and gates run down or up in metal 1 to horizontal metal 2 rails (source, ``outp`` and ``outn`` below the row, ``inp`` and ``inn`` above). In two rows the rails of both rows are joined by metal 3 straps at both ends. A closed ring of tap, local interconnect and metal 1 encloses the pair. It is a substrate tap for n-channel pairs and an n-well tap inside the pair's own n-well for p-channel pairs. The generator writes ``build/tcl/CELL.groups.json`` with the two groups, the dummies' net and the ring.

A single diffusion row for all units was drawn first. It left the end sources beside the dummies with one finger each, against two for every other source. In a ``signoff run`` of that first layout, which was never committed, the offset after extraction lay between -127 and +419 uV at tt and ss, and zeroing the source resistors of the extracted netlists brought it under 1 uV. The islands remove the difference.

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

The kit's generator rounds the finger width and the length up to whole multiples of 10 nm, so a size off that grid is refused. A finger over 28 um both wide and long is refused too, because the generator would narrow it to 29 um. ``make probe`` draws sixteen further sizes of the three primitives that no cell uses (short gates over two rows, one and three fingers, the shortest length of each device, 20 um and 25 um fingers, and a 40 um by 4 um device in deep n-well) and runs ``drc``, ``lvs`` and ``pex`` on them through ``tests/cases/probe.toml``.

1.3 Systematic offset
---------------------

The ``pair`` bench holds both drains of each pair at one voltage, feeds the tail with its nominal current (20 uA for ``pair_small`` and ``pair_short``, 40 uA for the others) and drives ``inp`` through an ideal loop until the two drain currents are equal. The row ``pair_systematic_offset`` allows -100 to 100 uV. The figures below are on the netlists extracted with resistance and capacitance, in uV.

.. include:: generated/pair_offset.rst

The rails are stacked, so ``inp`` and ``outp`` lie nearer the row than ``inn`` and ``outn``. For the first four cells, the tt 27 C deck of the run at commit 9fbb680 was repeated with the drain resistors of the extracted netlists set to 1 mOhm, which moved every figure by under 0.4 uV. Setting the source resistors to 1 mOhm instead brought every figure under 0.4 uV, so the residual offset comes from the extracted source network and not from the stacked drain rails.

The sign and scale of the figure were checked on the schematic at tt and 27 C (``tests/test_pair_bench.py``). A 1 kOhm resistor in the source lead of A moves the offset of ``pair_small`` by +11.6 mV against I R = +10 mV, and that of ``pair_pfet_medium`` by -24.3 mV against -20 mV. The excess over I R is the body effect of the raised source.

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
