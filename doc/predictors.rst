.. ---------------------------------------------------------------------------
.. predictors.rst    operating point, small signal and offset, held to ngspice
.. ---------------------------------------------------------------------------

##########
Predictors
##########

1. Design
=========

The design loop of the plan (section 6.6) will trust three predictors, and
this page holds each of them to ngspice on the hand-sized LDO of plan
step 1 before any search uses it. That design is kept as
tests/cases/ldo_hand/design.yaml with its netlist
tests/cases/ldo_hand/ldo.spice, since ``namsa size`` has replaced
designs/ldo/design.yaml. All three predictors read the characterisation
tables of Characterisation, lti.py the passive table of its section 7 too,
and none of them runs ngspice.

The modules and what each returns are listed below.

=====================  ==========================================================
module                 returns
=====================  ==========================================================
namsa/dcop.py          the closed-loop dc state with vout an unknown and fb on
                       vout: node voltages, device currents and small-signal
                       values, each device's saturation margin, the
                       amplifier's output range, the open-loop gains from fb
                       and from vref. From it the large-signal figures:
                       output error over a load sweep, load regulation
                       between 10 uA and 1 mA, dropout from a supply sweep,
                       the tail, mirror and bleed currents, and iq, the
                       supply current beyond the load (tail plus bleed).
namsa/lti.py           modified nodal analysis in complex arithmetic on a log
                       grid: loop gain with the loop broken between fb and
                       vout, unity-gain frequency and phase margin, PSRR from
                       vdd, output impedance. cc, rz and the load bank take
                       the kit's values at the operating point's corner, and
                       an external load capacitance cload may sit on vout.
namsa/mismatch.py      the amplifier's input-referred offset sigma from the
                       kit's threshold matching constants, read from its
                       model files, with each device's area and gm ratio.
=====================  ==========================================================

A condition with no regulated state raises ``dcop.NoSolution`` with the
limit that failed and the margin by which it failed. A state counts as
regulated while both open-loop dc gains, from fb to vout and from vref to
vout, are 10 or more. The second gain catches a state in which the tail
path keeps the loop gain up while vout no longer follows vref, for example
sf -40 C, 1.0 V, 5 mA, which ``test_tail_held_state_has_no_solution`` in
tests/test_dcop.py refuses. There ``dcop.dc_state`` of the hand-sized LDO
gave a loop gain of 19.6, a gain from vref of 0.40 and vout 0.624 V in the
run ``taskset -c 6 python3 -c "from namsa import dcop, netlist;
s = dcop.dc_state(netlist.load_design('tests/cases/ldo_hand/design.yaml'),
'sf', -40, 1.0, 5e-3); print(s.loop_gain, s.reference_gain,
s.nodes['vout'])"`` on 2026-12-24.

The ngspice references are the window probe of namsa/window.py for the dc
state, namsa/probe.py for the small signal and ``python3 -m namsa.mismatch
run`` for the Monte Carlo run. Each takes the hand-sized case by its
``--cell`` (and ``--design``) option. tests/test_closure.py holds the gated
bleed, rz and the external load to ngspice on the kept design of LDO
sizing, section 2 (sections 2.3 and 3.5 below). Every deck loads the kit's process corner with the passive corner
that the specification pairs with it (Characterisation, section 7).

2. Operating point
==================

2.1 Node voltages and currents
------------------------------

tests/test_dcop.py runs an ngspice ``op`` of tests/cases/ldo_hand/ldo.spice
at each window condition of namsa/window.py and solves the same condition
with dcop.py.
The issue's bounds are 2 mV on vout, 20 mV on the pass gate and 10 % on
the tail current. The table below gives both values (dcop.py first) from
the run ``python3 -m pytest -q tests/test_dcop.py`` on 2026-12-24.

============  ==================  ==================  ==============  ====================
condition     vout V              gate V              tail uA         iq uA
============  ==================  ==================  ==============  ====================
ss_1mA        0.99709 / 0.99713   0.41438 / 0.41456   0.9384/0.9387   19.520 / 19.520
sf_1mA        0.99029 / 0.99055   0.36190 / 0.36197   0.9513/0.9515   19.637 / 19.640
ff_10uA       1.00962 / 1.00952   1.41772 / 1.41772   0.9796/0.9797   19.666 / 19.665
tt_10uA       1.00074 / 1.00077   0.98443 / 0.98449   0.9601/0.9602   19.584 / 19.584
tt_1mA        0.99746 / 0.99744   0.76302 / 0.76319   0.9599/0.9599   19.578 / 19.580
fs_10uA       1.06712 / 1.06571   1.47720 / 1.47723   0.9724/0.9725   19.637 / 19.635
============  ==================  ==================  ==============  ====================

The largest vout difference is 1.41 mV, at fs 125 C, where the output-side
amplifier load is in triode (margin -63 mV in both). fs 125 C is not a
locked corner, and the test holds it to the same bounds. Elsewhere vout
agrees within 0.26 mV and the gate within 0.18 mV.

2.2 Saturation margins and amplifier range
------------------------------------------

dcop.py gives each transistor's saturation margin as its drain-source
voltage less the saturation voltage vdsat of the tables. It gives the
amplifier's output range as the gate voltages at which XMin_o and XMld_o
reach the edge of saturation. The lowest end is the tail voltage plus the
vdsat of XMin_o, and the highest end is vdd less the vdsat of XMld_o.

namsa/margins.py holds both to an ngspice ``op`` of the design of commit
2f513db, the design before rz, as designs/ldo/design.yaml and its netlist
cells/ldo.spice held it when the run below was made. Its pass has 326
fingers at L 1 um. The deck closes the loop as the dc bench does, with
the bench's options, its nodesets and the kit's ngspice settings. It reads
``[vds]`` and ``[vdsat]`` of each transistor's inner BSIM4 model and forms
the two ends of the range from ngspice's values in the same way. The three
conditions are the nominal one (tt 27 C, 1.35 V, 1 mA), the drive end (sf
-40 C, 1.2 V, 1 mA) and the leakage end (ff 125 C, 1.5 V, 10 uA), each
with vref 1.0 V and ibias 1 uA.

The table below gives each margin and saturation voltage in mV from the
run ``taskset -c 0,1 python3 -m namsa.margins`` on 2026-12-24. The last
column is the table's vdsat read at ngspice's own bias, which takes the
difference in operating point out of the comparison.

=========  =======  ===========  ==============  ==========  =============  ================
condition  device   margin dcop  margin ngspice  vdsat dcop  vdsat ngspice  vdsat table at
                                                                            ngspice bias
=========  =======  ===========  ==============  ==========  =============  ================
tt_1mA     XMser    226.3        226.3           126.7       126.5          126.6
tt_1mA     XMin_d   602.9        603.7           71.6        70.7           71.6
tt_1mA     XMin_o   371.8        372.8           73.0        72.0           72.9
tt_1mA     XMld_d   296.7        296.7           40.8        40.8           40.8
tt_1mA     XMld_o   526.5        526.3           40.8        40.8           40.8
tt_1mA     XMtail   264.7        265.1           73.3        73.1           73.2
tt_1mA     XMmir    513.4        513.5           73.3        73.1           73.2
tt_1mA     XMbleed  923.6        923.9           73.3        73.1           73.2
sf_1mA     XMser    110.4        110.1           98.1        98.0           98.1
sf_1mA     XMin_d   208.4        208.7           58.1        57.6           58.1
sf_1mA     XMin_o   0.0          0.5             61.7        61.0           61.6
sf_1mA     XMld_d   587.1        587.1           31.0        31.0           31.0
sf_1mA     XMld_o   791.9        791.8           31.0        31.0           31.0
sf_1mA     XMtail   255.9        256.3           59.4        59.3           59.3
sf_1mA     XMmir    539.6        539.7           59.4        59.3           59.3
sf_1mA     XMbleed  932.1        932.4           59.4        59.3           59.3
ff_10uA    XMser    434.6        435.1           60.3        60.2           60.3
ff_10uA    XMin_d   918.1        920.2           90.8        88.9           90.6
ff_10uA    XMin_o   934.4        935.7           88.7        87.1           88.7
ff_10uA    XMld_d   14.3         14.1            55.4        55.4           55.4
ff_10uA    XMld_o   0.1          0.4             55.4        55.4           55.4
ff_10uA    XMtail   330.7        330.8           90.7        90.6           90.2
ff_10uA    XMmir    412.4        411.4           90.7        90.6           90.2
ff_10uA    XMbleed  914.4        914.1           90.7        90.6           90.2
=========  =======  ===========  ==============  ==========  =============  ================

The margins agree within 2.1 mV. Both sides read the same quantity. The
tables store BSIM4's own vdsat of the kit's inner transistor
(Characterisation, section 2), and ngspice reports it positive for both
polarities, as dcop.py assumes when it subtracts it with no sign. At
ngspice's own bias the table's vdsat is within 1.9 % of ngspice's, and at
dcop.py's state within 2.1 %. The largest differences, in margin and in
vdsat, are at the input pair at ff 125 C, whose body sits 0.42 V below its
source, between the table's body-bias points of -0.3 and -0.6 V. Because
both sides read one model quantity, this comparison does not test how well
vdsat marks the edge of saturation, for example for the amplifier loads,
whose vdsat is 31 to 55 mV.

The next table gives the gate voltage, the two ends of the amplifier's
range and the pass's margin from the same run, dcop.py first.

=========  ===============  ===============  ===============  ===============  ===============  ===============
condition  gate V           lowest V         highest V        gate above       highest above    pass margin mV
                                                              lowest mV        gate mV
=========  ===============  ===============  ===============  ===============  ===============  ===============
tt_1mA     0.7827 / 0.7829  0.4109 / 0.4101  1.3092 / 1.3092  371.78 / 372.79  526.48 / 526.35  226.3 / 226.3
sf_1mA     0.3771 / 0.3771  0.3770 / 0.3766  1.1690 / 1.1690  0.01 / 0.52      791.92 / 791.85  110.4 / 110.1
ff_10uA    1.4445 / 1.4442  0.5101 / 0.5084  1.4446 / 1.4446  934.37 / 935.77  0.09 / 0.40      434.6 / 435.1
=========  ===============  ===============  ===============  ===============  ===============  ===============

At the drive end the gate sits 0.01 mV (dcop.py) and 0.52 mV (ngspice)
above the lowest end, so XMin_o is at the edge of saturation in both. At
the leakage end the gate sits 0.09 and 0.40 mV below the highest end, with
XMld_o at its edge and XMld_d 14 mV inside it. The pass of this design is
saturated at all three conditions in both, by 110.1 mV or more, and its
smallest margin is at the drive end. The amp_range row takes only the
gate's distance from the two ends and holds no margin of the pass, so the
pass's margin stands beside it here.

tests/test_margins.py holds the margins and the range ends to 3 mV, and
each vdsat of dcop.py and of the table at ngspice's bias to 5 %. A factor
of 2 on any vdsat, or on any margin above 6 mV, exceeds these bounds. The
test also checks that the gate lies nearer the same end of the range in
both at each condition, and that the pass's margin has the same sign in
both. The margins of XMin_o at the drive end and XMld_o at the leakage end
are below 1 mV, where no bound can tell a swapped sign from agreement.
Those two rest on the gate and the range end, each held to 3 mV. The run
``taskset -c 0,1 python3 -m pytest -q tests/test_margins.py`` on
2026-12-24 passed its 19 tests.

2.3 Gated bleed
---------------

The gated form of the bleed (LDO sizing, section 1) puts the mirrored sink
XMbleed below an nfet XMbgate whose gate is on the pass gate gp, with the
node bx between them. dcop.py then solves bx as a further unknown.
``test_gated_bleed_state_matches_ngspice`` in tests/test_closure.py makes
the bleed of the kept design gated, with two gate fingers of the sink's
width and length, and holds dcop.py to an ngspice ``op`` at the two window
ends, vref 1.0 V and ibias 1 uA. At the drive end gp is low and the gate
nfet off, and at the leakage end gp is high and the gate nfet on. The test
also requires both sides to agree on the state, with the bleed current
below 1 % of the mirrored current where the gate nfet is off and above
50 % where it is on.

The table below gives both values, dcop.py first, from the run ``taskset
-c 2 python3 -m pytest -q -s tests/test_closure.py`` on 2026-12-25. The
bounds are those of section 2.1, 2 mV on vout and 20 mV on gp, with 20 mV
on bx and 10 % on the bleed current.

========================  ==========  =====================  =====================  ===================  =====================
condition                 gate nfet   vout V                 gp V                   bx                   bleed
========================  ==========  =====================  =====================  ===================  =====================
sf -40 C 1.2 V 1 mA       off         0.991589 / 0.991950    0.376824 / 0.376920    0.90 / 0.82 uV       0.3186 / 0.3198 nA
ff 125 C 1.5 V 10 uA      on          1.00595 / 1.00562      1.44605 / 1.44607      0.29383 / 0.29393 V  14.161 / 14.161 uA
========================  ==========  =====================  =====================  ===================  =====================

vout agrees within 0.37 mV and gp within 0.1 mV. With the gate nfet off
the bleed draws under 0.4 nA in both, so the gated form draws almost nothing
from vout at the drive end, and with it on the bleed agrees within 0.01 %.

3. Small signal
===============

3.1 Against the stability probe
-------------------------------

namsa/probe.py runs one deck per condition with three copies of the cell:
one with fb on vout and vdd driven for PSRR, one with a double-injection
probe between fb and vout (Tian's method) and one with an inductor and
capacitor breaking the loop. lti.py is evaluated at the tables' operating
point from dcop.py (pred) and at ngspice's own operating point (lti). The
table below is the output of ``python3 -m namsa.probe --jobs 6 --design
tests/cases/ldo_hand/design.yaml --cell tests/cases/ldo_hand/ldo.spice`` on
2026-12-24, run while that design stood in designs/ldo, phase margins in degrees, unity-gain frequencies in MHz and
PSRR at 1 kHz in dB.

=========  =======  ======  ======  ======  =========  =========  =========  ==========  ==========  ========
condition  PM pred  PM lti  Tian    L-C     UGF pred   UGF lti    UGF Tian   PSRR pred   PSRR lti    PSRR ac
=========  =======  ======  ======  ======  =========  =========  =========  ==========  ==========  ========
tt_1mA     84.569   84.556  84.184  84.188  0.585      0.586      0.588      54.75       54.79       54.80
tt_100uA   77.898   77.894  77.492  77.509  0.602      0.602      0.604      55.66       55.66       55.68
tt_10uA    62.197   62.188  61.745  61.781  0.545      0.545      0.547      55.65       55.65       55.67
ss_1mA     86.220   86.156  85.834  85.837  0.533      0.542      0.543      37.92       38.53       38.53
sf_1mA     86.275   86.255  85.959  85.962  0.594      0.599      0.600      12.51       12.38       12.38
ff_10uA    64.325   64.118  63.643  63.676  0.419      0.422      0.424      45.98       46.07       46.07
=========  =======  ======  ======  ======  =========  =========  =========  ==========  ==========  ========

At tt 27 C and 1 mA, the issue's point, the prediction differs from the
probe by +0.39 deg, -0.5 % and -0.05 dB, within the bounds of 3 deg, 10 %
and 2 dB that ``test_lti_at_table_point_matches_ngspice`` in
tests/test_lti.py holds. At ngspice's own operating point lti.py is
within 0.37 deg, so the remaining difference lies in the device model of
lti.py (no source junction capacitance, lumped intrinsic capacitances) and
not in the matrix solve. The hand-sized LDO stays below the 1 MHz
unity-gain frequency of the specification at every condition above, and
its PSRR is 12.4 dB at sf -40 C, 1.2 V, 1 mA.

This run was made before the passive corners of section 3.3. lti.py then
took every MIM at the typical formula of namsa/netlist.py, and the probe's
decks loaded the kit's corner sections, which hold the nominal passive
models at every process corner. The ss, sf and ff rows above therefore
compare both sides at typical MIM capacitance, and they have not been run
again with the passive corners.

3.2 Hand calculation
--------------------

``test_two_pole_margin_matches_textbook`` builds a loop of two
transconductance stages with a dc gain of 1000 and poles at 1 kHz and
1 MHz. The textbook margin 180 - atan(wu/p1) - atan(wu/p2) at the unity
frequency wu gives 51.9002 deg at 786151 Hz, and lti.py gave the same to
the printed digits in the run ``python3 -m pytest -q tests/test_lti.py``
on 2026-12-24. With the poles swapped the
margin agrees to 1e-6 deg, and a single pole gives 90 deg. A loop with
positive feedback at low frequency is reported with no phase margin,
since a margin read from it would be 180 deg too high.

3.3 Compensation resistor and external load
-------------------------------------------

The kept design places the nulling resistor rz between the pass gate gp
and a node cz, with cc from cz to vout (LDO sizing, section 2). lti.py
stamps rz as a conductance between its ends r0 and r1. Its body terminal
b carries no small-signal current, and its capacitance to the body is
left out, as is the bottom-plate capacitance of each MIM. A design
without rz has cc straight on gp. cload is an external capacitance from
vout to vss beside the on-chip bank, never in its place. ``ldo_circuit``,
``ldo_loop_gain``, ``ldo_stability``, ``ldo_psrr_db`` and
``ldo_output_impedance`` take it, 0 by default, and refuse a value that is
negative or no number (``test_bad_cload_refused``).

Every MIM and rz takes the kit's value at the operating point's process
corner and temperature from the passive table (Characterisation,
section 7), which pairs res and cap high with ss and sf, low with ff and
fs, and typical with tt. ``lti.compensation`` gives the three values of a
design. The table below gives them for the kept design, from the run
below on 2026-12-25. ::

    taskset -c 7 python3 -c "
    from namsa import lti, netlist
    design = netlist.load_design('designs/ldo/design.yaml')
    for corner, temp_c in (('tt', 27.0), ('ss', -40.0), ('sf', -40.0), ('ff', 125.0)):
        print(corner, temp_c, lti.compensation(design, corner, temp_c))"

===================  ==========  ==============  =================
condition            rz ohm      cc 20 um pF     bank, 1 unit pF
===================  ==========  ==============  =================
tt 27 C, typical     29995.7     0.8120          1.2650
ss -40 C, high       32114.4     0.9140          1.4212
sf -40 C, high       33188.9     0.9140          1.4212
ff 125 C, low        28054.9     0.7159          1.1174
===================  ==========  ==============  =================

From tt, rz moves by +7.1 % at ss and -6.5 % at ff, and the MIMs by about
+12 % and -12 %. rz differs between ss and sf because the kit's poly
width follows the transistor corner (Characterisation, section 7.3).
``test_passive_values_come_from_the_points_corner`` in tests/test_lti.py
replaces the passive table with values scaled per corner and checks that
lti.py asks for the operating point's corner alone and uses its values.

3.4 Hand calculation with rz and cload
--------------------------------------

``test_rz_loop_matches_closed_form`` in tests/test_lti.py sets a hand
operating point on the cell's nets that makes the cell two stages, with
gm1 of 50 uS on the input pair, gm2 of 5 mS on the pass, cc of 2 pF and
50 pF of cload on vout. Its loop gain is gm1 gm2 (1 - s Cc (1/gm2 - Rz)) /
D(s), with D(s) as derived in the test, so the zero lies in the right
half plane below Rz = 1/gm2 and in the left above it. The run ``taskset
-c 7 python3 -m pytest -q -s tests/test_lti.py`` on 2026-12-25 passed its
189 tests and printed the figures below, equal in lti.py and the closed
form to the printed digits.

==========  ====================  ==================
rz          phase margin deg      unity gain Hz
==========  ====================  ==================
0           70.066890755          3720078.241
1 kOhm      72.556492190          3738417.723
==========  ====================  ==================

The test holds the margin to 1e-6 deg. The same closed form gives
75.03 deg with twice the rz, and 71.14 and 68.25 deg with the zero
mirrored, so the test also checks that each wrong loop lies more than
0.5 deg away. ``test_cload_sits_beside_the_bank_in_the_closed_form``
splits the 50 pF between cload and the bank and finds the same margin,
and ``test_cload_lowers_the_hand_margin`` finds the closed form's margin
with twice the load, more than 10 deg lower. On the hand-sized LDO at
tt 27 C, 1.35 V, 1 mA, ``test_cload_lowers_the_cell_margin`` printed
84.57, 70.69 and 32.01 deg with cload 0, 100 pF and 1 nF in the same run.

3.5 Against ngspice with rz and cload
-------------------------------------

tests/test_closure.py writes the netlist of the kept design, changed as
each test names, and runs the loop bench (LDO benches, section 1) with
its ``cload_ext`` beside lti.py at dcop.py's state. All figures below are
from the run ``taskset -c 2 python3 -m pytest -q -s tests/test_closure.py``
on 2026-12-25, lti.py first, at tt 27 C, 1.35 V, vref 1.0 V and
ibias 1 uA.

``test_cload_margin_matches_the_loop_bench`` puts 100 pF on vout. The
table below gives the phase margins in degrees at each load.

=======  =================  =================
load     cload 0            cload 100 pF
=======  =================  =================
10 uA    64.42 / 62.61      -7.68 / -8.99
100 uA   92.06 / 89.78      7.69 / 6.04
1 mA     99.00 / 96.59      41.00 / 39.21
=======  =================  =================

With 100 pF lti.py reads 1.3 to 1.8 deg above the bench, within the 3 deg
bound of section 3.1. Both fall from cload 0 by more than that bound at
every load, which the test requires so that the sense of cload is shown.
The kept design has no phase margin with 100 pF on vout at 10 uA in
either. specs/ldo.yaml sets cload to 0, so no row judges this load
(Design review findings and coverage, case S3).

``test_rz_ohms_match_the_kit_resistor`` asks the passive table for the
res_high_po_0p35 length nearest 30 kOhm at tt 27 C, 29.18 um, writes its
netlist line and runs an ngspice ``op`` of it at 1 mV. Both sides read
29995.73 ohm, against a bound of 1 %. The check is close to circular,
since the passive table is itself an ngspice ``op`` of the same model. It
covers the fit, the length lookup and the netlist line.

``test_rz_margin_matches_the_loop_bench`` gives the kept design a 30 kOhm
rz, the value it holds. At 1 mA lti.py predicts 99.00 deg against
96.59 deg from the loop bench, within 3 deg. The same state with cc
straight on gp predicts 79.71 deg, so the rz moves the margin by more than
the bound, as the test requires.

3.6 One stamping per operating point
------------------------------------

``lti.LdoLoop(op, design, cload)`` stamps the cell's transistors at one
operating point once, with cload and without cc, rz and the bank. Its
``stability(cc, rz, bank)`` and ``psrr_db`` take those three as values,
so that the compensation candidates of the design loop share one
stamping. The whole grid is solved in one batched call. The crossing is
refined by secant steps on log|T| against log f. A step that would leave
the bracket, or one after two steps that failed to halve it, gives way to
bisection. ``ldo_stability`` and ``ldo_psrr_db`` build an LdoLoop with the
design's own compensation.

``test_ldo_loop_equals_the_circuit_path`` and
``test_one_stamping_serves_every_candidate`` in tests/test_lti.py hold
LdoLoop to the full nodal solve of ``ldo_circuit`` within 1e-9 of the
unity-gain frequency, 1e-7 deg and 1e-9 dB, with and without rz, the
gated bleed and cload. In the run of section 3.4,
``test_secant_crossing_takes_few_evaluations`` found the closed form's
crossing in 3 evaluations from a grid of 10 points a decade, where
bisection to a part in 1e9 takes some 28, and
``test_crossing_of_a_steep_bend_is_found`` took 4, 6 and 11 evaluations
on bends that stall the secant steps.

In runs on 2026-12-24 over 14 operating points that dcop.py solved,
whose scripts were not kept, 1000 calls of ``LdoLoop.stability``
were 17 to 23 times faster than the ``ldo_stability`` before this change,
and the new ``ldo_stability`` 9.4 to 11.6 times. The refinement took
about 3.7 evaluations against about 30 for bisection. On those points the
new code gave the earlier figures within 8.8e-10 of the unity-gain
frequency, 9.3e-9 deg and 7e-11 dB.

3.7 A thick-oxide input pair
----------------------------

lti.py stamps each transistor's gate row alone, as the two-terminal
capacitances cgs, cgd and cgb with the drain junction, and leaves out
BSIM4's non-reciprocal charge terms of the drain and source rows. The
kept thin-oxide designs read 1.6 to 2.5 deg above the Tian probe (LDO
sizing, section 5). With an input pair of nfet_g5v0d10v5 the gap is 7 to
9 deg. ``python3 -m namsa.probe
--design tests/cases/window/thick_pair.design.yaml --cell tests/cases/window/thick_pair.spice
--spec specs/ldo.yaml`` on 2026-12-25 read lti.py at ngspice's operating
point 9.2 deg above the Tian probe at ff 125 C, 1.5 V, 10 uA (74.67
against 65.48 deg), and a nodal solve with each device's whole charge
matrix, made outside the project and not kept, met the probe within
0.05 deg (LDO window, section 4.2). The design loop gives such a pair a
guard of 9 deg, and specs/ldo.yaml does not let the loop choose it.

4. Offset
=========

4.1 Prediction
--------------

``python3 -m namsa.mismatch constants`` prints the matching constants as
read from the kit's models_global.spice: 3.356 mV um for nfet_01v8 and
10.89 mV um for pfet_01v8_lvt. mismatch.py evaluates each flavour's delvto
expression from models_fet.spice at the device's geometry, which for
nfet_01v8 also scales the draw by width and length factors. The
prediction of ``python3 -m namsa.mismatch predict --design
tests/cases/ldo_hand/design.yaml --cell tests/cases/ldo_hand/ldo.spice`` (gm
from an ngspice op) is given in the table below.

========  ==============  ========  ===========  ========  ===========
device    model           area um2  sigma vt mV  gm ratio  referred mV
========  ==============  ========  ===========  ========  ===========
XMin_d    nfet_01v8       8.00      1.466        1.000     1.466
XMld_d    pfet_01v8_lvt   64.00     1.361        1.078     1.467
XMin_o    nfet_01v8       8.00      1.466        1.000     1.466
XMld_o    pfet_01v8_lvt   64.00     1.361        1.080     1.470
========  ==============  ========  ===========  ========  ===========

The offset sigma is 2.935 mV, and the same with gm from dcop.py's tables.

4.2 Monte Carlo run
-------------------

tests/cases/ldo_mismatch_tt.csv holds a 40-sample run at tt_mm 27 C,
1.35 V, 1 mA with fb on vout, seeds 1 to 40, made by
``python3 -m namsa.mismatch run --samples 40 --seed 1 --out
tests/cases/ldo_mismatch_tt.csv --cell tests/cases/ldo_hand/ldo.spice``. Its vout sigma is 2.359 mV, so the
prediction is 24.4 % above it, inside the 25 % bound of
``test_table_prediction_within_25_percent_of_run`` in
tests/test_mismatch.py by a small margin. The sample sigma of each
device's drawn threshold shift agrees with the prediction, as listed
below.

========  ==============  ==============
device    predicted mV    run mV
========  ==============  ==============
XMin_d    1.466           1.473
XMld_d    1.361           1.310
XMin_o    1.466           1.485
XMld_o    1.361           1.354
========  ==============  ==============

Two causes make up the gap in the output sigma. A least-squares fit of
vout against the four draws of the run gives sensitivities of 0.996,
0.992, -1.002 and -1.016 for XMin_d, XMld_d, XMin_o and XMld_o, so the gm
ratio of about 1.08 overstates the loads' weight by about 8 %. The rest is
the spread of a 40-sample sigma (about 11 % for one standard error), with
a correlation of +0.27 between the draws of XMin_d and XMld_o in this run.
The fit is not part of the tests. It was made on the committed run file
on 2026-12-24 by the command below, which prints the four sensitivities
and the correlations of the draws. ::

    taskset -c 6 python3 -c "
    import numpy as np
    from namsa import mismatch
    header, rows = mismatch.read_run('tests/cases/ldo_mismatch_tt.csv')
    names = ('xmin_d', 'xmld_d', 'xmin_o', 'xmld_o')
    draws = np.array([[row[f'delvto_{name}_v'] for name in names] for row in rows])
    vout = np.array([row['vout_v'] for row in rows])
    fit = np.linalg.lstsq(np.column_stack([draws, np.ones(len(rows))]), vout, rcond=None)[0]
    print(np.round(fit[:4], 3))
    print(np.round(np.corrcoef(draws.T), 2))"

4.3 The Monte Carlo row
-----------------------

The design loop predicts the vout_error_mc row at every corner of the
specification and at both supply ends, and at tt 27 C and the middle
supply of 1.35 V, where the locked row's samples run (``mc_conditions``
and ``mc_row`` in namsa/blocks/ldo.py). The specification holds its
binding rows at the typical and the extreme corners, and
signoff/ldo.toml runs the same 40 samples at ff 125 C, 1.2 and 1.5 V as
the project's row vout_error_mc_ff. At each load of the sweep the loop
adds three sigma of offset at that load's state to ``|vout - vref|``, and
the row takes the largest over the loads and conditions. No separate
load-regulation term is added, since the spread of the sweep already
holds it. The kept design's row is 13.68 mV at ff 125 C, 1.2 V, 1 mA, an
output error of 9.56 mV plus three sigma of 1.374 mV (LDO sizing,
section 2), and the comparison at ff follows the one at tt below.

The comparison at tt was made on the design of commit 2f513db, the design
before rz, whose design.yaml recorded the row at tt alone as 7.679 mV at
tt 27 C, 1.35 V, 1 mA, an output error of 3.07 mV plus three sigma of
1.537 mV.

The prediction at each load was made on 2026-12-24 by ``dcop.solve`` at
``('tt', 27.0, 1.35, load, 1.0, 1e-6)`` and
``mismatch.offset_sigma(design, op.devices).sigma``, with the design read
by ``netlist.load_design('designs/ldo/design.yaml')`` as that file stood at
commit 2f513db. The run beside it is 40 mismatch samples of that commit's
cells/ldo.spice at tt_mm 27 C and 1.35 V with fb
on vout, seeds 1 to 40, at each of the dc bench's five loads, made on
2026-12-24 by the command below with LOAD 1e-5, 3.1622776601683795e-05,
1e-4, 3.1622776601683794e-04 and 1e-3 A for K 1 to 5. The run files are
not kept in the repository. ::

    taskset -c 0,1 python3 -m namsa.mismatch run --samples 40 --seed 1 \
        --vdd 1.35 --load LOAD --cell cells/ldo.spice \
        --out build/mismatch_loads_new/load_K.csv --jobs 2 \
        --build build/mismatch_loads_new/runs_K

The table below gives both in mV at each load, with each error as
vout - vref and its sign. The predicted figure is the error's magnitude
plus three predicted sigma. The run's nominal error is that of its tt
point with mismatch off, and its worst sample is named by seed.

=======  =========  =========  ============  =========  =========  ========  =============
load uA  predicted  predicted  predicted     run        run mean   run       run worst
         error      sigma      figure        nominal    error      sigma     (seed)
                                             error
=======  =========  =========  ============  =========  =========  ========  =============
10.0     -0.016     1.537      4.627         -0.015     +0.108     1.377     +3.431 (18)
31.6     -0.475     1.537      5.086         -0.461     -0.339     1.377     +2.987 (18)
100      -1.155     1.537      5.766         -1.133     -1.011     1.377     -3.342 (28)
316      -2.008     1.537      6.619         -1.976     -1.855     1.377     -4.186 (28)
1000     -3.068     1.537      7.679         -3.023     -2.902     1.377     -5.233 (28)
=======  =========  =========  ============  =========  =========  ========  =============

The predicted row figure is 7.679 mV at 1 mA, and the run's worst over
all five loads and 40 samples is 5.233 mV below vref, at seed 28 and
1 mA. The prediction is 2.45 mV above the run. The predicted sigma is
11.6 % above the run's sigma at every load, and the predicted error is
within 0.05 mV of the run's nominal error. The larger part of the gap is
the three sigma itself. The worst of 40 draws from a normal distribution
lies on average about 2.2 sigma from the mean, below the three sigma of
the row, so the prediction is the conservative side of a 40-sample run.
In this run the worst sample at 1 mA lay 2.331 mV below the run's mean,
1.69 times the run's sigma.

The runner drew the same threshold shifts for a seed at all five loads, so
the run's mean lies 0.12 mV above its nominal at each load. At 10 uA the
run's mean is positive and the predicted error negative. The two differ by
0.12 mV, less than the 0.218 mV standard error of a 40-sample mean, and
the run's nominal error there has the predicted sign. From 31.6 uA up the
predicted error, the run's nominal and the run's mean are all negative, so
a swapped sign would show in the table. A factor of 2 would show too,
since it would put the predicted sigma at 0.77 or 3.07 mV against the
run's 1.377 mV, and the predicted error at 1 mA at 1.53 or 6.14 mV against
the run's nominal of 3.023 mV.

The runner runs ngspice with its default behaviour, while the benches and
signoff set ``ngbehavior=hsa`` (LDO benches, section 2). The 40 sample
decks of the 1 mA run were run again on 2026-12-24 with the dc bench's
options (klu, reltol 1e-4) and its ngspice settings, in runs that were not
kept, and drew different threshold shifts from the runner's at every seed.
Seeds 1 and 2 run with ``ngbehavior=hsa`` alone drew the same shifts as
with the bench's full settings, and with the bench's options alone the
runner's own, so the setting makes the difference. The runner's draws are
therefore not signoff's samples, and a seed of this run does not name
signoff's sample of the same number, which is in any case drawn on the
extracted cell (LDO benches, section 4).

The comparison at ff 125 C was made on the kept design by signoff's own
samples on its schematic, cells/ldo.spice, made on 2026-12-25 by the
command below. ::

    signoff sim signoff/ldo.toml dc --schematic --corner ff --samples 40 --at vdd=1.2,1.5

The table below gives the prediction of design.yaml beside the run at
each supply. The run's sigma is that of the 40 samples' err_mv. At 1.2 V
that is the error at 1 mA in every sample whose offset stays within
1.8 mV, since the predicted error at 10 uA is +5.95 mV, so there it
stands for the offset sigma.

=======  ====================  =========  =========  =========  ========  ==========
supply   predicted error       predicted  predicted  run        run       run worst
         (load)                sigma      figure     nominal    sigma     (sample)
                                                     err_mv
=======  ====================  =========  =========  =========  ========  ==========
1.2 V    -9.56 mV (1 mA)       1.374 mV   13.68 mV   9.33 mV    0.988 mV  11.57 mV
1.5 V    +9.53 mV (10 uA)      1.374 mV   13.65 mV   9.00 mV    0.893 mV  12.97 mV (24)
=======  ====================  =========  =========  =========  ========  ==========

The predicted error lies 0.23 and 0.53 mV above the run's nominal, and the
predicted sigma 39 % above the run's at 1.2 V. After extraction, signoff
run signoff/ldo.toml on 2026-12-25 read a sigma of 1.143 mV at 1.2 V and
0.760 mV at 1.5 V over its 40 samples, a worst of 12.07 mV and 32 of the
80 samples above 10 mV (LDO benches, section 4). The predicted figure is
thus the conservative side of both runs, by 0.7 to 2.1 mV, as at tt. A
factor of 2 in the sigma would put it at 0.69 or 2.75 mV against the
run's 0.988 mV, and in the error at 4.8 or 19.1 mV against 9.33 mV.

5. Dropout
==========

5.1 Method
----------

dcop.py's ``dropout`` gives the figure of the specification's dropout row,
and the design loop takes the row from it. vin is swept down from vdd at
1 mA, and the dropout is vin - vout where vout has fallen 10 mV below its
value at vin = vdd. The state at vdd must be a regulated one. vin first
falls in steps of 50 mV, each point solved from the state of the point
above it, to the first point below the target. Bisection then halves that
step to 0.5 mV or less, each point again starting from the state of the
upper end, and the crossing is interpolated linearly between the two
ends. The last step stops at vin equal to the target, since vout stays
below vin, and a sweep in which vout has not fallen by then fails. A point
at which the pass cannot carry the load even with its gate and vout at
vss has no dc state and counts as fallen. A solver failure ends the run.

``test_dropout_matches_a_fine_sweep`` in tests/test_dcop.py holds the
figure within 0.1 mV of 5 mV steps bisected to 1 uV. The method replaces
a sweep in 5 mV steps, which solved more points at the condition of
section 5.2 on the design then committed, in a run made once during this
change and not kept.

5.2 Against the dropout bench
-----------------------------

The dropout bench (LDO benches, section 1) steps vin down in 50 mV, halves
the crossing step six times and interpolates linearly. It ran on the
schematic cells/ldo.spice of the design of commit 2f513db, the design
before rz, and dcop.py solved that commit's designs/ldo/design.yaml, both
at sf -40 C, vdd 1.5 V, 1 mA, vref 1.0 V and
ibias 1 uA. The predicted figure is from the run ``taskset -c 0,1 python3
-c "from namsa import dcop; print(dcop.dropout('designs/ldo/design.yaml',
'sf', -40, 1.5, 1e-3))"`` and the simulated one from the run ``taskset -c
2,3 python3 -c "from namsa import bench;
print(bench.run('build/dropout_sf', ['dropout'], 'cells/ldo.spice',
'sf', -40, 1.5))"``, both on 2026-12-24. The table below gives both.

=====================  ============  ==============  ==============
condition              dcop.py mV    bench mV        difference mV
=====================  ============  ==============  ==============
sf -40 C 1.5 V 1 mA    197.14        196.24          +0.90
=====================  ============  ==============  ==============

The prediction is 0.90 mV (0.46 %) above the bench. A factor of 2 in
either figure would set them about 98 mV apart, and a swapped sense would
give one of them below zero. In the same run dcop.py put vout at
0.99733 V with vin at vdd and crossed the target at vin = 1.18447 V after
15 solved points. The bench prints the dropout alone.

6. Special cases
================

6.1 Finger width of the tables
------------------------------

dcop.py first drew every device from the 1 um tables. In runs of that
version, made once during this change and not kept, it put the pass gate
above ngspice's by more than the 20 mV bound of section 2.1 at tt 27 C,
1 mA, and at ff 125 C, 10 uA it found no regulated state. The tables now
hold each finger width that a design names, and each device is drawn from
the table of its own finger width (Characterisation, section 6.4).

6.2 Monte Carlo draw of a repeated device
-----------------------------------------

The kit divides its threshold mismatch by sqrt(l * w * mult), where mult
is a parameter of the kit's subcircuit and not the instance's m=. The
netlist first wrote only m=N, and a 40-sample run of that netlist (seeds
1 to 40, made once during this change and not kept) drew each device's
threshold shift as that of a single finger, so that each sigma and the
sigma of vout came out above the prediction. namsa/netlist.py now writes
``mult=N m=N`` on each kit device, as the kit's own xschem symbols do, and
netgen's set-up for the kit deletes mult before it compares.

6.3 Limits of the predictions
-----------------------------

The large-signal figures of the hand-sized LDO, from ``python3 -m
namsa.dcop tests/cases/ldo_hand/design.yaml`` on 2026-12-24, miss the specification at some corners. The
load regulation is 10.44 mV at sf -40 C, 1.2 V and 13.79 to 15.05 mV at
ff 125 C against the 5 mV limit, and the dropout is 202.3 and 202.7 mV at
sf -40 C, 1.35 and 1.5 V, against 200 mV. At fs 125 C the output error is
61 to 67 mV, and at 1.2 V there is no regulated state (the gate is 55.6 mV
above the amplifier's range). These are predictions of the tables. The
benches that measure the rows come with plan step 4, and signoff/pending
lists them.
