* ---------------------------------------------------------------------------
* loop_edge.spice    two-pole loop of settable gain and poles
* ---------------------------------------------------------------------------
* vout = gain (vref - fb) / (1 + s/p1) / (1 + s/p2), with p1 = pole1 and
* p2 = pole2 in Hz.  The defaults put p1 at 0.19 Hz and p2 at 10 Hz, so
* that the loop phase at 1 Hz is -84.95 deg.  gain, pole1 and pole2 are
* .param defaults that the tests change in a copy of the cell.  fb has
* 1 Gohm to vss and vout 1 ohm of output resistance, so that the probe's
* current injection stays finite.
.subckt ldo vdd vss vref ibias fb vout
.param gain=1000
.param pole1=0.19
.param pole2=10

* bias input and fb load
Rbias    ibias    vss      100k
Rin      fb       vss      1g

* first pole
E1       a1       vss      vref     fb       {gain}
R1       a1       n1       1
C1       n1       vss      {0.15915494309 / pole1}

* second pole
E2       a2       vss      n1       vss      1
R2       a2       n2       1
C2       n2       vss      {0.15915494309 / pole2}

* output buffer
E3       a3       vss      n2       vss      1
Rout     a3       vout     1

* the amplifier's nodes x and tail and the pass gate gp, which the benches'
* .nodeset names
Rx       x        vss      1e9
Rtail    tail     vss      1e9
Rgp      gp       vss      1e9
.ends ldo
