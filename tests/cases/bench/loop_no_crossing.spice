* ---------------------------------------------------------------------------
* loop_no_crossing.spice    one-pole loop still above unity at 1 GHz
* ---------------------------------------------------------------------------
* vout = 1000 (vref - fb) / (1 + s/p1), p1 = 100 MHz, so the loop gain is
* about 100 at 1 GHz, the top of the probe's sweep.
.subckt ldo vdd vss vref ibias fb vout

* bias input and fb load
Rbias    ibias    vss      100k
Rin      fb       vss      1g

* single pole, dc gain 1000
E1       a1       vss      vref     fb       1000
R1       a1       n1       1
C1       n1       vss      1.5915494n

* output buffer
E3       a3       vss      n1       vss      1
Rout     a3       vout     1

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
