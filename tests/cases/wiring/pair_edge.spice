* pair_edge : pairs either side of the 5 % limit
* inp and inn differ by 5.01 %, outp and outn by 4.99 %.
.subckt pair_edge inp inn outp outn body
Cw0 inp body 100f
Cw1 inn body 94.99f
Cw2 outp body 95.01f
Cw3 outn body 100f
.ends pair_edge
