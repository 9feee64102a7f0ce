* ---------------------------------------------------------------------------
* psrr_highpass.spice    supply path through a 1 kHz high pass
* ---------------------------------------------------------------------------
* vout = vref + k h behind 2 ohm, with h the supply through a high pass of
* 1 kHz (159.15494 nF and 1 kohm) and k = 0.01 + 10 per A of load current,
* so k is 0.0101 at 10 uA and 0.02 at 1 mA.  h is 0 at dc, and the load
* current is -i(E1).
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* supply high pass
Chp      vdd      h        159.15494n
Rhp      h        vss      1k

* output
Bout     a        vss      V = v(vref,vss) + v(h,vss) * (0.01 - 10 * i(E1))
E1       b        vss      a        vss      1
Rout     b        vout     2

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
