* ---------------------------------------------------------------------------
* loop_two_pole.spice    two-pole loop with a load-dependent second pole
* ---------------------------------------------------------------------------
* vout = 1000 (vref - fb) / (1 + s/p1) / (1 + s/p2), p1 = 1 kHz and
* p2 = 200 kHz + 800 kHz per mA of load current, so p2 is 208 kHz, 280 kHz
* and 1 MHz at 10 uA, 100 uA and 1 mA.  fb has 1 Gohm to vss and vout 1 ohm
* of output resistance, so that the probe's current injection stays finite.
* The second pole drives and loads n2 with one conductance g2, which makes
* its dc gain 1 at every load and, as n1 and n2 sit at one dc voltage,
* cancels the small-signal term of g2.  The load current is -i(E3).
.subckt ldo vdd vss vref ibias fb vout

* bias input and fb load
Rbias    ibias    vss      100k
Rin      fb       vss      1g

* first pole, dc gain 1000
E1       a1       vss      vref     fb       1000
R1       a1       n1       1
C1       n1       vss      159.15494u

* second pole, g2 in S is 1e-6 p2 in Hz
B2in     vss      n2       I = v(n1,vss) * (0.2 - 800 * i(E3))
B2out    n2       vss      I = v(n2,vss) * (0.2 - 800 * i(E3))
C2       n2       vss      159.15494n

* output buffer
E3       a3       vss      n2       vss      1
Rout     a3       vout     1

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
