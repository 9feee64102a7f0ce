* ---------------------------------------------------------------------------
* settle_tail.spice    output recovering from a load step with 20 us
* ---------------------------------------------------------------------------
* vout = vref - 2 ohm x I - depth x (I - Ilp), with Ilp the load current I
* through a low pass of 20 us (1 kohm and 20 nF).  A load step sinks vout
* by depth times the step, which recovers with 20 us, slow enough that the
* settle bench still sees the recovery 89 us after each step.  depth is a
* .param default that the tests change in a copy of the cell.
.subckt ldo vdd vss vref ibias fb vout
.param depth=9

* bias input
Rbias    ibias    vss      100k

* load current, 1 V per A, and its low pass
Bcopy    c        vss      V = -i(Eout)
Rlp      c        lp       1k
Clp      lp       vss      20n

* output, buffered
Bout     a        vss      V = v(vref,vss) - 2 * v(c,vss) - {depth} * (v(c,vss) - v(lp,vss))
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
