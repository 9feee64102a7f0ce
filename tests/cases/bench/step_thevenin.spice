* ---------------------------------------------------------------------------
* step_thevenin.spice    vref behind 10 ohm with 20 nF
* ---------------------------------------------------------------------------
* The time constant is 0.2 us, so vout has settled 5 us after a load step
* at 10 ohm times the step below its level before it.
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* Thevenin output
E1       a        vss      vref     vss      1
Rout     a        vout     10
Cout     vout     vss      20n

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
