* ---------------------------------------------------------------------------
* startup_tail.spice    start-up output partly behind a 40 us low pass
* ---------------------------------------------------------------------------
* m is the smooth lesser of vdd and vref (rounding 1 mV) and lp is m through
* a low pass of 40 us (1 kohm and 40 nF).  vout = (1 - share) m + share lp,
* buffered so the load does not move it, so that the share of the output
* behind the low pass sets how far vout still moves at the end of the
* start-up run.  share is a .param default that the tests change in a copy
* of the cell.
.subckt ldo vdd vss vref ibias fb vout
.param share=0.4

* bias input
Rbias    ibias    vss      100k

* lesser of vdd and vref
Bmin     m        vss      V = 0.5 * (v(vdd,vss) + v(vref,vss) - sqrt((v(vdd,vss) - v(vref,vss))^2 + 1e-6))

* low pass
Rlp      m        lp       1k
Clp      lp       vss      40n

* output, buffered
Bout     a        vss      V = (1 - {share}) * v(m,vss) + {share} * v(lp,vss)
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
