* ---------------------------------------------------------------------------
* supply_return.spice    output behind 2 ohm, returning 5 uA into vdd
* ---------------------------------------------------------------------------
* vout = vref - 2 ohm x I, whatever vdd.  The supply current is I - 5 uA,
* so the cell returns 5 uA of the load current into vdd.  I is -i(E1).
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* output
E1       a        vss      vref     vss      1
Rout     a        vout     2

* supply current
Bsupply  vdd      vss      I = -i(E1) - 5e-6

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
