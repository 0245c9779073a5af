# Gribo Review Table

## 1 Design review findings

Every finding of the design review is listed below with the test or run that covers it. A finding whose part is not built yet names the part and its row in `signoff/pending`, and it is not covered until that part lands.

| No. | Finding | Test or run | Status |
|---|---|---|---|
| R1 | p-channel cascodes of the auxiliary amplifiers are off with pfet_01v8 | pfet_01v8_lvt is a library device with its own 0.35 um length limit (`tests/test_devices.py`). `pair_pfet_medium` is drawn in pfet_01v8_lvt and passes DRC, LVS, extraction and the pair row in `make test`. The `op` bench with `headroom_mv` at ss -40 C and ff 125 C waits for the OTA (`gribo:design:ota_sizing`, `ota:spec:*`). | pfet_01v8_lvt in the primitives done, OTA part open |
| R2 | auxiliary offset leaks into the input offset | sizing test printing each offset term, `input_offset` over 40 samples | open (`gribo:design:ota_sizing`, `ota:spec:input_offset`) |
| R3 | the quarter-width boost fault may not fail the gain row | hand prediction and patched run at all nine points | open (`ota:faults:boost_quarter_width`) |
| R4 | the checker rejects correct cells | the pair generator writes `build/tcl/CELL.groups.json` naming the groups by drain net, the dummies' net (`source`) and the ring with the groups it encloses (`tests/test_tcl.py`). The checker itself is not built. | open (`gribo:check:matched_groups`) |
| R5 | moving one finger in the GDS breaks the device or changes nothing | `[[fault]]` entry with the ABAB patch to the pair generator | open (`gribo:faults:off_centroid`) |
| R6 | the ring fault on a GuardRing cell is judged by nothing | `[[fault]]` entry on `pair_medium`, GuardRing cells in LVS | open (`gribo:faults:open_ring`, `gribo:cells:guard_ring`) |
| R7 | LVS references carry no `.subckt` card and the wrong width | `tests/test_netlist.py` (real card named after each size, sizes as numbers), `tests/test_devices.py` (W/nf, off-grid and undersized fingers refused), `tests/test_widths.py` (drawn widths of every size against its netlist), and `lvs` passing on the four pair cells in `make test` | done for the pair |
| R8 | the forward-bias row can pass on a bad script | tests of the `op` script (nfet +350 mV, pfet +350 mV, swapped terminals, reverse bias, garbled netlist) and one comparison with `@m...[vbs]` | open (`gribo:bench:op_junction_script`) |
| R9 | rail-to-rail input is never exercised | `input_range_low` and `input_range_high` in CI, hand prediction of the offset fault | open (`ota:spec:input_range_*`, `ota:faults:input_half_width`) |
| R10 | stretch rows in the pending list fail CI, and no release could be cut | `signoff/pending` holds binding rows, cells, views and faults, and `gribo:stretch:` rows only while their bench is missing. `make test` prints the list. | done |
| R11 | the 1.2 V table is out of reach for this topology | the 1.2 V rows stay printed as stretch rows, crossing run outside CI | open (`gribo:runs:crossings`, `gribo:stretch:*_1v2`) |
| R12 | CI time was underestimated | CI wall time recorded in section 3 at each landing | recorded from release 0.1 on |

## 2 Second review cases

Three cases were raised against the plan from reading alone. Each was checked with the shortest run that shows it, or by arithmetic where the part is not built. The rules below bind the parts when they are built, and each case has its own row in `signoff/pending` until then.

### 2.1 Internal loops can oscillate while every binding row passes

The `loop` bench probes only the outer differential loop and the common-mode loop. A boost loop (auxiliary amplifier, cascode, node X back to the body) or a replica loop with right-half-plane poles would leave the DC and AC rows unaffected, and only the stretch `settle` bench runs a transient. The case holds for the plan. No OTA exists yet, so nothing was simulated.

Rule for the `loop` bench: every boost loop and replica loop is broken by a probe at all nine points, and the bench fails when any of them has less than 45 degrees of phase margin or no crossing. Pending row `gribo:bench:internal_loops`.

### 2.2 M1 cannot hold both the body bias and its saturation margin

The body of M11n is node X, the drain of M1. With M11n's source on the rail, the replica's 100 mV body bias sets M1's drain-source voltage to 100 mV, while the offset budget keeps M1 150 mV above saturation. The run `ngspice -b benches/review/m1_saturation.sp` (nfet_01v8, W/L = 20/1, 40 uA, tt) gives the saturation voltages in the following table.

| Temperature | V_GS | V_DS,sat | X for 150 mV margin |
|---|---|---|---|
| -40 C | 0.731 V | 99 mV | 249 mV |
| 27 C | 0.699 V | 124 mV | 274 mV |
| 125 C | 0.659 V | 157 mV | 307 mV |

At 100 mV M1 is in triode at 27 C and 125 C, and at the margin node X would forward-bias M11n by up to 307 mV, over the 300 mV limit of `junction_forward_bias`. The case holds.

Rule for the OTA sizing: the sources of M11n and M14p are lifted off their rails by a replica-biased drop of about 150 mV, so that the body-source bias stays near 100 mV while M1 and M4 keep their margin, and the gate biases of M12 and M13 move with them. The sizing test prints the drain-source voltage, saturation voltage and body-source bias of M1, M4, M11n and M14p at ss -40 C and ff 125 C. Pending row `gribo:design:boost_source_bias`.

### 2.3 The input-range bench passes a dead zone inside the range

`icmr` prints the lowest and highest common modes at which the gain is 60 dB, but nothing requires 60 dB between them. A gap near the hand-over of the two pairs (about 1.0 V at ss -40 C) would pass both rows. The case holds for the plan. No OTA exists yet, so nothing was simulated.

Rule for the `icmr` bench: the sweep starts at vcm and steps outwards each way in steps of at most 50 mV, stops at the first point under 60 dB and prints the last passing value. The bench fails when the gain at vcm itself is under 60 dB. Its script is tested on a gain table with a dip inside the range, which must narrow the printed range. Pending row `gribo:bench:icmr_outward_sweep`.

## 3 CI wall time

The wall time of `.ci/run` at each landing is recorded in the following table.

| Landing | Content | Wall time | Cores |
|---|---|---|---|
| release 0.1, common-centroid pair | pair cells through DRC, LVS, extraction and the pair row, unit tests | 55 s (8 cores), 63 s (2 cores by `taskset -c 0,1`) | 8 and 2 |
