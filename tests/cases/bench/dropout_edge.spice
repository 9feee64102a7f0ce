* ---------------------------------------------------------------------------
* dropout_edge.spice    regulator of 0.8 V set point and settable headroom
* ---------------------------------------------------------------------------
* vout is the smooth lesser of vref - 200 mV and vdd - headroom, with a
* rounding of 1 mV at the corner:
*   vout = (a + b - sqrt((a - b)^2 + (1 mV)^2)) / 2
* The load does not move it.  The low set point lets vout fall 10 mV near
* vin = vref - 0.1 V, the bottom of the dropout sweep, while it stays below
* vin.  headroom is a .param default that the tests change in a copy of
* the cell.
.subckt ldo vdd vss vref ibias fb vout
.param headroom=0.115

* bias input
Rbias    ibias    vss      100k

* set point, and supply less the headroom
Bset     s        vss      V = v(vref,vss) - 0.2
Bdrop    d        vss      V = v(vdd,vss) - {headroom}

* output, the smooth lesser of the two, buffered
Bout     a        vss      V = 0.5 * (v(s,vss) + v(d,vss) - sqrt((v(s,vss) - v(d,vss))^2 + 1e-6))
Eout     vout     vss      a        vss      1

* a matrix entry at vout for the benches' .nodeset, which KLU needs
* there; it draws 1 pA at 1 V
Rhold    vout     vss      1e12

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
