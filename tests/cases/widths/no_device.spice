* Extracted netlist without a device
.subckt pair_case inp inn outp outn source body
.ends
