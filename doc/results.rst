Results
=======

Each figure on this page is given with the commit and the command of its run.  Where the manual
recorded a figure without them, the commit that first wrote the figure into the manual is given,
marked "recorded at", and the run is described as the manual described it.  The method behind the
figures is described in ``doc/method.rst``, ``doc/noise.rst``, ``doc/liberty.rst`` and
``doc/paths.rst``.

Nine cells are built: sky130 nand3_4, inv_1, buf_1, nand2_1 and mux2_1, and IHP nor2_1, inv_1,
buf_1 and xor2_1.  The sections below run from the newest run to the oldest.

Step window, b4d012a and de0f32b
--------------------------------

The timing runs bound their step finely only in a window around the switching, and ngspice's own
error control steps outside it (``doc/method.rst``, Timing; findings G1 to G8 of
``doc/design_review.rst``).

Over the kit's own points of single inputs, each run once with the fine bound throughout (the
method of 680cd32) and once with the window, on the working tree of 3eb549c, one core each:

=================================  ================  ==========================================
input (corner)                     Newton iterations largest change with the window
=================================  ================  ==========================================
sg13g2_xor2_1 A (sf)               269,030 to        delay 0.000%, slew 0.000%, energy 0.043%
                                   190,844 (-29%)
sky130_fd_sc_hd__mux2_1 S (sf)     314,868 to        delay 0.010%, slew 0.089%, energy 0.013%
                                   263,853 (-16%)
sky130_fd_sc_hd__nand2_1 A (hh)    100,754 to        delay 0.007%, slew 0.027%, energy 0.060%
                                   84,360 (-16%)
sg13g2_nor2_1 B (tt)               88,094 to         delay 0.000%, slew 0.000%, energy 0.012%
                                   74,175 (-16%)
=================================  ================  ==========================================

The energy change is that of an entry.  No run was repeated with the fine bound throughout.
Against a bound four times finer, the errors of the two methods differ by at most 0.01 of a
percentage point (up to 0.06% delay, 0.40% slew and 0.18% of the edge's largest energy, on mux2_1
and nand2_1).
Over whole inputs with their checks, the iterations fell by 21% on xor2_1 A and by 15% on mux2_1 S
(the window then opened four output transitions ahead of the input's middle).

The sample on six cores (``taskset -c 2-7 make sample JOBS=6`` on clean clones) took 59 min 28 s
of CPU in its timing tasks at b4d012a, against 68 min 57 s on the tree of 69b3957.  Its noise
tasks, whose method and runs did not change, took 21 min 52 s against 18 min 36 s, which is the
spread of this machine.  In the task logs at most 12 runs of an edge's grid were repeated with the
fine bound throughout (mux2_1 A1 fall), against 390 or more runs of that grid.  The 460 delay and
slew tables of the sample libraries kept their indices, and against those of 680cd32 the worst
changes were: delay 0.068% (sky130_fd_sc_hd__inv_1 fall at sf), slew 0.089%
(sky130_fd_sc_hd__mux2_1 S fall when A0 and not A1, at sf), and energy 0.070% of its table's
largest entry (sg13g2_buf_1 rise at sf).  The noise runs pass no window, yet their tables moved by
up to 7.8% of an entry (sky130_fd_sc_hd__buf_1 A at rest high at hh, near its immunity).  Their
domains are read from the timing tables, which moved; the cause was not traced further.  ``verify
noise`` passed every one of them in CI.

A callback written in Python cost 6.5 us at every time point, twice the cost of a time point of an
RC deck, and the sample's timing tasks took 63 min 49 s of CPU with it (3eb549c); the C callback
costs nothing measurable there.

``CI=true bash .ci/run`` on clean clones on cores 0 and 1, nothing else running, de0f32b (the
window) and then 680cd32 (before it) on the same day, one right after the other:

================================  ==================  ==================
figure                            de0f32b             680cd32
================================  ==================  ==================
CI on two cores                   43 min 50 s         66 min 14 s
sample's characterisation         32 min 9 s          51 min 26 s
CPU of timing and power tasks     47 min 58 s         80 min 21 s
CPU of noise tasks                15 min 36 s         21 min 52 s
``signoff`` faults stage          312 s, 303 s        410 s, 388 s
second simulations, worst         0.42% of 1%         0.42% of 1%
``signoff`` verdicts              PASS, PASS          PASS, PASS
================================  ==================  ==================

The noise tasks ran the same method and the same runs in both, and took 40% more CPU in the second
run, as did the faults stage by 31%: the machine was that much slower during the second run.
Taken against the noise tasks, the window cut the timing CPU by 16%, as on six cores (14%).  The
43 min 50 s meets the plan's 45 minutes in that one run only; at the speed of the second run the
same commit would take about an hour.

Timing and power CPU of each cell at five corners in the CI run of de0f32b, and its longest
session (against 69b3957's CI of 62 min 36 s):

=========================  ===============  ===============  ================
cell                       CPU, five        CPU at 69b3957   longest session
                           corners
=========================  ===============  ===============  ================
sky130_fd_sc_hd__inv_1     89 s             126 s            22 s
sky130_fd_sc_hd__buf_1     64 s             83 s             14 s
sky130_fd_sc_hd__nand2_1   188 s            267 s            42 s
sky130_fd_sc_hd__mux2_1    653 s            957 s            137 s
sg13g2_inv_1               133 s            214 s            28 s
sg13g2_buf_1               127 s            228 s            31 s
sg13g2_nor2_1              325 s            516 s            67 s
sg13g2_xor2_1              1,300 s          2,069 s          288 s
=========================  ===============  ===============  ================

Both columns carry the spread of the machine named above.

Energy to the settled supply, d3b53b4 and 69b3957
-------------------------------------------------

The energy window now reaches on until the supply settles (``doc/method.rst``, Power; findings F9
to F12 of ``doc/design_review.rst``).  Measured by ``CI=true bash .ci/run`` on clean clones on
cores 0 and 1 with nothing else running, d3b53b4 (the window alone) and 69b3957 (with the checks
of a grid run without energy), against b2fdbd2 before the change:

================================  ==================  ==================  ==================
figure                            b2fdbd2             d3b53b4             69b3957
================================  ==================  ==================  ==================
CI on two cores                   60 min 54 s         62 min 48 s         62 min 36 s
sample's characterisation         41 min 50 s         47 min 48 s         48 min 7 s
CPU of timing and power tasks     62 min 39 s         76 min 42 s         74 min 18 s
CPU of noise tasks                19 min 39 s         17 min 56 s         20 min 52 s
second simulations, worst         0.93% of 1%         0.42% of 1%         0.42% of 1%
``signoff`` verdicts              sky130 FAIL, IHP    PASS, PASS          PASS, PASS
                                  PASS
================================  ==================  ==================  ==================

The noise tasks, whose method did not change, took 16% more CPU at 69b3957 than at d3b53b4.  The
timing tasks took 68 min 57 s of CPU on the tree of 69b3957 against 78 min 50 s on the tree of
d3b53b4, both on six cores (``taskset -c 2-7 make sample JOBS=6`` on the working tree before each
commit), where the two-core runs show 3%: two runs of the same work on this machine differ by a
tenth or more.  The hard limit of 60 minutes is not met on two cores (``clinc:cost:ci``).  On two
cores ``clinc verify`` took 461 s one kit and corner at a time (on the sample of 138570d) and 216 s
in worker processes (on the sample of d3b53b4's tree), and the passive deck of sky130 92 s one
corner at a time and 60 s side by side.

The worst energy of each cell against ``signoff``'s ``arcs`` check (rise plus fall power at the
first slew and load, against the supplies beyond leakage and CV², over the five corners), b2fdbd2
and d3b53b4:

=========================  ========================  ========================
cell                       b2fdbd2                   d3b53b4
=========================  ========================  ========================
sky130_fd_sc_hd__inv_1     +0.20% (hh)               +0.28% (fs)
sky130_fd_sc_hd__buf_1     -2.99% (sf)               +0.17% (fs)
sky130_fd_sc_hd__nand2_1   -2.16% (fs)               -0.66% (fs)
sky130_fd_sc_hd__mux2_1    -30.67% (sf)              -0.15% (tt)
sg13g2_inv_1               +0.34% (sf)               +0.34% (sf)
sg13g2_buf_1               +0.09% (sf)               +0.18% (fs)
sg13g2_nor2_1              -0.69% (fs)               +0.28% (sf)
sg13g2_xor2_1              -2.95% (tt)               -0.57% (tt)
=========================  ========================  ========================

The 460 delay and slew tables of the committed sample libraries are the same to the last printed
digit at b2fdbd2, d3b53b4 and 69b3957, with the same indices; only power moved.

Full run with mux2_1 and xor2_1, 33e5d905065c
---------------------------------------------

Measured by ``taskset -c 2-7 make lib JOBS=6`` at commit 33e5d905065c in a clone of the project,
with other work on cores 0 and 1 beside it.  Its report is ``runs/33e5d905065c.rst``.  This commit
bounds the time step to a tenth of the output transition, which was taken back afterwards
(``doc/method.rst``), so its timing tables and energies are those of the coarser step.  Its timing
runs grew their window by half at most four times, and mux2_1 at sf failed its first point for it.

================================  ==================================  ==================================
figure                            455b56aa0eb0                        33e5d905065c
================================  ==================================  ==================================
cells                             7                                   9
``make lib``, three stages        89 min 34 s                         153 min 14 s
CPU of noise tasks                456 min 19 s in 110 tasks           793 min 56 s in 210 tasks
CPU of timing and power tasks     52 min 10 s in 35 tasks             70 min 56 s in 45 tasks
CPU of ``verify noise``           14 min 37 s                         28 min 54 s
noise tables written, sky130      199                                 237
noise tables written, IHP         154                                 299
tables left out, sky130           27                                  27 of the first cells, 58 of mux2_1
tables left out, IHP              2                                   2 of buf_1, 5 of xor2_1
================================  ==================================  ==================================

The tables left out of the first seven cells are the same 29 as at 455b56aa0eb0.  ``signoff run``
gave SIGNOFF PASS on ``signoff/ihp.toml`` and SIGNOFF OPEN on ``signoff/sky130.toml``, whose one
open item is mux2_1 missing from the sf library, listed as
``sky130:liberty:sky130_fd_sc_hd__mux2_1/sf/present``.  ``clinc pending --shards`` found every
left-out noise table listed.  It still named the three failed fall arcs of mux2_1 at sf, because
the left-out list of this commit held timing arcs too; the list now holds noise tables alone, and
the cell's absence is ``signoff``'s row.  ``verify noise`` failed its task of mux2_1 at sf, which
had no noise entry to check.

Timing and noise of the two cells, from ``build/report/tasks.csv`` of the run (CPU seconds):

==============  ======================  ============================  =============================
cell            timing, five corners    longest timing session        noise
==============  ======================  ============================  =============================
mux2_1          615 s                   143 s (tt)                    8,919 s in 60 tasks, longest
                                                                      368 s
xor2_1          1,536 s                 337 s (sf)                    15,001 s in 40 tasks, longest
                                                                      643 s
==============  ======================  ============================  =============================

``signoff``'s ``arcs`` check of the two cells, worst item outside the range of ngspice delays or
slews of the side states that the group's ``when`` allows:

======  ==============================================  ==============================================
corner  mux2_1 (80 items)                               xor2_1 (54 or 55 items)
======  ==============================================  ==============================================
tt      -1.36%, slew A1-X ``!A0&S`` fall, between       -1.82%, slew A-X ``B`` fall, between
sf      left out                                        -1.21%, delay B-X ``A`` rise, between
fs      -1.70%, delay S-X ``!A0&A1`` fall, between      -1.03%, delay A-X ``B`` rise, between
ll      -1.58%, delay A0-X ``A1&!S`` rise, between      +2.00%, slew B-X ``A`` fall, between
hh      -2.32%, slew A1-X ``!A0&S`` fall, between       +2.09%, slew B-X, rise, between
======  ==============================================  ==============================================

The median error against the kit's own tables (``signoff``'s ``reference``) is 7.71% (tt), 7.16%
(ll) and 8.39% (hh) on sky130 and 2.90%, 3.11% and 2.83% on IHP, all within 10%.  Read from
``models/reference.<corner>.csv``, the medians of the cells alone are 9.12%, 7.56% and 11.47% for
mux2_1 and 2.15%, 2.50% and 1.98% for xor2_1.  mux2_1 is slower than the kit's tt tables, which
were not made at the high wiring corner, as buf_1 is (12.53% at hh).

Noise tables of the two cells, written of those tried:

=======  ===============  ==================  ===============  ==================
corner   mux2_1 immunity  mux2_1 propagation  xor2_1 immunity  xor2_1 propagation
=======  ===============  ==================  ===============  ==================
tt       7 of 12          0 of 12             8 of 8           7 of 8
sf       0 of 12          0 of 12             8 of 8           7 of 8
fs       9 of 12          0 of 12             8 of 8           7 of 8
ll       7 of 12          1 of 12             8 of 8           7 of 8
hh       9 of 12          1 of 12             8 of 8           7 of 8
=======  ===============  ==================  ===============  ==================

The mux2_1 tables were left out for four causes.  30 propagation tables stopped an axis at 16 points
with cells whose misses add up to 1.02 to 8.05 times the bound, as buf_1's do.  Eight immunity
searches at a wide glitch were still moving by more than 5 mV between doublings near 115 ns and
230 ns (mostly A0 or A1 at rest high with the other data input high, and S at rest high with A0
low and A1 high).  Eight regula falsi searches on S with A0 high and A1 low, at both rest levels
and at every corner built, ended 2.3 mV to 3.3 mV wide after their 8 runs.  At sf every table
failed with the cell's timing.  The five xor2_1 propagation tables left out stop their
height axis at 16 points with cell sums of 1.06 to 2.72 times the bound.

The worst ``verify noise`` error over its bound among the written tables of the two cells:

=================  ==================  ==========================  ===================================
figure, band       mux2_1              xor2_1                      where (xor2_1)
=================  ==================  ==========================  ===================================
immunity           0.299 (192 rows)    0.366 (240 rows)            fs A-X ``B=1`` at rest low
immunity, DC       0.652 (32 rows)     0.563 (40 rows)             hh B-X ``A=0`` at rest high
height, accuracy   0.023 (24 rows)     0.390 (420 rows)            hh B-X ``A=1`` at rest low
height, safe-side  0 (24 rows)         0.512 (420 rows)            sf A-X ``B=0`` at rest high
width              0.007 (24 rows)     0.518 (420 rows)            fs B-X ``A=1`` at rest high
peak-time ratio    0.002 (24 rows)     0.132 (420 rows)            hh A-X ``B=1`` at rest high
=================  ==================  ==========================  ===================================

No row failed.

CI with the two cells in the sample, ``CI=true bash .ci/run`` on a clean clone of b2fdbd2 on cores
0 and 1 with nothing else running: 60 min 54 s, of which the sample's characterisation took 41 min
50 s (timing and power 62 min 39 s of CPU in 40 tasks, noise 19 min 39 s in 8 tasks) and the two
``signoff run`` commands, side by side, about 7 minutes.  Before the cells joined, the sample's 30
timing tasks took 24 min 56 s of CPU (aad9139 on eight cores) and CI 32 min 25 s on two cores
(fe3e6de).  Of the 40 timing tasks, mux2_1 took 748 s (longest session 163 s, tt) and xor2_1 1,762 s (longest 360 s, ll) at five corners.  The
plan of 45 minutes and the hard limit of 60 are not met (``clinc:cost:ci``).

That run failed two items.  A unit test still expected the committed tt libraries without
mux2_1's noise part, which 138570d mends.  ``signoff``'s ``arcs`` check found the energy of mux2_1
at sf 15.51 fJ against 22.37 fJ from the supplies, past its factor of 1.35, which is finding F9 of
``doc/design_review.rst``: the energy window ends while the supply of mux2_1 still delivers
10.1 uW, and its tail is taken off as static power.

Full run at every corner, 455b56aa0eb0
--------------------------------------

Measured by ``taskset -c 2-7 make lib JOBS=6`` at commit 455b56aa0eb0 in a clone of the project,
with CI running on cores 0 and 1 beside it.  Its report is ``runs/455b56aa0eb0.rst``.  The grid of
this commit reads midpoints as a Liberty reader does, judges stopped cells at their centre and
faces and switching intervals at the middles of their halves (``doc/noise.rst``), every noise task
reads the corner witness, and the leakage operating point falls back to source stepping.

================================  ==================================  ==================================
figure                            6133fd651211                        455b56aa0eb0
================================  ==================================  ==================================
``make lib``, wall time           61 min (three stages)               91 min 1 s (three stages 89 min 34 s)
CPU of noise tasks                303 min 56 s in 104 tasks           456 min 19 s in 110 tasks
CPU of timing and power tasks     43 min 4 s in 35 tasks              52 min 10 s in 35 tasks
CPU of ``verify noise``           13 min 12 s                         14 min 37 s
sky130 cells in the fs library    3 (nand3_4 left out)                4
noise tables written, sky130      191                                 199
noise tables written, IHP         160                                 154
tables left out, sky130           23 (21 grid, 2 ``verify noise``)    27 (all grid)
tables left out, IHP              0                                   2 (grid)
``check witness``                 timing parts only                   pass, 90 parts (sky130) and 55
                                                                      (IHP), worst 1.3e-7 of 1e-4
================================  ==================================  ==================================

``signoff run`` inside ``make lib`` failed on ``signoff/sky130.toml`` for one item alone: nothing
failed any more under the row of nand3_4 at fs, which the row's rule then removes.  With the rows of
the left-out tables written from this run, ``signoff run`` gave SIGNOFF PASS on both full
configurations and ``clinc pending --shards`` found every left-out table listed and no row that
names a written table.  The report under ``runs/`` was written after that second ``signoff run``.

The noise CPU grew by half.  Most of it comes from the reader's weights: a width interval whose
output grows like the logarithm of the width reads low between its ends, and the grid now splits
it where it used to see no miss.  sky130 nand3_4 C at rest high at hh, built alone by a script
through ``clinc.noise`` in one session, took 5,079 runs with the grid of 031ef81, 6,560 with the
reader's weights of 499b388 but not its switching rule, and 6,929 with the whole of 499b388.  The full run of seven cells at five corners now takes 523 min of CPU.

CI with these methods, ``CI=true bash .ci/run`` on a clean clone: 42 min 38 s on cores 0 and 1
at 6407501 while this run held cores 2 to 7, and 34 min 15 s on cores 0 and 1 at 3839591 beside a
second CI on cores 2 to 7 (21 min 43 s at eda042e).  The sample's characterisation at five corners
took 22 min 28 s on two cores (``taskset -c 0,1 python -m clinc run --sample --jobs 2`` at
455b56a), with 14 min 14 s of noise CPU in its six tasks against 10 min 50 s at 564129e.

The tables left out, by the figure that misses most and the band of that midpoint:

========  =========  ==============  ============  ======================
kit       figure     band            6133fd651211  455b56aa0eb0
========  =========  ==============  ============  ======================
sky130    height     accuracy        10            10
sky130    height     safe-side       4             12
sky130    width      accuracy        7             5
sky130    ratio      accuracy        1             0
sky130    height     safe (verify)   1             0
IHP       height     safe-side       0             2
========  =========  ==============  ============  ======================

The earlier run's figures come from the section below.  All 21 tables that the earlier grid left
out are left out again, and the two that ``verify noise`` left out (sf nand2_1 A peak-time ratio,
sf nand3_4 A height) are written and pass.  nand3_4 is written at fs with every table.  Eight
tables are left out now and were written before: sky130 buf_1 A at rest high at tt and ll, sky130
nand3_4 A at rest high at tt, ll and hh (a 1.62 V glitch at 230 fF whose height misses by 1.03 to
1.04 of the bound), sky130 nand3_4 C at rest low at ll, and IHP buf_1 A at rest high at tt and hh,
whose worst face misses by 0.79 and 0.80 of the bound against three quarters.  Their earlier grids
judged the midpoints against a reading that no Liberty reader makes, and ``verify noise`` passed
them then at its unseen points.  Each row of ``signoff/pending`` names its worst midpoint, its figure and its band.

The worst noise error over its bound among the points that ``verify noise`` judged:

=======  ======================  =====  =====  ==============================================
kit      table, band             rows   worst  where
=======  ======================  =====  =====  ==============================================
sky130   immunity, accuracy      420    0.461  ll nand2_1 B at rest low
sky130   immunity, DC            70     0.646  sf buf_1 A at rest high
sky130   height, accuracy        516    0.626  sf nand3_4 C at rest high
sky130   height, safe-side       516    0.312  sf nand3_4 A at rest high
sky130   width, accuracy         516    0.876  fs nand2_1 B at rest low
sky130   peak-time ratio         516    0.233  sf nand2_1 A at rest high
IHP      immunity, accuracy      240    0.266  sf inv_1 A at rest high
IHP      immunity, DC            40     0.735  ll nor2_1 A at rest high
IHP      height, accuracy        456    0.375  hh nor2_1 A at rest high
IHP      height, safe-side       456    0.264  hh buf_1 A at rest low
IHP      width, accuracy         456    0.188  sf nor2_1 A at rest low
IHP      peak-time ratio         456    0.126  ll inv_1 A at rest low
=======  ======================  =====  =====  ==============================================

Every narrow row of both kits reads at or below its run.  No row failed.  The point that an
independent check found under the old table of sky130 nand3_4 C at rest high at hh (42.9 ns,
1.066 V, 354 fF, 532.5 mV read against 562.7 mV run) reads 561.4 mV in this run's table, against
563.6 mV from a direct run through ``noise.Glitch`` with a tenth of the edge as its step, 0.08 of
the safe-side bound of 28.2 mV.

Tables left out by the full run of 6133fd651211
-----------------------------------------------

The 23 sky130 noise tables that the full run of 6133fd651211 left out are listed below with the
figure and band that held each one.  The worst midpoint of each grid row and a bracket of input
heights around it were run again one point at a time through ``noise.Glitch`` at commit e17f5f8,
in a session of the cell at its corner, and the interval's ends were taken as the pair of heights
around the midpoint whose mean output matches the grid reading of the row.  The misses are
multiples of the bound, as the run wrote them.  Table names give the output rest level.

====  ==================================  =======  =========  ========================  =====
row   table                               figure   band       output low, mid, high      miss
====  ==================================  =======  =========  ========================  =====
0     fs buf_1 A-X propagated high        height   accuracy   6.8, 26.5, 70.4 mV        0.81
1     fs buf_1 A-X propagated low         height   accuracy   1.5, 9.1, 46.4 mV         0.99
2     fs inv_1 A-Y propagated high        height   accuracy   1.5, 8.6, 45.0 mV         0.98
3     hh buf_1 A-X propagated low         height   safe       431, 617, 730 mV          1.19
4     hh nand2_1 B-Y propagated high      width    accuracy   6.5, 18.6, 48.5 mV        1.23
5     hh nand3_4 B-Y propagated high      width    accuracy   6.1, 18.1, 50.0 mV        1.28
6     hh nand3_4 C-Y propagated high      width    accuracy   4.2, 21.4, 60.6 mV        1.19
7     ll buf_1 A-X propagated low         height   safe       469, 637, 737 mV          1.09
8     ll nand2_1 B-Y propagated high      width    accuracy   6.4, 18.7, 49.4 mV        1.29
9     ll nand3_4 B-Y propagated high      width    accuracy   6.0, 19.0, 51.6 mV        1.48
10    sf buf_1 A-X propagated low         height   accuracy   18.4, 70.0, 160.4 mV      1.29
11    sf inv_1 A-Y propagated high        height   accuracy   8.6, 22.0, 69.4 mV        1.13
12    sf nand2_1 A-Y propagated high      height   accuracy   11.6, 25.6, 70.6 mV       1.03
13    sf nand2_1 B-Y propagated high      height   accuracy   3.8, 7.1, 48.1 mV         1.26
14    sf nand3_4 A-Y propagated high      height   accuracy   8.2, 22.5, 67.3 mV        1.01
15    sf nand3_4 B-Y propagated high      height   accuracy   2.3, 4.2, 38.0 mV         1.06
16    sf nand3_4 C-Y propagated high      height   accuracy   2.3, 3.2, 45.6 mV         1.38
17    tt buf_1 A-X propagated low         height   safe       451, 629, 734 mV          1.16
18    tt nand2_1 B-Y propagated high      width    accuracy   6.5, 18.6, 48.8 mV        1.26
19    tt nand3_4 B-Y propagated high      width    accuracy   6.1, 18.5, 50.8 mV        1.38
20    tt nand3_4 C-Y propagated high      height   safe       634, 886, 1065 mV         0.83
21    sf nand2_1 A-Y peak_time_ratio low  ratio    accuracy   verify noise: 0.2684      0.2556
                                                              read, 0.01278 run         over
                                                                                        0.2182
22    sf nand3_4 A-Y height low           height   safe       verify noise: 620.2 mV    40.2
                                                              read, 660.4 mV run        over
                                                                                        33.0 mV
====  ==================================  =======  =========  ========================  =====

Rows 0 and 20 reach a cell sum of 1.01 with a second stopped axis.  The width rows are output
glitches of about 18 mV on the shelf of a bipolar output (``doc/noise.rst``), whose half-height
width falls over 75 mV of input from 674 ps to 209 ps and 158 ps (row 4), so the width read between the ends
of a height interval misses by more than its bound (80% of the width, because 15 mV is 80% of an
18.6 mV glitch).  The accuracy-band height rows are outputs that grow convexly with input height
and the safe-band rows outputs that bend under the cliff, which the 16 heights shared by every
width and load cannot follow.  Only rows 15 and 16 held a point at which the measurement picked
another lobe, and those glitches lie below the 15 mV floor, where no shape is judged.

Row 21 is a 0.88 mV shelf.  Its height interval ran from 0.18 V to 0.931 V and was never split,
because its midpoint glitch lay below 15 mV, where the grid does not judge shape and ``verify
noise`` does.  Row 22 came from the grid reading the geometric width midpoint as the mean of its
ends, where a Liberty reader interpolates linearly in width (at 11.12 ns and 0.5 fF the reader
gave 586 mV against a run of 630.5 mV, 1.4 times the bound).  Both points pass in tables built at
e17f5f8 (row 21 reads 0.0570 against 0.0116, row 22 664.2 mV against 674.7 mV).

Leakage operating point of nand3_4 at fs
----------------------------------------

Measured by ``python -m clinc run --kit sky130 --cell sky130_fd_sc_hd__nand3_4 --cell
sky130_fd_sc_hd__nand2_1 --cell sky130_fd_sc_hd__inv_1 --corner fs --timing-only --jobs 2`` at
commit 3908df8, then the same for buf_1, ``python -m clinc liberty --kit sky130 --corner fs`` and
``python -m clinc verify second --kit sky130 --corner fs``.  Every leakage state of nand3_4 was
written, and the fs library holds the cell.  State ``!A&B&!C`` took the batch run by source
stepping, and the other states converged in the session.

=========  =============  =======================  =====
state      library (fW)   second simulation (fW)   error
=========  =============  =======================  =====
!A&!B&!C   24.0105        24.0042                  0.03%
!A&!B&C    26.2056        26.2040                  0.01%
!A&B&!C    30.0229        30.0572                  0.11%
!A&B&C     112.527        112.543                  0.01%
A&!B&!C    52.1473        52.1848                  0.07%
A&!B&C     112.819        112.819                  0.00%
A&B&!C     135.342        135.2465                 0.07%
A&B&C      35,483         35,483                   0.00%
=========  =============  =======================  =====

The second simulation of the whole fs library passed with 40 figures.  The shards of nand2_1 and
inv_1 from this run are equal in every leakage value and every table to those of ``python -m clinc
run --kit sky130 --cell sky130_fd_sc_hd__nand2_1 --cell sky130_fd_sc_hd__inv_1 --corner fs
--timing-only --jobs 2`` at the parent commit 031ef81.  A script that ran ``Bench.leakage`` for
every state of the seven cells at the five corners, once with the code of 031ef81 and once with
3908df8, gave the same 119 values to the last digit, and the state above only with 3908df8.

Benchmark against fc65c44
-------------------------

Measured by ``taskset -c 0,1 python -m clinc benchmark --before fc65c44 --kit ihp --cell
sg13g2_inv_1 --jobs 2`` at commit 1452ee5c2eb2.  It ran ``python -m clinc run --kit ihp --cell
sg13g2_inv_1 --corner tt --jobs 2`` first in a work tree of fc65c44 and then in the project root,
and wrote ``build/report/benchmark.txt``.  Other runs pinned to cores 0 and 1 were active during
the benchmark, so the times are those of two shared cores.  The noise method is the same at both
commits (08de0f4 adds only the account of phases and run lengths), and every run count and every
``verify noise`` row is equal, so the run shows the spread of the CPU figures alone.  The benchmark
of the changed method is in ``doc/cost.rst``.

=================================================  ========  ============  =====
figure, ihp at tt                                  fc65c44   1452ee5c2eb2  ratio
=================================================  ========  ============  =====
noise runs, A at rest low                          8,564     8,564         1.000
noise runs, A at rest high                         8,071     8,071         1.000
noise runs per pin and rest level, median          8,317.5   8,317.5       1.000
noise runs per pin and rest level, largest         8,564     8,564         1.000
CPU of the two noise tasks                         443.1 s   431.8 s       0.975
CPU of characterisation, timing and noise          498.5 s   480.0 s       0.963
CPU of ``verify noise``                            8.7 s     7.9 s         0.909
worst noise error over its bound                   0.240     0.240
=================================================  ========  ============  =====

The worst noise error of both commits is the DC row of A at rest high, and the least margin of a
narrow row is the table 17.3 mV below the run, also at A at rest high.  The same command at
commits da3e229 and 087c556, with the same run counts, gave a noise CPU ratio of 1.130 and 0.964,
so the CPU of a task on the shared cores moves by more than 10% between runs of the same work.

The runs of both noise tables at 1452ee5c2eb2 by phase (the seconds are the wall time of the runs,
which is about twice the CPU of the tasks on the shared cores):

==================  ======  =====  ==========  =====  ============
phase               runs    share  seconds     share  points a run
==================  ======  =====  ==========  =====  ============
rejection widths    72      0.4%   4.2         0.4%   177
domain              12      0.1%   1.0         0.1%   227
width extension     60      0.4%   6.0         0.6%   368
immunity plane      2,329   14.0%  145.1       15.3%  207
height axis         3,095   18.6%  147.7       15.5%  146
plane refinement    10,117  60.8%  589.0       62.0%  181
table fill          950     5.7%   56.9        6.0%   201
==================  ======  =====  ==========  =====  ============

Of the 16,635 runs, 15,468 (93.0%) have 250 time points or fewer, and two have more than 4,000.
One session of sg13g2_inv_1 ran 12.7 points a second over 2,000 runs, against 2.29 a second for
``ngspice -b`` over 20 points, and its process reached 115 MB after 100 runs and 120 MB after
2,000.

Full run at every corner
------------------------

``make lib`` at 6133fd651211 (six workers on cores 2 to 7, report ``runs/6133fd651211.rst``) built
the seven cells at the five corners in 62 min 21 s, of which the three stages took 60 min 57 s and
360 min 13 s of CPU in tasks: 303 min 56 s for 104 noise tasks, 43 min 4 s for 35 timing tasks and
13 min 12 s for 35 verify noise tasks.  Every IHP table was written, and ``signoff run
signoff/ihp.toml`` passed.  On sky130, 23 noise tables were left out, 21 of them because a
propagation grid's height axis stopped at 16 points with a sum of misses over the bound, and two by
``verify noise``: nand2_1 A at rest high at sf (peak-time ratio 0.2684 in the table against 0.01278
run) and nand3_4 A at rest low at sf (safe band, table 40.2 mV under the run).  The timing task of
nand3_4 at fs failed on the operating point of a leakage state (gmin stepping failed), so that cell
is not in the fs library and ``signoff run signoff/sky130.toml`` failed on it until its row was
added.  Each of these stands in ``signoff/pending``, named by this run.

Tasks of the full run
---------------------

Measured by ``make lib`` (``python -m clinc run --jobs 6``, then ``signoff run`` on both full
configurations, ``clinc pending --shards`` and ``clinc record``) at commit c26e78b59300 on six
worker processes, with noise tasks queued as soon as their cell's timing task ends.  The report
of the run is ``runs/c26e78b59300.rst``.  The run counts, the tables and every ``verify noise``
figure are the same as those of the run at 56fdf4e below, and the same four sets of
propagation tables are left out.  ``make lib`` took 27 min 56 s, of which the three stages took
27 min 4 s.

=====================  ===============  ================  ===================================================
stage                  wall time        CPU in tasks      longest task
=====================  ===============  ================  ===================================================
characterise           25 min 44 s      147 min 40 s      nand3_4 A at rest high, noise, 14 min 58 s (58%)
verify noise           1 min 18 s       2 min 30 s        nand3_4, 1 min 18 s (100%)
liberty                2.6 s            none              none
=====================  ===============  ================  ===================================================

The characterise stage holds 7 timing tasks (8 min 46 s of CPU) and 22 noise tasks (138 min 54 s).
The six nand3_4 noise tasks took 9.7 to 15.0 min each.  The first three started as nand3_4's
own timing task ended, 3.9 min into the stage, and the last at 9.6 min as workers came free.  The workers were busy for 97.7% of the stage,
computed from ``build/report/tasks.csv`` as the sum of the task spans over six times the stage.
The stage therefore ends close to the CPU it needs over six workers, and no single task holds
it.  The CPU per run was 41.9 ms on sky130 and 37.9 ms on IHP, against 35.5 ms and 36.2 ms at
56fdf4e, because a two-core CI run shared the machine on the other two cores for the whole run.

The passive corner deck of both kits, run at commit 72b140b with ``python -m clinc check
passive``, is in ``doc/passive.rst``.

Noise at tt under the revised rules
-----------------------------------

Measured at tt with seed 1 by ``make lib`` (``python -m clinc run --jobs 6``, which characterises,
runs ``verify noise`` and writes the Liberty) at commit 56fdf4e, on six worker processes.  The run
took 27 min 43 s, with 131 min of CPU.

=======  ========  ===========================  ====================  ===============================
kit      pin and   noise tables written         left out              noise runs per pin and rest
         rest                                                         level
=======  ========  ===========================  ====================  ===============================
sky130   14        44 (14 immunity, 10 sets of  4 propagation sets    median 9,893, largest 12,701
                   three propagation tables)
IHP      8         32 (8 immunity, 8 sets of    none                  median 8,790, largest 9,916
                   three propagation tables)
=======  ========  ===========================  ====================  ===============================

Every left-out set stopped in its grid, with its height axis at 16 points and the misses of a cell
adding up to 1.15 to 1.40 times the bound (sky130 buf_1 A at rest low, nand2_1 B at rest low and
nand3_4 B and C at rest low, each named in ``signoff/pending`` by its output rest level with its
miss).  Every written table passed ``verify noise`` at every unseen point.  The run before it, at
commit 4e50584 with the sweep heights 10% and 30% of the supply below the ladder, wrote 38 tables
on sky130 and left out 6 sets.

=======  ==========================  ======  ==============================  ===============
kit      table and band              rows    worst point                     signed mean
=======  ==========================  ======  ==============================  ===============
sky130   immunity, accuracy          84      inv_1 A at rest low: +25.4 mV   +5.75 mV
                                             of 47.1 mV
sky130   immunity, DC                14      buf_1 A at rest high: +8.0 mV   +5.13 mV
                                             of 15 mV
sky130   immunity, narrow            28      inv_1 A at rest low: 9.5 mV     -126 mV
                                             below the run
sky130   height, accuracy            120     nand3_4 A at rest low:          +0.58 mV
                                             +5.9 mV of 15 mV
sky130   height, safe side           120     nand3_4 A at rest low:          +18.5 mV
                                             -6.3 mV of 33.2 mV
sky130   width, accuracy             120     inv_1 A at rest low: +119 ps    -3.6 ns
                                             of 369 ps
sky130   peak-time ratio, accuracy   120     nand3_4 A at rest high:         +0.027
                                             +0.033 of 0.131
IHP      immunity, accuracy          48      nor2_1 B at rest high:          +5.15 mV
                                             +33.4 mV of 39.6 mV
IHP      immunity, DC                8       buf_1 A at rest low: +7.6 mV    +5.64 mV
                                             of 15 mV
IHP      immunity, narrow            16      nor2_1 A at rest high: 4.6 mV   -127 mV
                                             below the run
IHP      height, accuracy            96      nor2_1 A at rest high:          +0.73 mV
                                             +6.9 mV of 15 mV
IHP      height, safe side           96      buf_1 A at rest low:            +25.8 mV
                                             -6.8 mV of 26.4 mV
IHP      width, accuracy             96      nor2_1 A at rest low: +368 ps   -0.03 ns
                                             of 3.88 ns
IHP      peak-time ratio, accuracy   96      inv_1 A at rest low:            +0.017
                                             +0.083 of 0.572
=======  ==========================  ======  ==============================  ===============

The signed means are table less direct run.  The immunity tables read above the run on average,
so a glitch a little below the table's immunity can already fail; the worst such point lies within
the bound.  In the safe-side band the tables read above the run by 19 mV (sky130) and 26 mV (IHP)
on average, as the one-sided rule allows.  The width means are dominated by the widest glitches,
whose output glitches last tens of nanoseconds.

``signoff run`` on the full configurations of that run ended SIGNOFF OPEN for both kits, with only
the ``<kit>*:liberty:<corner>/present`` rows of sf, fs, ll and hh open (arcs 81 of 81 on sky130 and
49 of 49 on IHP, reference passed).

Noise at tt
-----------

Measured at tt with seed 1 by ``python -m clinc run`` and ``python -m clinc verify noise`` at commit
b38bb98 (8 worker processes).  Every input pin of the seven cells has its immunity table and its
rejection widths at both rest levels, 22 pairs in all.  Every propagation table was left out.
15 height axes would need more than 16 points against half the bound, and 7 planes more than 16
loads, where the safe-side rule at plane midpoints kept splitting.  Each left-out table stands in
``signoff/pending`` with the miss that stopped it.

=======  ====================  ==================================  ============================
kit      rows                  worst accuracy point                worst DC row
=======  ====================  ==================================  ============================
sky130   84 accuracy,          nand2_1 A at rest high: 52.1 mV     buf_1 A at rest high:
         28 narrow, 14 DC      against a bound of 60.8 mV          8.0 mV of 15 mV
IHP      48 accuracy,          nor2_1 B at rest high: 33.2 mV      buf_1 A at rest low:
         16 narrow, 8 DC       against a bound of 40.1 mV          7.6 mV of 15 mV
=======  ====================  ==================================  ============================

Every narrow row read at or below its direct run (the least margin was 19.5 mV on sky130 and
19.3 mV on IHP).

No pin of the seven cells needed the load cut.  The two libraries written by that run, committed
under ``lib/`` with commit b38bb98 in their header comment, hold no ``note`` line, which a pin that
keeps the cut would have.

With the height cap raised to 32 points for a trial, no propagation table of the IHP cells, sky130
inv_1, buf_1 or nand2_1 was written either (recorded at b010b44, with the results above).

Noise method cases
------------------

The cases below are the reasons for rules of ``doc/noise.rst``.

A time step ten times finer changes an inv_1 immunity by 0.1 mV (recorded at 0219f83).

A propagation entry whose glitch fails holds the measured output height rather than the
threshold.  On sky130 inv_1 (A at rest low, 272 ps, 8 fF) the immunity is 1.193 V.  The output
glitch is 0.596 V at 1.10 V and 1.284 V at 1.30 V.  At 1.183 V the three readings below were
compared, and the case took 12 runs (recorded at 0219f83).

===================================  ==============
reading at 1.183 V                   output glitch
===================================  ==============
table clipped at 0.9 V               0.722 V
direct run                           0.866 V
table with measured heights          0.882 V
===================================  ==============

The immunity of a wide glitch approaches the DC trip level slowly.  On sky130 inv_1 (A at rest
low, smallest load) the DC trip is 0.7915 V (recorded at fe06967).

=============  =========
glitch width   immunity
=============  =========
2.4 ns         0.831 V
10 ns          0.805 V
40 ns          0.795 V
=============  =========

The load cut of the architecture ends the tables far too early.  On nand3_4 (A at rest low) the
narrowest full-supply glitch that fails at 0.5 fF is 33.1 ps.  A glitch of that width and 3.6 V
fails at 15.3 fF (1.015 V at the output) but not at 48.0 fF (0.438 V), so the cut load axis would
end at 15.3 fF, against a kit index that ends at 469.7 fF.  At 469.7 fF a 3.6 V glitch fails from
573.6 ps, and the delay is 918 ps, so the width axis spans 573.6 ps to 3.67 ns.  That case took 18
runs (recorded at 0219f83).

Supply energy
-------------

On sky130_fd_sc_hd__nand2_1, A rising and Y falling at 23 ps slew and 0.5 fF, the supply energy is
-0.162 fJ.  A batch run of ``decks/second.sp`` with the charge meter added was repeated at three
values of ``tmax`` (recorded at fe06967).

============  =============  ==================
tmax          charge meter   sum of the sampled
                             current
============  =============  ==================
2 ps          -0.1568 fJ     -0.1787 fJ
0.5 ps        -0.1618 fJ     -0.1635 fJ
0.05 ps       -0.1622 fJ     -0.1622 fJ
============  =============  ==================

Liberty header
--------------

``read_header`` takes about 10 ms on the 12 MB sky130 Liberty (recorded at 88992f3).

Mapping
-------

With a sky130 library of inv_1, buf_1 and nand3_4, which holds no two-input AND or NAND, ABC
stopped on an assertion and the sky130 mapping failed (recorded at 88992f3).
