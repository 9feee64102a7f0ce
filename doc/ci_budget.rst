.. ---------------------------------------------------------------------------
.. ci_budget.rst    measured CI minutes against the 60-minute budget
.. ---------------------------------------------------------------------------

#########
CI budget
#########

1. Budget
=========

One run of ``.ci/run`` must end within 60 minutes on a machine with 2 cores
(the plan, section 7). The plan's counts of ngspice runs keep a full release
near 30 minutes. This page replaces them stage by stage with minutes
measured on a fresh clone, as each step of the plan lands.

2. Measured run
===============

The run below was made on 2026-12-24 on a fresh clone of the tree with the
design loop of plan step 3 (commit "Least-current design loop over the
window (namsa size); the committed LDO is its output"), held to two cores,
with an empty HOME::

    d=$(mktemp -d) && git clone -q . $d/c && cd $d/c && \
        CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` prints the seconds of each stage (lines ``ci: stage``). The
table below gives them as the run printed them.

==========================  ===========  =========  ==================================================
stage                       seconds      minutes    work
==========================  ===========  =========  ==================================================
tools                       0            0.0        tool and kit presence
tables                      84           1.4        pip set-up and ``make tables``, 25 ngspice runs, 2 at once
test                        220          3.7        ``make test``, 874 tests
resize                      353          5.9        ``make resize``, one ``namsa size`` and the comparison
build                       1            0.0        ``make ldo primitives``
window                      12           0.2        ``make window``, 6 ngspice runs, 2 at once
signoff-primitives          5            0.1        ``signoff run signoff/primitives.toml``
signoff-ldo                 23           0.4        ``signoff run signoff/ldo.toml``
total                       698          11.6
==========================  ===========  =========  ==================================================

The table build printed "25 runs in 79 s". Five of the runs are the 8 um
finger tables of pfet_01v8_lvt that the LDO names (Characterisation,
section 6.4). The tables took 369 MB of disk in build/tables. The resized
design equalled the committed one. The run ended with SIGNOFF PASS for the
primitives and SIGNOFF OPEN for the LDO. The clone had no locked
specification beside it, so signoff's lock check was not applicable in this
measurement. In CI it runs and takes under a second.

Earlier runs by the same command took 352 s with the predictors alone
(tables 103 s, tests 203 s), 308 s for the tree of plan steps 1 and 2
(tables 103 s, 20 runs, and tests 152 s) and 82 s for the step-1 tree alone.

3. Sizing benchmark
===================

One ``namsa size specs/ldo.yaml`` on one core, measured on 2026-12-24 in the
work tree of the commit "Least-current design loop over the window (namsa
size); the committed LDO is its output" by::

    /usr/bin/time -f "%e s %M kB" taskset -c 3 python3 -m namsa.cli size specs/ldo.yaml

took 411.5 s of wall time and 678 MB of memory, and evaluated 5,256
candidates (about 78 ms each). The plan aims at under 10 s, and
signoff/pending keeps that aim open (namsa:size:speed). CI runs the same
search once more in ``make resize``.

4. What is not measured yet
===========================

The LDO's sign-off runs DRC, LVS, extraction and the rebuilt netlist only,
since no bench of its rows exists. The plan's largest items are still to
come. They are the study (at
most 52 runs, step 4), the LDO's benches (about 77 runs) and faults (about
52 runs and an extraction a copy, step 6), and the buffer (about 72 runs,
step 8). Each step measures its stage again and adds it here.
