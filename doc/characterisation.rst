.. ---------------------------------------------------------------------------
.. characterisation.rst    gm/ID and passive tables, lookup and figures
.. ---------------------------------------------------------------------------

################
Characterisation
################

1. Design
=========

namsa sizes devices from gm/ID tables that it builds itself with batch
ngspice from the kit's ``libs.tech/combined/sky130.lib.spice``, so that
sizing rests on the same models that sign-off simulates (the plan, section
6.2). One ngspice run makes one table, for one flavour at one process corner
and temperature. Every grid length is its own instance, one finger of 1 um
width, and the control script steps VBS and sweeps VGS and VDS with ``dc``.

The flavours are nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt and
nfet_g5v0d10v5. The thick-oxide nfet_g5v0d10v5 was added on 2026-12-25 so
that the design loop can take the amplifier's input pair from it, and
sections 4 and 5 cover the four flavours before it.

The grid of every table is given below.

=====================  ==========================================================
axis                   values
=====================  ==========================================================
L                      the flavour's minimum (0.15 um, 0.35 um for pfet_01v8_lvt,
                       0.5 um for nfet_g5v0d10v5), then 0.5, 0.75, 1, 2, 4 and
                       8 um, plus named lengths
VGS                    0 to 0.3 V in 5 mV, then to 1.8 V in 20 mV (136 points)
VDS                    0 to 0.3 V in 10 mV, then to 1.8 V in 60 mV (56 points)
VBS                    0, -0.3 and -0.6 V
corner, temperature    tt 27 C, ss -40 C, sf -40 C, ff 125 C, fs 125 C
=====================  ==========================================================

Biases are magnitudes for either polarity. VGS and VDS count from the source
towards the on state, and a negative VBS reverse-biases the body.

Lengths are discrete. The lookup interpolates in V*, VDS and VBS but never
in L, and a length that is not on the table's grid is refused (section 6.2).
A design's own lengths join the grid through ``namsa tables --lengths``,
which builds them into the tables beside the grid lengths.

Finger widths are discrete too. A table holds one finger width, 1 um for
the grid, and each finger width that ``designs/*/design.yaml`` names
(w_dict times wm_dict) gets a table of its own for its flavour, stored as
FLAVOUR_CORNER_TEMP_wWIDTH.npz, for example ``pfet_01v8_lvt_tt_27_w8.npz``.
``namsa tables --widths`` adds others. Section 6.4 gives the reason.

A second table holds the kit's poly resistors and MIM capacitors at each
corner and temperature of the grid, with the passive corner that the
specification pairs with each process corner (section 7).

2. Stored quantities
====================

A table is ``build/tables/FLAVOUR_CORNER_TEMP.npz``, never committed. It
holds one array per quantity of shape (lengths, VBS, VDS, VGS) and a JSON
header with the grid, the finger width, the quantities, the table format
(3), the ngspice version, a hash of the model files and the command that
built it. BSIM4 reports its intrinsic capacitances apart from the overlap
and junction capacitances, so the table stores both. The quantities are
listed below.

==========  ==============================================================
quantity    stored as
==========  ==============================================================
id          drain current magnitude of one finger, A
gm, gds     transconductance and output conductance, S
gmbs        body transconductance, S
cgg         intrinsic gate capacitance, F
cgs, cgd    intrinsic BSIM4 transcapacitances, negative as ngspice reports
cdd         intrinsic drain capacitance, F
vth         the model's own threshold voltage, V
cgso        gate-source overlap capacitance, F
cgdo        gate-drain overlap capacitance, F
cgbo        gate-body overlap capacitance, F
capbd       drain-body junction capacitance, F
capbs       source-body junction capacitance, F
vdsat       the model's saturation voltage, V
==========  ==============================================================

The junction capacitances are those of the model's default junction area
for one finger, since the instance names no drain or source area.

A missing table is built on demand. A table whose model hash differs from
the kit's, or whose format or ngspice version differs from this namsa's, is
rebuilt.

3. Lookup
=========

``namsa.char.lookup.query(flavour, corner, temp_c, l_um, vstar, vds, vbs)``
and the method ``Table.query(l_um, vstar, vds, vbs)`` return the values
below, per um of width. Arguments may be arrays of one shape, and a design
loop should pass its candidates as arrays. L must be a grid length of the
table.

==========  ===================================================================
result      meaning
==========  ===================================================================
id_w        drain current per um of width, A/um
gm_id       gm/Id, 1/V, equal to 2 / V* by definition
gds_id      gds/Id, 1/V
gmb_gm      gmb/gm
cgg_w       total gate capacitance per um, (cgg + cgso + cgdo + cgbo) / W
cgs_w       lumped gate-source capacitance per um, (cgso - cgs) / W
cgd_w       lumped gate-drain capacitance per um, (cgdo - cgd) / W
cdd_w       total drain capacitance per um, (cdd + cgdo + capbd) / W
cdb_w       drain junction capacitance per um, capbd / W
vgs         gate-source bias that gives the V*, V
vth         the model's threshold voltage at that bias, V
==========  ===================================================================

The key is V* = 2 Id / gm, as in the generator report (section 2.3). Each
(L, VBS, VDS) curve over VGS is re-keyed by V* and the lookup proceeds in
three steps on the curves of the given length.

1. Along each curve, VGS is found from V* by monotone cubic interpolation
   over the curve's monotonic points, and every quantity is interpolated
   linearly in VGS between the two grid points around it.
2. Between the two VDS grid points, linearly in VDS.
3. Between the two VBS grid points, linearly in VBS.

Current and gds/Id are interpolated as logarithms, capacitances as values
per um^2 of gate, and gmb/gm, VGS and vth as they are. A point on a grid
value uses that grid curve alone.

A point outside the grid raises ValueError naming the axis and the bound,
for example ``vds = 1.85 V is above the grid's 1.8 V``. A length inside the
grid's span that is more than 1e-6 um from every grid length raises
ValueError too, for example ``l = 0.6 um is not a grid length of this table
(0.15, 0.5, 0.75, 1, 2, 4, 8 um); lengths are not interpolated``. V* is
bounded by the least and largest V* that every neighbouring curve reaches.
The VDS axis of the lookup starts at 10 mV, since at VDS = 0 the current and
V* are not defined.

4. Figures at tt 27 C
=====================

The figures were made by the run below, in a work tree holding the four tt
tables of ngspice-45 and model hash 816873039f22. Each figure names both
commands under its plot. ``make figures`` runs the same two commands::

    namsa tables --corners tt --temps 27
    python3 -m namsa.char.plots --tables build/tables --out doc/figures

All figures are at VDS = 0.9 V and VBS = 0. The gm/Id and Id/W figures draw
the table's stored points on each curve's monotonic part without
interpolation. The gain figure looks up each grid length, and its lines
only join them. Since gm/Id is 2 / V*, the gm/Id curves of all lengths lie
on one hyperbola and differ only in the least V* each length reaches.

4.1 nfet_01v8
-------------

The three figures of nfet_01v8 follow.

.. figure:: figures/char_nfet_01v8_gmid.png
.. figure:: figures/char_nfet_01v8_idw.png
.. figure:: figures/char_nfet_01v8_gain.png

4.2 pfet_01v8
-------------

The three figures of pfet_01v8 follow. The step in Id/W near V* = 0.13 V at
L = 0.15 um is the stretch that section 6.1 describes.

.. figure:: figures/char_pfet_01v8_gmid.png
.. figure:: figures/char_pfet_01v8_idw.png
.. figure:: figures/char_pfet_01v8_gain.png

4.3 nfet_01v8_lvt
-----------------

The three figures of nfet_01v8_lvt follow.

.. figure:: figures/char_nfet_01v8_lvt_gmid.png
.. figure:: figures/char_nfet_01v8_lvt_idw.png
.. figure:: figures/char_nfet_01v8_lvt_gain.png

4.4 pfet_01v8_lvt
-----------------

The three figures of pfet_01v8_lvt follow. Its lengths start at 0.35 um.

.. figure:: figures/char_pfet_01v8_lvt_gmid.png
.. figure:: figures/char_pfet_01v8_lvt_idw.png
.. figure:: figures/char_pfet_01v8_lvt_gain.png

5. Checks
=========

5.1 Second simulation
---------------------

``pytest -m ngspice tests/test_char_lookup.py`` looks up one bias per
flavour in its tt 27 C table and runs a plain ngspice ``op`` of one 1 um
finger at the VGS that the lookup returns. The bias is L = 1 um, a grid
length, with V* = 0.2 V, VDS = 0.93 V and VBS = -0.15 V off the grid. The op
reads the intrinsic, overlap and junction capacitances, and the lookup's
totals are compared with their sums. The table below gives the lookup's
difference from the op, as the run of ``python3 -m pytest -q
tests/test_char_lookup.py`` on the tables of section 4 printed it.

==============  =======  ==========  =======  =======  ========  ========
flavour         VGS V    Id/W        gm/Id    gds/Id   cgg/W     cdd/W
==============  =======  ==========  =======  =======  ========  ========
nfet_01v8       0.8039   +1.03 %     -0.54 %  -0.18 %  +0.09 %   +0.15 %
pfet_01v8       1.1459   +1.16 %     -0.57 %  +0.17 %  +0.13 %   +0.22 %
nfet_01v8_lvt   0.6916   +0.88 %     -0.47 %  -0.38 %  +0.11 %   +0.14 %
pfet_01v8_lvt   0.5824   +1.33 %     -0.64 %  -0.58 %  +0.68 %   +0.30 %
==============  =======  ==========  =======  =======  ========  ========

All lie within the test's 2 % bound. Most of the difference comes from the
VBS step, since the test's second bias, the same at VBS = 0, stayed within
0.21 % on every quantity in the same run.

5.2 Capacitances by ac analysis
-------------------------------

The same test file checks the total capacitances independently of the model's
reported values. At each of the two biases of section 5.1 it runs a
small-signal ac analysis at 100 kHz with 1 V on the gate source, then on the
drain source through ``alter``, and takes the total gate and drain
capacitance as the imaginary part of the driven source's current over 2 pi
f. The table below gives the lookup's cgg_w and cdd_w against the ac values
at VBS = -0.15 V, from the same run.

==============  ============  ============  ========  ============  ============  ========
flavour         cgg_w fF/um   ac fF/um      diff.     cdd_w fF/um   ac fF/um      diff.
==============  ============  ============  ========  ============  ============  ========
nfet_01v8       5.7043        5.6848        +0.34 %   0.3789        0.3784        +0.14 %
pfet_01v8       5.0653        5.0454        +0.40 %   0.2184        0.2180        +0.22 %
nfet_01v8_lvt   5.4323        5.4122        +0.37 %   0.3298        0.3293        +0.13 %
pfet_01v8_lvt   3.9947        3.9625        +0.81 %   0.1634        0.1630        +0.28 %
==============  ============  ============  ========  ============  ============  ========

All lie within 2 %. At VBS = 0 the differences were at most +0.25 % in
cgg_w and 0.005 % in cdd_w.

5.3 Weak inversion
------------------

The same test file checks that gm/Id in deep weak inversion (VGS 100 mV or
more below the model's vth, VDS of 50 mV or more) stays below 1/Ut, that is
a slope factor n of at least 1. The table below gives the run's largest
gm/Id against 1/Ut = 38.66 /V at 27 C.

==============  ===============  ==========
flavour         largest gm/Id    least n
==============  ===============  ==========
nfet_01v8       31.32 /V         1.234
pfet_01v8       32.45 /V         1.192
nfet_01v8_lvt   33.33 /V         1.160
pfet_01v8_lvt   29.48 /V         1.312
==============  ===============  ==========

6. Special cases
================

6.1 V* that falls with VGS
--------------------------

In the pfet_01v8 tables V* rises, falls and rises again over VGS on part
of the curves. The command below counts such curves in the tt 27 C table
and prints V* of one of them at L = 0.15 um, VBS = -0.6 V and VDS = 0.9 V.
It is not part of the tests. Its run on 2026-12-24, on the tables of
build/tables, found 607 of the table's 1344 curves so, and on that curve
V* fell from 0.133 V at VGS = 0.46 V to 0.123 V at VGS = 0.68 V. ::

    taskset -c 6 python3 -c "
    import re
    import numpy as np
    from namsa.char import lookup
    table = lookup.table('pfet_01v8', 'tt', 27.0)
    drawn, slope = table.raw['id'], table.raw['gm']
    with np.errstate(divide='ignore', invalid='ignore'):
        vstar = np.where((drawn > 0) & (slope > 0), 2 * drawn / slope, np.nan)
    curves = vstar.reshape(-1, vstar.shape[-1])
    steps = [np.diff(curve[np.isfinite(curve)]) for curve in curves]
    signs = [''.join('u' if step > 0 else 'd' for step in each if step != 0)
             for each in steps]
    print(sum(bool(re.search('u+d+u', sign)) for sign in signs), 'of', len(curves))
    at = table.at_bias(0.15, [0.46, 0.68], 0.9, -0.6, names=['id_w', 'gm_w'])
    print(2 * at['id_w'] / at['gm_w'])"

A curve's monotonic points are those whose V* is below that of every later
point. A V* that three VGS values give is thus looked up on the strong
inversion branch, and a V* inside the stretch left out is refused with a
ValueError that names the curve and the stretch.

6.2 L between grid lengths
--------------------------

The kit's models are binned in L and need not follow a smooth law between
grid lengths. An earlier lookup interpolated linearly in log L. Its
comparison with a direct op as in section 5.1, at L = 0.6 um between the
grid's 0.5 and 0.75 um and the same V*, VDS and VBS, differed by up to
19.3 % in gds/Id (pfet_01v8), 8.8 % in gds/Id (nfet_01v8) and 6.4 % in Id/W
(pfet_01v8_lvt). These figures came from the ``between`` case of
``test_lookup_matches_direct_op`` in the earlier version of
tests/test_char_lookup.py. The lookup therefore refuses a length off the
grid, and ``test_lookup_refuses_length_between_grid_lengths`` now checks
that refusal at the same bias. A length that a specification names is
added to the grid with ``namsa tables --lengths``, for example
``namsa tables --lengths 0.6``.

6.3 Capacitances
----------------

The results include the overlap and junction parts that BSIM4 reports
apart from its intrinsic values. cgg_w is the total gate capacitance,
cdd_w the total drain capacitance with the gate-drain overlap and the drain
junction, and cdb_w the drain junction alone. The junction parts are those
of the model's default junction area for one finger, and a layout with
shared or larger diffusions has other junction capacitances. The lumped
cgs_w and cgd_w can change sign in places, so they are interpolated on a
linear scale and may be slightly negative.

6.4 Finger width
----------------

The kit's models are binned in W as well as L, and current per width is not
constant over the finger width. The tt 27 C tables of pfet_01v8_lvt at
L = 1.5 um, VDS = 0.35 V and VBS = 0 give 463.8 nA/um at VGS = 0.57 V for
1 um fingers against 248.5 nA/um for 8 um fingers, and 54.1 against
7.09 pA/um at VGS = 0.07 V. ``test_wide_finger_current_differs_from_the_grid_width``
in tests/test_char_bias.py prints these figures, and they are from its run
on 2026-12-24.

The hand-sized LDO uses 8 um fingers for its pass and its amplifier load.
The closed-loop operating point of namsa/dcop.py first drew every device
from the 1 um tables. In runs of that version, made once during this change
and not kept, it put the pass gate at tt 27 C, 1.35 V, 1 mA above the
ngspice op by more than the 20 mV bound of the operating-point test, and
at ff 125 C, 1.5 V, 10 uA it found no regulated state. With a table at each
device's own finger width the same solves give a pass gate of 0.7630 V and
vout 1.0096 V, against 0.7632 V and 1.0095 V in the ngspice op. These four
figures are from the run of tests/test_dcop.py in Predictors, section 2.1.

``test_wide_finger_table_matches_direct_op`` in tests/test_char_bias.py
holds the 8 um table of pfet_01v8_lvt to a direct op of one 8 um finger at
the bias above, within 2 % in Id, gm and gds. Its run on 2026-12-24 printed
-0.23 % in Id, -0.28 % in gm and +1.11 % in gds.


7. Passive table
================

7.1 Build
---------

The compensation resistor rz and the MIM capacitors take the kit's values
at each corner from a second table, build/tables/passive.json, which
``namsa tables --passive`` builds (namsa/passive.py). Plain ``namsa
tables`` builds it too, after the gm/ID tables. It holds one batch-ngspice run per
corner and temperature of section 1. Each run loads the cards of the kit's
section of the process corner with the passive corner that the
specification pairs with it, as listed below. res_nom, cap_nom and
res_typical__cap_typical are replaced by the passive corner's files, as
the sign-off tool loads a corner. The kit's own corner sections pair every
transistor corner with the nominal passive models. The specification does
not name fs, which takes low like ff, since its nfet is fast.

==============  ===================  ==========================
process corner  passive corner       files swapped in
==============  ===================  ==========================
tt              typical              none
ss, sf          high                 res_high, cap_high
ff, fs          low                  res_low, cap_low
==============  ===================  ==========================

Each run measures both 0.35 um P+ poly resistors, res_high_po_0p35 and
res_xhigh_po_0p35, at lengths of 0.5, 2, 10, 40 and 100 um by an ``op``
with 1 mV across each, since the body of res_xhigh_po has a voltage
coefficient that would bend its line at larger drive. It measures four
plates of cap_mim_m3_1, 5 by 5, 20 by 20, 80 by 80 and 5 by 80 um, by one
ac point at 1 MHz. A resistor is fitted as ohms per um of body plus an
end term for its two heads, and a plate as an area term, a perimeter term
and a term per plate. A fit that strays from a measured point by more
than a part in 1e6 is refused, and so is a stored table whose fits do not
match its points. A table built by another ngspice, from other model
files or in another format is refused as stale when read, and ``namsa
tables --passive`` builds it again.

``passive.ohms``, ``passive.length_for`` and ``passive.mim_capacitance``
evaluate the fits at a corner and temperature. They refuse a length
outside the 0.5 to 100 um measured, a plate side outside 5 to 80 um, a
resistance that no measured length reaches, and a condition that the
table lacks, and a missing or garbled table names the command that builds
it. tests/test_passive.py checks each refusal
(``test_length_outside_the_measured_span_refused``,
``test_length_for_refuses_a_target_out_of_reach``,
``test_missing_condition_names_the_command``,
``test_missing_table_names_the_command``, ``test_garbled_table_raises``,
``test_table_of_another_ngspice_is_stale``).

7.2 Figures
-----------

The table below gives the fits of the run ``namsa tables --passive --force
--folder build/passive_check`` on 2026-12-24 with ngspice-45. The two
resistors are given by ohms per um of length and the end term in ohms,
and the MIM by its three terms.

===========  =======  ========  =======  =========  =======  ==========  ===========  ===========
condition    passive  high_po   high_po  xhigh_po   xhigh    MIM area    MIM          MIM per
             corner   ohm/um    end ohm  ohm/um     end ohm  fF/um2      perimeter    plate fF
                                                                         fF/um
===========  =======  ========  =======  =========  =======  ==========  ===========  ===========
tt 27 C      typical  994.94    963.3    7375.9     -213.0   2.000       0.1500       0.045
ss -40 C     high     1064.50   1052.2   8482.3     -257.1   2.230       0.2732       0.134
sf -40 C     high     1100.40   1079.1   8482.3     -257.1   2.230       0.2732       0.134
ff 125 C     low      931.54    872.6    6269.5     -209.1   1.780       0.0489       0.0054
fs 125 C     low      900.12    850.2    6269.5     -209.1   1.780       0.0489       0.0054
===========  =======  ========  =======  =========  =======  ==========  ===========  ===========

From these fits a res_high_po_0p35 of 10 um is 10913 ohm at tt 27 C,
11697 ohm at ss -40 C and 10188 ohm at ff 125 C, +7.2 % and -6.6 % from
tt. A res_xhigh_po_0p35 of 10 um is 73546, 84566 and 62486 ohm, +15.0 %
and -15.0 %. A 25 by 25 um plate, the load bank's unit, is 1.2650 pF at
tt, against the 1.269 pF of the typical formula of namsa/netlist.py,
1.4212 pF at ss and 1.1174 pF at ff.

``test_ohms_against_the_kit_model_card`` in tests/test_passive.py holds
the table to a hand calculation from the kit's model card of
res_high_po_0p35 at 10 um, tt 27 C. The effective width is 0.326152 um,
the body 10195.2 ohm after the temperature coefficients from the model's
30 C to 27 C, and the two heads 717.6 ohm, 10912.7 ohm in all, which the
test holds within 2 %. ``test_high_above_typical_above_low`` checks the
order of the three passive corners for both resistors and the MIM, and
``test_mim_capacitance_against_the_typical_figure`` holds the tt plates
within 3 % of the typical formula.

7.3 Findings
------------

The end term of res_xhigh_po_0p35 is negative. The end term is the
resistance of the heads less that of the body that the model's length
offset removes, and the kit's res_xhigh_po takes 0.0592 um off the body
length, which outweighs its heads.

ngspice 45 applies no temperature coefficient to the body of
res_xhigh_po_0p35. Its body resistor depends on node voltages, and for
such a resistor ngspice ignores tc1 and tc2. A test deck of three
resistors, not kept, confirmed it, with 1000 ohm at 125 C where the
coefficients give 800 ohm. The sign-off tool runs the same ngspice, so
its benches do not see the temperature drift of that resistor either.

res_high_po_0p35 reads differently at ss and sf, and at ff and fs, with
the same passive corner, because the kit's poly-width parameter follows
the transistor corner. res_xhigh_po_0p35 and the MIM read the same.

The design loop takes res_high_po_0p35 for rz (LDO sizing, section 1).
At the specification's corners it spreads by about 7 % either way from
tt, against about 15 % for res_xhigh_po_0p35, and its temperature
coefficient is modelled. The LDO's outline area was the same with either resistor,
33,482 um2 with rz against 32,028 um2 without, in layout trials on
2026-12-24 that were not kept.
