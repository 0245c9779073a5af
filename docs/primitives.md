# Gribo Primitive Datasheet

## 1 Common-centroid pair

`CommonCentroidPair` places two matched transistors (A and B) in ABBA order, or ABBA over BAAB in two rows. Each device is split into two units in every row, and every unit is its own diffusion island with its drains at both ends and its source in the middle. Every source contact therefore carries two fingers of one device. A dummy finger closes each end of every row, with its gate, source and drain on the `source` net, so that LVS drops it as a shorted device.

The sources, drains and gates run down or up in metal 1 to horizontal metal 2 rails (source, `outp` and `outn` below the row, `inp` and `inn` above). In two rows the rails of both rows are joined by metal 3 straps at both ends. A closed ring of tap, local interconnect and metal 1 encloses the pair. It is a substrate tap for n-channel pairs and an n-well tap inside the pair's own n-well for p-channel pairs. The generator writes `build/tcl/CELL.groups.json` with the two groups, the dummies' net and the ring.

A single diffusion row for all units was drawn first. It left the end sources beside the dummies with one finger each, against two for every other source. In a `signoff run` of that first layout, which was never committed, the offset after extraction lay between -127 and +419 uV at tt and ss, and zeroing the source resistors of the extracted netlists brought it under 1 uV. The islands remove the difference.

### 1.1 Ports

The ports are labelled on metal in the top cell and are listed in the following table, in the order of the reference cell.

| Port | Layer | Function |
|---|---|---|
| `inp` | metal 2 | gate of A |
| `inn` | metal 2 | gate of B |
| `outp` | metal 2 | drain of A |
| `outn` | metal 2 | drain of B |
| `source` | metal 2 | joined sources and the dummies |
| `body` | metal 1 | guard ring (substrate or n-well) |

### 1.2 Sizes

The cells built in release 0.1 are listed in the following table. W is the total width of one device over its fingers. The area is the bounding box of the layout reported by `signoff run signoff/primitives.toml` (signoff 1.6c) in `make test` at commit 9fbb680.

| Cell | Device | W (um) | L (um) | Fingers | Rows | Gate area (um2) | Area (um2) |
|---|---|---|---|---|---|---|---|
| `pair_small` | nfet_01v8_lvt | 4 | 0.5 | 4 | 1 | 2 | 83.5 |
| `pair_medium` | nfet_01v8_lvt | 8 | 0.5 | 4 | 1 | 4 | 97.8 |
| `pair_large` | nfet_01v8_lvt | 16 | 1.0 | 8 | 2 | 16 | 351.7 |
| `pair_pfet_medium` | pfet_01v8_lvt | 8 | 0.5 | 4 | 1 | 4 | 101.6 |

### 1.3 Systematic offset

The `pair` bench holds both drains of each pair at one voltage, feeds the tail with its nominal current (20 uA for `pair_small`, 40 uA for the others) and drives `inp` through an ideal loop until the two drain currents are equal. The row `pair_systematic_offset` allows -100 to 100 uV. The figures below come from the same run, on the netlists extracted with resistance and capacitance, and are given in uV.

| Corner | Temperature | `pair_small` | `pair_medium` | `pair_large` | `pair_pfet_medium` |
|---|---|---|---|---|---|
| tt | -40 C | 5.5 | 11.1 | 16.1 | -11.8 |
| tt | 27 C | 5.5 | 11.0 | 16.1 | -11.8 |
| tt | 125 C | 5.5 | 11.1 | 16.0 | -11.8 |
| ss | -40 C | 5.5 | 14.1 | 16.1 | -11.9 |
| ss | 27 C | 5.5 | 11.1 | 16.1 | -11.9 |
| ss | 125 C | 5.5 | 11.1 | 16.0 | -11.8 |
| ff | -40 C | 5.5 | 11.1 | 16.1 | -11.7 |
| ff | 27 C | 5.5 | 11.8 | 16.0 | -11.7 |
| ff | 125 C | 5.5 | 11.2 | 16.0 | -11.8 |

The rails are stacked, so `inp` and `outp` lie nearer the row than `inn` and `outn`. The tt 27 C deck of the same run was repeated with the drain resistors of the extracted netlists set to 1 mOhm, which moved every figure by under 0.4 uV. Setting the source resistors to 1 mOhm instead brought every figure under 0.4 uV, so the residual offset comes from the extracted source network and not from the stacked drain rails.

The sign and scale of the figure were checked on the schematic at tt and 27 C (`tests/test_pair_bench.py`). A 1 kOhm resistor in the source lead of A moves the offset of `pair_small` by +11.6 mV against I R = +10 mV, and that of `pair_pfet_medium` by -24.3 mV against -20 mV. The excess over I R is the body effect of the raised source.
