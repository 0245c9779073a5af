* ----------------------------------------------------------------------------
* startup_standin.spice : behavioral gribo_ota with oscillation and memory nets
* ----------------------------------------------------------------------------
* Each output follows its core node through an ideal follower, and the core
* integrates its error from vcm plus half the law into cint. The law sees the
* input plus the stand-in's own output oscillation, so the loop leaves that
* oscillation whole, and the kick into outp is absorbed by the follower.

.subckt gribo_ota vdd vss inp inn outp outn ibias vcm
+ gain=10 gm=0.1m cint=1p
+ osc_hz=50meg osc_on=0 osc_off=1 osc_xp=0 osc_xn=0 osc_xr=0 osc_out=0
+ hold_xp=1k cap_xp=0.2p hold_yp=1k cap_yp=0.2p
+ ramp_cmfb=0 ramp_lift_p=0 down_nbias=0 down_ref_n=0 cmem=1p rmem=1e12

* Oscillation
* The sine is doubled and clipped at one, so that each crest is flat for a
* third of a period and a step of 1 ns lands on it.
Bwave    wave    vss      v = (time >= osc_on) && (time < osc_off) ? max(-1, min(1, 2*sin(2*pi*osc_hz*time))) : 0

* Law and core
Blaw     law     vss      v = gain*(v(inp, inn) + osc_out*v(wave))
Bcorep   vss     corep    i = gm*(v(vcm) + v(law)/2 - v(corep))
Bcoren   vss     coren    i = gm*(v(vcm) - v(law)/2 - v(coren))
Ccorep   corep   vss      {cint}
Ccoren   coren   vss      {cint}

* Output followers
Boutp    outp    vss      v = v(corep) + osc_out*v(wave)/2
Boutn    outn    vss      v = v(coren) - osc_out*v(wave)/2

* Kicked nets
* With a hold of 1e12 the 2 fC kick stays on xp and yp as 2 fC over cap_*.
Bxp      xp_base vss      v = v(vdd)/2 + osc_xp*v(wave)
Rxp      xp      xp_base  {hold_xp}
Cxp      xp      xp_base  {cap_xp}
Byp      yp_base vss      v = v(vdd)/2
Ryp      yp      yp_base  {hold_yp}
Cyp      yp      yp_base  {cap_yp}

* Driven nets
Bxn      xn      vss      v = v(vdd)/2 + osc_xn*v(wave)
Bxr      xr      vss      v = v(vdd)/2 + osc_xr*v(wave)

* Ramp memory
* Charge flows only while v(vdd) lies between 0.45 V and 0.9 V, which the
* ramped copy alone passes through. The lower bound holds both nets at 0 V in
* the ramped copy's operating point, where v(vdd) is 0 V.
Bcmfb    vss     cmfb     i = (v(vdd) > 0.45) && (v(vdd) < 0.9) ? ramp_cmfb : 0
Ccmfb    cmfb    vss      {cmem}
Rcmfb    cmfb    vss      {rmem}
Blift_p  vss     lift_p   i = (v(vdd) > 0.45) && (v(vdd) < 0.9) ? ramp_lift_p : 0
Clift_p  lift_p  vss      {cmem}
Rlift_p  lift_p  vss      {rmem}

* Reference loss memory
* Charge flows only while v(vdd) is above 1.2 V and v(ibias) under 0.3 V,
* which happens in the interrupted copy alone, because the ramped copy's
* v(ibias) stays at a third of its supply.
Bnbias   vss     nbias    i = (v(vdd) > 1.2) && (v(ibias) < 0.3) ? down_nbias : 0
Cnbias   nbias   vss      {cmem}
Rnbias   nbias   vss      {rmem}
Bref_n   vss     ref_n    i = (v(vdd) > 1.2) && (v(ibias) < 0.3) ? down_ref_n : 0
Cref_n   ref_n   vss      {cmem}
Rref_n   ref_n   vss      {rmem}

* Ladder of the other nets, each at its own fraction of vdd
Rl01     vdd     pbias    10k
Rl02     pbias   pbiasl   10k
Rl03     pbiasl  tn       10k
Rl04     tn      tp       10k
Rl05     tp      yn       10k
Rl06     yn      cmd      10k
Rl07     cmd     ca       10k
Rl08     ca      cb       10k
Rl09     cb      gnp      10k
Rl10     gnp     gnn      10k
Rl11     gnn     gpp      10k
Rl12     gpp     gpn      10k
Rl13     gpn     gnr      10k
Rl14     gnr     gpr      10k
Rl15     gpr     bn12     10k
Rl16     bn12    bp13     10k
Rl17     bp13    an1_p    10k
Rl18     an1_p   an2_p    10k
Rl19     an2_p   ap1_p    10k
Rl20     ap1_p   ap2_p    10k
Rl21     ap2_p   an1_n    10k
Rl22     an1_n   an2_n    10k
Rl23     an2_n   ap1_n    10k
Rl24     ap1_n   ap2_n    10k
Rl25     ap2_n   an1_r    10k
Rl26     an1_r   an2_r    10k
Rl27     an2_r   ap1_r    10k
Rl28     ap1_r   ap2_r    10k
Rl29     ap2_r   yr       10k
Rl30     yr      lna      10k
Rl31     lna     lnt      10k
Rl32     lnt     vnrepl   10k
Rl33     vnrepl  lpa      10k
Rl34     lpa     lpt      10k
Rl35     lpt     vprepl   10k
Rl36     vprepl  lga      10k
Rl37     lga     lift_n   10k
Rl38     lift_n  lgr      10k
Rl39     lgr     lgpa     10k
Rl40     lgpa    lgpr     10k
Rl41     lgpr    ref_p    10k
Rl42     ref_p   vss      10k

* Reference input, near an nfet's diode voltage at 10 uA
Rbias    ibias   vss      60k
.ends
