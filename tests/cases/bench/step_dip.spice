* ---------------------------------------------------------------------------
* step_dip.spice    output that dips with a load step and recovers
* ---------------------------------------------------------------------------
* vout = vref - 2 ohm x I - 20 ohm x (I - Ilp), with Ilp the load current
* I through a low pass of 1 us (1 kohm and 1 nF).  A load step sinks vout
* by 20 ohm of the step, which recovers with 1 us, and leaves 2 ohm of it.
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* load current, 1 V per A, and its low pass
Bcopy    c        vss      V = -i(Eout)
Rlp      c        lp       1k
Clp      lp       vss      1n

* output, buffered
Bout     a        vss      V = v(vref,vss) - 2 * v(c,vss) - 20 * (v(c,vss) - v(lp,vss))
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
