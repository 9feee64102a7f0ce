* ---------------------------------------------------------------------------
* loop_low_gain.spice    one-pole loop of gain 0.5, below unity throughout
* ---------------------------------------------------------------------------
* vout = 0.5 (vref - fb) / (1 + s/p1), p1 = 1 kHz.
.subckt ldo vdd vss vref ibias fb vout

* bias input and fb load
Rbias    ibias    vss      100k
Rin      fb       vss      1g

* single pole, dc gain 0.5
E1       a1       vss      vref     fb       0.5
R1       a1       n1       1
C1       n1       vss      159.15494u

* output buffer
E3       a3       vss      n1       vss      1
Rout     a3       vout     1

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
