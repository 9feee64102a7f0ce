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
an ideal source outside the cell. The sizes came from designs/ldo/design.yaml
and the netlist from ``python3 -m namsa.netlist designs/ldo/design.yaml
cells/ldo.spice``. ``namsa size`` has since replaced both (LDO sizing), and
the hand-sized table is kept as tests/cases/ldo_hand/design.yaml with its
netlist tests/cases/ldo_hand/ldo.spice. ``python3 -m namsa.window --cell
tests/cases/ldo_hand/ldo.spice`` repeats the window runs of this page on it.

The devices are listed below with the size of each one.

=========  ==================  ===============  ==========  ======  =======  ============
key        instance            model            finger W    L       fingers  total W
=========  ==================  ===============  ==========  ======  =======  ============
ser        XMser               pfet_01v8_lvt    8 um        1.5 um  416      3,328 um
amp_in     XMin_d, XMin_o      nfet_01v8        1 um        4 um    2        2 um each
amp_load   XMld_d, XMld_o      pfet_01v8_lvt    8 um        2 um    4        32 um each
amp_tail   XMtail              nfet_01v8        1 um        2 um    2        2 um
amp_mir    XMmir               nfet_01v8        1 um        2 um    2        2 um
bleed      XMbleed (mirror)    nfet_01v8        1 um        2 um    36       36 um
=========  ==================  ===============  ==========  ======  =======  ============

The capacitors are cap_mim_m3_1. The capacitances are typical-corner
estimates at 2.00 fF/um2 and 0.19 fF/um of perimeter.

=========  ==================  ===================  ===============
key        instances           plate                estimate
=========  ==================  ===================  ===============
cc         XCc, gp to vout     30 um by 30 um       1.82 pF
bank       XCbank1 to 8        25 um by 25 um each  10.15 pF total
=========  ==================  ===================  ===============

The tail carries 2/2 of iref (1 uA) and the bleed 36/2 of iref (18 uA), so
that their sum stays under the 20 uA of the amp_current row. iref is the
specification's 1 uA, and no run gave a reason to change it.

2. Hand calculation
===================

2.1 Pass length and width
-------------------------

The pass was sized from single-device dc sweeps of pfet_01v8_lvt made with
``python3 -m namsa.devsweep pass``. Each corner and temperature is one batch
ngspice run with W = 10 um, source and body joined, every length its own
instance and Vsg swept from 0 to 1.2 V in 5 mV steps. The cold runs are ss
and sf at -40 C with Vsd = 0.2 V, and the hot runs are ff and fs at 125 C
with Vsd = 0.5 V. Currents between sweep points are interpolated on a
logarithmic scale, and a bias outside the sweep is refused.

The table below was printed by ``python3 -m namsa.devsweep pass --lengths
0.35 0.5 0.75 1 1.5 2 3``. It gives the cold drive at Vsg = 0.85 V, the width
that 1 mA needs, and the hot current at Vsg = 0.12 V as a share of the sf cold
drive. The sweep names sf as the drive-limiting corner at every length.

======  ============  ========  ============  ========  ===========  ===========  =======  =======
L       ss -40 C      W, ss     sf -40 C      W, sf     ff 125 C     fs 125 C     ff/sf    fs/sf
======  ============  ========  ============  ========  ===========  ===========  =======  =======
0.35    6.408 uA/um   156 um    4.777 uA/um   209 um    905.8 nA/um  1423 nA/um   18.96 %  29.79 %
0.5     2.855 uA/um   350 um    1.711 uA/um   584 um    175.2 nA/um  359.6 nA/um  10.24 %  21.02 %
0.75    1.530 uA/um   654 um    0.829 uA/um   1207 um   50.92 nA/um  119.7 nA/um  6.14 %   14.44 %
1.0     1.089 uA/um   918 um    0.579 uA/um   1727 um   27.53 nA/um  67.29 nA/um  4.76 %   11.62 %
1.5     0.687 uA/um   1455 um   0.365 uA/um   2742 um   16.08 nA/um  40.53 nA/um  4.41 %   11.11 %
2.0     0.474 uA/um   2111 um   0.249 uA/um   4018 um   11.12 nA/um  28.39 nA/um  4.47 %   11.41 %
3.0     0.334 uA/um   2992 um   0.183 uA/um   5455 um   7.56 nA/um   18.94 nA/um  4.13 %   10.33 %
======  ============  ========  ============  ========  ===========  ===========  =======  =======

The hot-to-cold ratio falls fourfold from L = 0.35 um to L = 1 um. Beyond
1 um it falls slowly and not monotonically, from 4.76 % at 1 um to 4.41 % at
1.5 um, 4.47 % at 2 um and 4.13 % at 3 um. Taken against the ss drive, the
same run gives 2.53 % at 1 um and 2.26 % at 3 um (hand calculation from the
table), in line with the plan's probe, which found the ratio nearly flat from
1 to 4 um (the plan, section 2).

The table below gives the same figures at the pass's operating points in the
chosen design's window run (section 3), Vsg = 0.838 V at sf and 0.082 V at
ff. It was printed by ``python3 -m namsa.devsweep pass --lengths 1 1.5 2 3
--cold-vsg 0.838 --hot-vsg 0.082``.

======  ============  ========  ============  ========  ===========  ===========  =======  =======
L       ss -40 C      W, ss     sf -40 C      W, sf     ff 125 C     fs 125 C     ff/sf    fs/sf
======  ============  ========  ============  ========  ===========  ===========  =======  =======
1.0     0.959 uA/um   1043 um   0.489 uA/um   2044 um   15.04 nA/um  38.61 nA/um  3.07 %   7.89 %
1.5     0.602 uA/um   1660 um   0.307 uA/um   3260 um   8.61 nA/um   22.78 nA/um  2.81 %   7.42 %
2.0     0.414 uA/um   2413 um   0.209 uA/um   4784 um   5.92 nA/um   15.85 nA/um  2.83 %   7.58 %
3.0     0.294 uA/um   3400 um   0.155 uA/um   6439 um   4.05 nA/um   10.65 nA/um  2.61 %   6.86 %
======  ============  ========  ============  ========  ===========  ===========  =======  =======

L = 1.5 um was taken. It leaks 8 % less than 1 um per mA of sf drive at these
operating points, 2 um is no better, and 3 um would need 6,439 um for 1 mA,
beyond the 4,000 um the layout accepts. The pass must carry 1 mA plus the
18.69 uA bleed at sf, which at 0.307 uA/um needs about 3,320 um (hand
calculation). It was set to 416 fingers of 8 um, 3,328 um.

2.2 Light-load sink
-------------------

At ff, 125 C, 1.5 V the gate can rise to vdd less the output-side load's
saturation voltage. In the chosen design's window run (section 3) the gate
sits at 1.4177 V with that load 5.4 mV inside saturation, so the pass sees
Vsg = 82 mV. The sweep of section 2.1 gives 8.61 nA/um there, so the
3,328 um pass carries 28.7 uA (hand calculation), which the 10 uA load and
the 18.69 uA bleed of the same run take. The tail takes 0.98 uA in that run,
and with the bleed the sum is 19.67 uA against the 20 uA of the amp_current
row. The mirror form was kept over the gated form. At ff, the binding
corner, either form may take only what the budget leaves, and the mirror's
current follows iref and not the pass gate.

2.3 Amplifier
-------------

The amplifier figures below are read from the ``[id]`` and ``[vdsat]``
vectors of the tt, 27 C, 1 mA window run (section 3). The input and load
currents are half the tail current (hand calculation).

==============  ===========  ============================
device          current      saturation voltage (vdsat)
==============  ===========  ============================
amp_tail        0.96 uA      99 mV
amp_in          0.48 uA      102 mV
amp_load        0.48 uA      57 mV
ser             1.0 mA       141 mV
==============  ===========  ============================

The input pair runs at 0.24 uA/um with L = 4 um. The dense, long input needs
more Vgs than the 2/2 um pair of the first sizing, which lowers the tail and
gives the output-side input more drain voltage at sf (section 4). The tail
was halved to 1 uA so that the bleed can take 18 uA inside the budget. The
loads are wide for a low saturation voltage at ff and 2 um long for output
resistance at sf. Each input device keeps 8 um2 of gate and each load
64 um2, for mismatch.

2.4 Iterations
--------------

The table below records the window runs of the first sizing on variant
netlists, each made with ``python3 -m namsa.window --cell <variant netlist>
--only sf_1mA ff_10uA``. The error is vout minus vref. The row named previous
is the design before this revision.

========  ========  ===============  ===============  ========  ==========  ==========  ========
run       pass      amp_in W/L       amp_load W/L     tail      sf error    ff error    iq, ff
========  ========  ===============  ===============  ========  ==========  ==========  ========
first     1760 um   2/2 um, nf 2     4/2 um, nf 2     4 uA      -5.3 mV     49.7 mV     16.4 uA
A         1200 um   1/4 um, nf 2     4/2 um, nf 2     2 uA      -18.5 mV    23.5 mV     18.6 uA
E3        1200 um   4/2 um, nf 2     8/1 um, nf 4     2 uA      -39.8 mV    4.3 mV      18.6 uA
F3        1760 um   1/4 um, nf 2     8/1 um, nf 4     2 uA      -13.7 mV    13.9 mV     18.6 uA
G1        1760 um   2/2 um, nf 2     8/2 um, nf 4     2 uA      -11.8 mV    12.5 mV     18.6 uA
previous  1760 um   2/2 um, nf 2     8/2 um, nf 4     2 uA      -11.8 mV    11.7 mV     19.6 uA
========  ========  ===============  ===============  ========  ==========  ==========  ========

The bleed was 12.5 uA in the first run, 16.5 to 16.6 uA from A to G1 and
17.6 uA in the previous design. The pass length in these runs is 1 um.

The table below records the runs of this revision. Each starts from the
previous design and changes the sizes shown. Each variant netlist was
written by namsa.netlist from an edited copy of design.yaml, and each run
was made with ``python3 -m namsa.window --cell build/variants/<run>/ldo.spice
--build build/variants/<run>/window --only sf_1mA ff_10uA``. The variants are
not committed. The tail and bleed columns give the nominal mirror ratios
times iref. No run was named H20, and H3 was run last.

=====  ================  ==============  ==============  =======  =======  ========  ========  ========
run    pass              amp_in W/L, nf  amp_load W/L    tail     bleed    sf error  ff error  iq, ff
=====  ================  ==============  ==============  =======  =======  ========  ========  ========
H1     1760 um x 1 um    2/2 um, 2       8/2 um, 4       1 uA     18 uA    -18.4 mV  6.9 mV    19.67 uA
H2     1760 um x 1 um    8/2 um, 2       8/2 um, 4       2 uA     17 uA    -30.9 mV  10.6 mV   19.63 uA
H4     1760 um x 1 um    0.5/8 um, 2     8/2 um, 4       1 uA     18 uA    -13.0 mV  13.0 mV   19.66 uA
H5     1760 um x 1 um    0.5/8 um, 2     8/2 um, 4       2 uA     17 uA    -11.1 mV  29.0 mV   19.58 uA
H6     1760 um x 1 um    1/4 um, 2       8/2 um, 4       1 uA     18 uA    -12.9 mV  8.1 mV    19.66 uA
H7     1840 um x 1 um    1/4 um, 2       8/2 um, 4       1 uA     18 uA    -11.9 mV  8.9 mV    19.66 uA
H8     1760 um x 1 um    2/4 um, 2       8/2 um, 4       1 uA     18 uA    -16.7 mV  7.2 mV    19.67 uA
H9     1760 um x 1 um    1/2 um, 2       8/2 um, 4       1 uA     18 uA    -13.5 mV  7.4 mV    19.67 uA
H10    1920 um x 1 um    2/2 um, 2       8/2 um, 4       1 uA     18 uA    -15.4 mV  8.1 mV    19.67 uA
H11    1760 um x 1 um    2/2 um, 2       8/4 um, 4       1 uA     18 uA    -17.5 mV  8.8 mV    19.67 uA
H12    1760 um x 1 um    2/2 um, 2       8/2 um, 4       0.5 uA   18.5 uA  -28.8 mV  2.6 mV    19.92 uA
H13    1760 um x 1 um    1/4 um, 2       8/2 um, 4       0.5 uA   18.5 uA  -18.0 mV  2.9 mV    19.91 uA
H14    2000 um x 1 um    1/4 um, 2       8/2 um, 4       1 uA     18 uA    -10.2 mV  10.5 mV   19.67 uA
H15    2160 um x 1 um    1/4 um, 2       8/2 um, 4       1 uA     18 uA    -8.9 mV   12.2 mV   19.67 uA
H16    2000 um x 1 um    1/2 um, 2       8/2 um, 4       1 uA     18 uA    -10.5 mV  9.5 mV    19.67 uA
H17    2000 um x 1 um    1/6 um, 2       8/2 um, 4       1 uA     18 uA    -10.2 mV  11.8 mV   19.67 uA
H18    2000 um x 1 um    1/2 um, 2       8/1 um, 4       1 uA     18 uA    -13.6 mV  5.5 mV    19.66 uA
H19    2000 um x 1 um    1/2 um, 2       4/2 um, 4       1 uA     18 uA    -10.2 mV  15.1 mV   19.68 uA
H21    3168 um x 1.5 um  1/2 um, 2       8/2 um, 4       1 uA     18 uA    -10.7 mV  7.9 mV    19.67 uA
H22    3168 um x 1.5 um  1/4 um, 2       8/2 um, 4       1 uA     18 uA    -10.3 mV  8.6 mV    19.66 uA
H23    3296 um x 1.5 um  1/2 um, 2       8/2 um, 4       1 uA     18 uA    -9.9 mV   8.5 mV    19.67 uA
H24    3296 um x 1.5 um  1/4 um, 2       8/2 um, 4       1 uA     18 uA    -9.6 mV   9.3 mV    19.66 uA
H25    3392 um x 1.5 um  1/4 um, 2       8/2 um, 4       1 uA     18 uA    -9.1 mV   9.9 mV    19.67 uA
H26    3680 um x 1.5 um  1/2 um, 2       8/1 um, 4       1 uA     18 uA    -11.2 mV  6.5 mV    19.67 uA
H27    3328 um x 1.5 um  1/4 um, 2       8/2 um, 4       1 uA     18 uA    -9.5 mV   9.5 mV    19.67 uA
H28    3328 um x 1.5 um  1/4 um, 2       8/1.5 um, 4     1 uA     18 uA    -10.7 mV  8.2 mV    19.66 uA
H3     3328 um x 1.5 um  1/4 um, 2, lvt  8/2 um, 4       1 uA     18 uA    -70.1 mV  9.7 mV    19.68 uA
=====  ================  ==============  ==============  =======  =======  ========  ========  ========

H12 and H13 take 0.5 uA of tail with amp_mir at 4 fingers, tail at 2 and
bleed at 74. H3 is H27 with nfet_01v8_lvt inputs. It was run after the window
probe began to read each device's model from the cell netlist, since before
that its vector names fixed nfet_01v8 for the input pair. H27 is the chosen
design, and its full run is section 3.

The runs show four effects. Moving budget from the tail to the bleed helps
ff and hurts sf (H1, H12). A denser input pair recovers sf when it runs near
0.25 uA/um (H6, H9), but with 0.5 um fingers at L = 8 um it costs ff (H4,
H5). A
wider pass moves the two errors in opposite directions by about 2 mV per
10 % of width (H6, H7, H14, H15). The 1.5 um pass lowers the ff error at
equal sf drive (H16 against H21), and widening it to 3,328 um balances the
two ends (H23 to H27). Shorter loads help ff and hurt sf (H18, H26, H28),
and narrower loads hurt ff (H19).

3. Window
=========

The table below was produced by ``make window``, that is
``python3 -m namsa.window``, on the chosen design. It runs one ngspice
operating point per condition on cells/ldo.spice with ideal vref = 1.0 V,
iref = 1 uA and a load current source, and writes build/window/window.csv.
The saturation margin is \|vds\| less \|vdsat\| from the vectors
``@m.xldo.<instance>.m<model>[vds]`` and ``[vdsat]``, for example
``@m.xldo.xmld_o.msky130_fd_pr__pfet_01v8_lvt[vds]``, where the probe reads
each instance's model from the cell netlist. The bleed current is
``@m.xldo.xmbleed.msky130_fd_pr__nfet_01v8[id]``, and iq is the vdd source
current less the load.

==========  ========  =======  =======  ======  ======  ======  ======  ======  ======  =======  =======
condition   gate      vout     tail     ser     in_d    in_o    ld_d    ld_o    tail    bleed    iq
==========  ========  =======  =======  ======  ======  ======  ======  ======  ======  =======  =======
ss 1 mA     0.4146    0.9971   0.2481   90.3    232.4   81.0    592.2   741.7   165.9   18.58    19.52
sf 1 mA     0.3620    0.9905   0.2865   102.0   139.8   -13.6   648.0   795.4   205.6   18.69    19.64
ff 10 uA    1.4177    1.0095   0.3662   426.6   856.7   930.2   72.7    5.4     246.5   18.69    19.67
tt 10 uA    0.9845    1.0008   0.3008   300.4   532.6   582.7   357.9   308.3   201.5   18.62    19.58
tt 1 mA     0.7632    0.9974   0.2991   211.1   536.3   361.8   357.0   529.9   199.8   18.62    19.58
fs 10 uA    1.4772    1.0657   0.3487   369.3   893.9   1025.1  26.0    -63.3   225.9   18.66    19.63
==========  ========  =======  =======  ======  ======  ======  ======  ======  ======  =======  =======

Voltages are in V, margins in mV and currents in uA. The conditions are
ss and sf at -40 C and 1.2 V, ff and fs at 125 C and 1.5 V, and tt at 27 C
and 1.35 V. The fs row is not a locked corner. The errors are -2.9, -9.5,
+9.5, +0.8, -2.6 and +65.7 mV in table order, and the largest iq at a locked
corner is 19.67 uA at ff.

4. Window closure
=================

4.1 Result
----------

The window closes at the locked corners. In the run of section 3 the output
error is -9.45 mV at sf, -40 C, 1.2 V, 1 mA and +9.52 mV at ff, 125 C,
1.5 V, 10 uA, against 10 mV, so the margin is about 0.5 mV at each end. The
largest iq is 19.67 uA at ff against the 20 uA of the amp_current row. The
previous design gave -11.8 mV and +11.7 mV.

4.2 Why the two ends trade
--------------------------

At sf the lowest gate voltage the amplifier gives is the tail voltage plus
the output-side input's saturation voltage, and the tail is vref less that
input's Vgs, which the body effect raises. The pass needs its gate at
0.3620 V at sf. The chosen input pair puts the tail at 0.2865 V, which leaves
the output-side input 75.5 mV of drain voltage and 13.6 mV into triode by
the vdsat measure. In the previous design's window run the tail sat at
0.3009 V with the gate at 0.3502 V.

At ff the highest gate voltage is vdd less the output-side load's saturation
voltage. The gate sits at 1.4177 V, 82 mV below vdd, with the load 5.4 mV
inside saturation. In weak inversion at 125 C a pfet with 82 mV across it
carries about 91 % of its saturated current, since 82 mV is 2.4 kT/q (hand
calculation).

In both cases the five-transistor amplifier has a systematic offset. When
the output-side input or load leaves saturation, its current depends on its
drain voltage, the two halves no longer carry equal currents at equal gate
drive, and the loop restores the balance by an input offset of about the
current imbalance over the input gm. At sf the output-side input needs more
Vgs, so vout falls below vref. At ff the output-side load falls short of the
diode side, the output-side input carries less, and vout rises above vref.
A lower input gm makes the same imbalance a larger error, which is why the
densest pairs (H4, H5) cost ff.

The window is therefore a ratio. The pass current at the ff gate limit over
its current at the sf gate limit must not exceed (10 uA + bleed) over
(1 mA + bleed). The chosen design sits at 2.81 % of sf drive at ff (section
2.1) against (10 + 18.69)/(1000 + 18.69) = 2.82 % (hand calculation). The
levers that moved the result were the ones that change this ratio or the
budget. Moving 1 uA from the tail to the bleed raised the allowed ratio, a
denser input pair lowered the sf gate limit so that the pass needs less
drive margin, and the 1.5 um pass lowered the pass's own ratio by 8 %
against 1 um. A lower-threshold input pair (H3) raises the tail by 52 mV at
sf and gives -70.1 mV there.

4.3 Three-attempts record
-------------------------

No run of the first sizing met both ends within 10 mV (section 2.4, runs
first to previous). This revision tried the tail and
bleed split (H1, H12, H13), the input density and length (H2, H4 to H9,
H17), the load length and width (H11, H18, H19, H26, H28), the pass width
(H7, H10, H14, H15, H23 to H25) and the pass length (H21 to H27), and H27
met both ends. No limit was changed.

4.4 Open points
---------------

The margin of about 0.5 mV at each end leaves no room for any shift of the
model or the bench. These figures are operating points of the nominal
devices only. Load regulation, dropout, mismatch and loop stability were not
run for this design. The plan gives 4.0 mV sigma of offset for 8 um2 amplifier
devices (the plan, section 2), against a margin of 0.5 mV here. The pass
gate area is now 4,992 um2 against 1,760 um2 before, and the plan's
stability figures were made with a 940 um by 1 um pass (the plan, section
2).

The fs corner at 125 C is leakier than ff for the pass. The sweep of section
2.1 gives 22.78 nA/um at fs against 8.61 nA/um at ff at Vsg = 0.082 V and
L = 1.5 um, 2.6 times more. The window run at fs reads vout = 1.0657 V
(65.7 mV error) with the output-side load 63.3 mV into triode. The fs
corner is not locked, so this is recorded and not designed for.
