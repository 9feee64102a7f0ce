* ---------------------------------------------------------------------------
* step_sag.spice    output that keeps sinking after a load step
* ---------------------------------------------------------------------------
* vout = vref - 10 ohm x I - sag x Ilp, with Ilp the load current I through
* a low pass of 2 us (1 kohm and 2 nF).  A load step sinks vout at once by
* 10 ohm of the step and then by sag of it with 2 us, so that vout still
* falls at the end of the step run.  sag is a .param default that the
* tests change in a copy of the cell.
.subckt ldo vdd vss vref ibias fb vout
.param sag=5

* bias input
Rbias    ibias    vss      100k

* load current, 1 V per A, and its low pass
Bcopy    c        vss      V = -i(Eout)
Rlp      c        lp       1k
Clp      lp       vss      2n

* output, buffered
Bout     a        vss      V = v(vref,vss) - 10 * v(c,vss) - {sag} * v(lp,vss)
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
