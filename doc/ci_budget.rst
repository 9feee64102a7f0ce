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

The run below was made on 2026-12-24 on a fresh clone of the commit
"Faster operating points in the benches", which holds the LDO's benches and
the prediction study, held to two cores, with an empty HOME::

    d=$(mktemp -d) && git clone -q . $d/c && cd $d/c && \
        CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run

``.ci/run`` prints the seconds of each stage (lines ``ci: stage``). The
table below gives them as the run printed them.

==========================  ===========  =========  ==================================================
stage                       seconds      minutes    work
==========================  ===========  =========  ==================================================
tools                       0            0.0        tool and kit presence
tables                      86           1.4        pip set-up and ``make tables``, 25 ngspice runs, 2 at once
test                        215          3.6        ``make test``, 1062 tests
resize                      275          4.6        ``make resize``, one ``namsa size`` and the comparison
study                       304          5.1        ``make study``, 12 sizings and 43 ngspice runs, 2 at once
build                       1            0.0        ``make ldo primitives``
window                      16           0.3        ``make window``, 6 ngspice runs, 2 at once
signoff-primitives          8            0.1        ``signoff run signoff/primitives.toml``
signoff-ldo                 946          15.8       ``signoff run signoff/ldo.toml``, extraction and 77 bench runs
total                       1851         30.9
==========================  ===========  =========  ==================================================

The run ended with SIGNOFF PASS for the primitives and SIGNOFF OPEN for
the LDO, with the rows listed in signoff/pending. The clone had no locked
specification beside it, so signoff's lock check was not applicable in this
measurement. In CI it runs and takes under a second. Other ngspice and
Python runs used four further cores of the machine during the second half
of the run, so the stages shared its memory bandwidth and disk.

Within signoff-ldo, the spec check took 945 s. Its benches run on the
RC-extracted cell, which ngspice takes about 7 s to read. The benches use
KLU, reltol 1e-4 and ngbehavior hsa, and name guesses for the amplifier's
inner nets in .nodeset lines, without which an operating point of the
extracted cell took gmin stepping (LDO benches, section 2). The sums of the bench runs' own times were 456 s for the
8 loop runs, 666 s for the 48 dc runs (8 corner runs and 40 mismatch
samples), 205 s for 4 dropout runs, 100 s for 8 psrr runs and 382 s for 8
step runs.

Two later runs by the same command on 2026-12-24 took longer. On the
commit "Design-loop repairs", whose search evaluates every condition and
whose kept design is new, the run took 2983 s (tables 83, test 242 with
1184 tests, resize 706, study 357, build 1, window 11, signoff-primitives
5, signoff-ldo 1578), with pytest and ngspice runs on four other cores
during part of it. On the commit "Spec keys honoured or refused", with no
other runs on the machine, it took 2797 s (tables 81, test 232 with 1297
tests, resize 638, study 365, build 1, window 12, signoff-primitives 5,
signoff-ldo 1463), 46.6 minutes of the 60. The new design's dc bench runs
take gmin stepping on the extracted cell in 47 of the 48 runs of the
first of these, where the earlier design's took it in 8, so its spec check
takes longer.

On the commit "Loop closure", whose search screens candidates by a lower
bound of their ranking and whose kept design has rz, the same command on
2026-12-25, with no other heavy runs on the machine, took 2184 s (tables
79, test 203 with 1521 tests, resize 112, study 143 with 13 sizings and
60 ngspice runs, build
1, window 1, signoff-primitives 6 with the two resistor cells, signoff-ldo
1639), 36.4 minutes of the 60. The tables stage also builds the passive
table, five ngspice runs.

On the commit "Sign-off figures of the window step's kept design", whose
tables hold a fifth flavour (nfet_g5v0d10v5), whose search ends with the
output-leg stage and whose sign-off configuration has two more rows of the
project's own, the same command on 2026-12-25, with no other heavy runs on
the machine, took 2194 s (tables 78, test 226 with 1776 tests, resize 104,
study 141, build 1, window 0, signoff-primitives 5 with the thick-oxide
cell, signoff-ldo 1639), 36.6 minutes of the 60.

An earlier run by the same command on the commit "Benches of every
regulator row", with slower decks and the machine's other cores busy with
a sign-off run, took 3095 s (signoff-ldo 1887 s). Before the benches, the
tree of the design loop took 698 s (signoff-ldo 23 s), the predictors alone
352 s and the tree of plan steps 1 and 2 308 s.

3. Sizing benchmark
===================

One ``namsa size specs/ldo.yaml`` on one core, measured on 2026-12-24 in the
work tree of the commit "Least-current design loop over the window (namsa
size); the committed LDO is its output" by::

    /usr/bin/time -f "%e s %M kB" taskset -c 3 python3 -m namsa.cli size specs/ldo.yaml

took 411.5 s of wall time and 678 MB of memory, and evaluated 5,256
candidates (about 78 ms each). The search of the loop-closure step took
113.4 s for 27,276 candidates under ``taskset -c 0`` on 2026-12-25 (LDO
sizing, section 6), and ``make resize`` took 112 s in the CI run of
section 2. With the window step's output-leg stage the search counts
27,286 candidates, and ``make resize`` took 104 s in the CI run of that
step. The plan aims at under 10 s, and signoff/pending keeps that aim
open (namsa:size:speed). CI runs the same search once more in ``make
resize``.

4. What is not measured yet
===========================

The plan's items still to come are the LDO's faults (about 52 runs and an
extraction a copy, step 6) and the buffer (about 72 runs, step 8). Each
step measures its stage again and adds it here. The run of section 2 on
the window step's commit, at 36.6 minutes, leaves 23 minutes of the
budget for them, so the faults and the buffer need faster benches first.
A specification whose search also tries the thick-oxide input pair takes
about six times as long to size (LDO sizing, section 6), and no CI stage
runs one.
