* ---------------------------------------------------------------------------
* startup_bump.spice    supply-limited reference plus a supply high pass
* ---------------------------------------------------------------------------
* vout is the smooth lesser of vdd and vref (rounding 1 mV) plus k h, with
* h the supply through a high pass of 10 us (1 kohm and 10 nF) and
* k = 0.05 + 50 per A of load current, 0.0505 at 10 uA and 0.1 at 1 mA.
* vout is buffered, so the load, -i(Eout), moves it only through k.
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* supply high pass
Chp      vdd      h        10n
Rhp      h        vss      1k

* output, buffered
Bout     a        vss      V = 0.5 * (v(vdd,vss) + v(vref,vss) - sqrt((v(vdd,vss) - v(vref,vss))^2 + 1e-6)) + v(h,vss) * (0.05 - 50 * i(Eout))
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
