* ---------------------------------------------------------------------------
* loop_positive.spice    two-pole loop of positive feedback
* ---------------------------------------------------------------------------
* vout = 1000 (fb - vref) / (1 + s/p1) / (1 + s/p2), p1 = 1 kHz and
* p2 = 1 MHz.  The loop gain is -1000 at dc, a phase of 180 deg.
.subckt ldo vdd vss vref ibias fb vout

* bias input and fb load
Rbias    ibias    vss      100k
Rin      fb       vss      1g

* first pole, dc gain 1000 of the swapped sense
E1       a1       vss      fb       vref     1000
R1       a1       n1       1
C1       n1       vss      159.15494u

* second pole
E2       a2       vss      n1       vss      1
R2       a2       n2       1
C2       n2       vss      159.15494n

* output buffer
E3       a3       vss      n2       vss      1
Rout     a3       vout     1

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
