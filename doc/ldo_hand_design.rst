.. ---------------------------------------------------------------------------
.. ldo_hand_design.rst    hand-sized LDO of step 1 and its window
.. ---------------------------------------------------------------------------

==========================================
LDO, hand-sized design of step 1
==========================================

1. Circuit
==========

The cell ``ldo`` is a PMOS-pass regulator with a five-transistor error
amplifier, a light-load sink mirrored from ibias, a Miller capacitor and an
on-chip MIM load bank. Its ports in subcircuit order are vdd, vss, vref, ibias,
fb and vout. The benches join fb to vout and push iref = 1 uA into ibias from
an ideal source outside the cell. The sizes come from designs/ldo/design.yaml
and the netlist from ``python3 -m namsa.netlist designs/ldo/design.yaml
cells/ldo.spice``.

The devices are listed below with the size of each one.

=========  ==================  ===============  ==========  =====  =======  ============
key        instance            model            finger W    L      fingers  total W
=========  ==================  ===============  ==========  =====  =======  ============
ser        XMser               pfet_01v8_lvt    8 um        1 um   220      1,760 um
amp_in     XMin_d, XMin_o      nfet_01v8        2 um        2 um   2        4 um each
amp_load   XMld_d, XMld_o      pfet_01v8_lvt    8 um        2 um   4        32 um each
amp_tail   XMtail              nfet_01v8        1 um        2 um   4        4 um
amp_mir    XMmir               nfet_01v8        1 um        2 um   2        2 um
bleed      XMbleed (mirror)    nfet_01v8        1 um        2 um   34       34 um
=========  ==================  ===============  ==========  =====  =======  ============

The capacitors are cap_mim_m3_1. The capacitances are typical-corner
estimates at 2.00 fF/um2 and 0.19 fF/um of perimeter.

=========  ==================  ===================  ===============
key        instances           plate                estimate
=========  ==================  ===================  ===============
cc         XCc, gp to vout     30 um by 30 um       1.82 pF
cload      XCload1 to 8        25 um by 25 um each  10.15 pF total
=========  ==================  ===================  ===============

The tail carries 4/2 of iref (2 uA) and the bleed 34/2 of iref (17 uA), so
that their sum stays under the 20 uA of the amp_current row. iref is the
specification's 1 uA, and no run gave a reason to change it.

2. Hand calculation
===================

2.1 Pass length and width
-------------------------

The pass was sized from single-device dc sweeps of pfet_01v8_lvt in batch
ngspice, W = 10 um, source and body at vdd, Vsg swept in 5 mV steps, one run
per corner with L = 0.35, 0.5, 0.75 and 1 um side by side. The sweep was a
scratch script and is not kept in the repository. The cold runs hold
Vsd = 0.2 V at vdd = 1.2 V and the hot runs hold Vsd = 0.5 V at vdd = 1.5 V.

The table below gives the cold drive at Vsg = 0.85 V, the width that 1 mA
needs, and the hot current at Vsg = 0.12 V as a share of the sf cold drive.

======  ============  ========  ============  ========  ===========  ===========  =======  =======
L       ss -40 C      W, ss     sf -40 C      W, sf     ff 125 C     fs 125 C     ff/sf    fs/sf
======  ============  ========  ============  ========  ===========  ===========  =======  =======
0.35    6.41 uA/um    156 um    4.78 uA/um    209 um    906 nA/um    1423 nA/um   19.0 %   29.8 %
0.5     2.86 uA/um    350 um    1.71 uA/um    584 um    175 nA/um    360 nA/um    10.2 %   21.0 %
0.75    1.53 uA/um    654 um    0.83 uA/um    1207 um   51 nA/um     120 nA/um    6.1 %    14.4 %
1.0     1.09 uA/um    918 um    0.58 uA/um    1727 um   27.5 nA/um   67.3 nA/um   4.8 %    11.6 %
======  ============  ========  ============  ========  ===========  ===========  =======  =======

The hot-to-cold ratio falls fourfold from L = 0.35 um to L = 1 um, so the
short pass would leak four times more per mA of drive. L = 1 um was kept for
that reason, although a 0.35 um pass would be eight times smaller. Longer
lengths were not taken because the sf width would pass the 2,000 um ceiling.

The drive-limiting corner is sf at -40 C. At that condition the window run
(section 3) puts the tail at 0.301 V and the output-side input's saturation
voltage at 66 mV, so the amplifier gives the pass a Vsg of about 0.83 V before
that input leaves saturation. The sweep gives 0.455 uA/um at 0.833 V and
0.579 uA/um at 0.85 V, so 1 mA needs 2,200 um at the first and 1,727 um at the
second. The pass was set to 220 fingers of 8 um (1,760 um), which carries
1.02 mA at Vsg = 0.85 V and accepts a slight triode entry of the output-side
input at sf.

2.2 Light-load sink
-------------------

At ff, 125 C, 1.5 V the gate can rise to vdd less the output-side load's
saturation voltage, which the window run reads as 93 mV. The sweep gives
17.98 nA/um at Vsg = 0.093 V, so the 1,760 um pass carries 31.6 uA there, and
27.8 uA at 0.085 V. With 10 uA of load the sink must take 22 uA to keep the
load in saturation, and with the 2 uA tail this exceeds the 20 uA budget. The
bleed was set at 17 uA, the most the budget leaves, and the load is allowed
to enter triode by a few millivolts at ff. The mirror form was chosen over
the gated form because its current follows iref and not the pass gate, so its
worst case is the same at every condition.

2.3 Amplifier
-------------

The amplifier figures below are read from the tt, 27 C, 1 mA window run.

==============  ===========  ============================
device          current      saturation voltage (vdsat)
==============  ===========  ============================
amp_tail        1.93 uA      99 mV
amp_in          0.96 uA      75 mV
amp_load        0.96 uA      68 mV
ser             1.0 mA       149 mV
==============  ===========  ============================

The input pair runs at 0.24 uA/um. Widening it lowered the ff error and
raised the sf error (run E3 of section 2.4), so W/L = 2 was kept. The loads are wide for a low saturation voltage at ff and
2 um long for output resistance at sf. Each input device has 8 um2 of gate
and each load 64 um2, for mismatch.

2.4 Iterations
--------------

The table below records the window runs on variant netlists, each made with
``python3 -m namsa.window --cell <variant netlist> --only sf_1mA ff_10uA``.
The error is vout minus vref.

========  ========  ===============  ===============  ========  ==========  ==========  ========
run       pass      amp_in W/L       amp_load W/L     tail      sf error    ff error    iq, ff
========  ========  ===============  ===============  ========  ==========  ==========  ========
first     1760 um   2/2 um, nf 2     4/2 um, nf 2     4 uA      -5.3 mV     49.7 mV     16.4 uA
A         1200 um   1/4 um, nf 2     4/2 um, nf 2     2 uA      -18.5 mV    23.5 mV     18.6 uA
E3        1200 um   4/2 um, nf 2     8/1 um, nf 4     2 uA      -39.8 mV    4.3 mV      18.6 uA
F3        1760 um   1/4 um, nf 2     8/1 um, nf 4     2 uA      -13.7 mV    13.9 mV     18.6 uA
G1        1760 um   2/2 um, nf 2     8/2 um, nf 4     2 uA      -11.8 mV    12.5 mV     18.6 uA
chosen    1760 um   2/2 um, nf 2     8/2 um, nf 4     2 uA      -11.8 mV    11.7 mV     19.6 uA
========  ========  ===============  ===============  ========  ==========  ==========  ========

The bleed was 12.5 uA in the first run, 16.5 to 16.6 uA from A to G1 and 17.6 uA in
the chosen run. A narrower pass helps ff and hurts sf, and so does a wider
input pair. Longer loads help sf and hurt ff.

3. Window
=========

The table below was produced by ``make window``, that is
``python3 -m namsa.window``, which runs one ngspice operating point per
condition on cells/ldo.spice with ideal vref = 1.0 V, iref = 1 uA and a load
current source, and writes build/window/window.csv. The saturation margin is
\|vds\| less \|vdsat\| from the vectors
``@m.xldo.<instance>.m<model>[vds]`` and ``[vdsat]``, for example
``@m.xldo.xmld_o.msky130_fd_pr__pfet_01v8_lvt[vds]``. The bleed current is
``@m.xldo.xmbleed.msky130_fd_pr__nfet_01v8[id]``, and iq is the vdd source
current less the load.

==========  ========  =======  =======  ======  ======  ======  ======  ======  ======  =======  =======
condition   gate      vout     tail     ser     in_d    in_o    ld_d    ld_o    tail    bleed    iq
==========  ========  =======  =======  ======  ======  ======  ======  ======  ======  =======  =======
ss 1 mA     0.4034    0.9975   0.2694   81.5    200.3   72.4    617.3   744.1   187.2   17.55    19.43
sf 1 mA     0.3502    0.9882   0.3009   96.2    114.0   -17.2   673.6   799.0   220.0   17.64    19.55
ff 10 uA    1.4150    1.0117   0.4016   424.3   805.5   921.1   102.4   -7.6    281.9   17.65    19.62
tt 10 uA    0.9851    1.0013   0.3277   299.7   493.2   582.8   385.2   296.2   228.4   17.59    19.52
tt 1 mA     0.7494    0.9979   0.3258   203.3   496.8   347.9   384.5   532.4   226.5   17.58    19.51
fs 10 uA    1.4745    1.0629   0.3879   371.9   845.3   1006.8  52.6    -79.8   265.2   17.62    19.58
==========  ========  =======  =======  ======  ======  ======  ======  ======  ======  =======  =======

Voltages are in V, margins in mV and currents in uA. The conditions are
ss and sf at -40 C and 1.2 V, ff and fs at 125 C and 1.5 V, and tt at 27 C
and 1.35 V. The fs row is not a locked corner.

4. What is not met
==================

The window is not closed. The output error is -11.8 mV at sf, -40 C, 1.2 V,
1 mA and +11.7 mV at ff, 125 C, 1.5 V, 10 uA, against 10 mV. At sf the
output-side input is 17 mV into triode and at ff the output-side load is
8 mV into triode. The largest iq is 19.62 uA at ff, inside the 20 uA of the
amp_current row with 0.38 uA of margin. No hand sizing tried here met both
ends, since every change that helped one end hurt the other (section 2.4).

The fs corner at 125 C is leakier than ff for the pass. The sweep of section
2.1 gives 2.4 times the ff current at Vsg = 0.12 V and L = 1 um, and the
window run at fs reads vout = 1.0629 V (62.9 mV error) with the same bleed.
The fs corner is not locked, so this is recorded and not designed for.

These figures are operating points only. Load regulation, dropout, mismatch
and loop stability were not run in this step.
