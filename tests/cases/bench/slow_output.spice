* ---------------------------------------------------------------------------
* slow_output.spice    output with a time constant of 100 us
* ---------------------------------------------------------------------------
* The source is the smooth lesser of vdd and vref (rounding 1 mV), and the
* output's time constant is 100 us, too slow for the step, settle and
* startup runs.
.subckt ldo vdd vss vref ibias fb vout

* bias input
Rbias    ibias    vss      100k

* lesser of vdd and vref
Bmin     a        vss      V = 0.5 * (v(vdd,vss) + v(vref,vss) - sqrt((v(vdd,vss) - v(vref,vss))^2 + 1e-6))

* Thevenin output
Rout     a        vout     10
Cout     vout     vss      10u

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
