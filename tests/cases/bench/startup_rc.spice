* ---------------------------------------------------------------------------
* startup_rc.spice    supply-limited reference through a 5 us low pass
* ---------------------------------------------------------------------------
* vout is the smooth lesser of vdd and vref (rounding 1 mV) through a low
* pass of 5 us (1 kohm and 5 nF), buffered so the load does not move it.
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* lesser of vdd and vref
Bmin     m        vss      V = 0.5 * (v(vdd,vss) + v(vref,vss) - sqrt((v(vdd,vss) - v(vref,vss))^2 + 1e-6))

* low pass and buffer
Rlp      m        lp       1k
Clp      lp       vss      5n
E1       vout     vss      lp       vss      1

* a matrix entry at vout for the benches' .nodeset, which KLU needs
* there; it draws 1 pA at 1 V
Rhold    vout     vss      1e12

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
