* ---------------------------------------------------------------------------
* regulator.spice    model regulator of known error, droop and dropout
* ---------------------------------------------------------------------------
* vout is the smooth lesser of vref - 3 mV - 2 ohm x I and vdd - 150 ohm x I,
* I the load current, with a rounding of 1 mV at the corner:
*   vout = (a + b - sqrt((a - b)^2 + (1 mV)^2)) / 2
* The supply current is 5 uA + 1.02 I, and I is -i(Eout).  fb is not used.
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* set point with droop, and supply less the dropout
Bset     s        vss      V = v(vref,vss) - 3e-3 + 2 * i(Eout)
Bdrop    d        vss      V = v(vdd,vss) + 150 * i(Eout)

* output, the smooth lesser of the two, buffered
Bout     a        vss      V = 0.5 * (v(s,vss) + v(d,vss) - sqrt((v(s,vss) - v(d,vss))^2 + 1e-6))
Eout     vout     vss      a        vss      1

* supply current
Bsupply  vdd      vss      I = 5e-6 - 1.02 * i(Eout)

* a matrix entry at vout for the benches' .nodeset, which KLU needs
* there; it draws 1 pA at 1 V
Rhold    vout     vss      1e12

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
