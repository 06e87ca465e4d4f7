Cost of the noise tables
========================

Almost all of a run's CPU goes into the noise tables.  Every transient of a noise task is charged
to the phase of the table that asked for it and to the bin of its length in ngspice time points
(``noise.Account``), and the totals are written with each noise part under ``build/shards``.
``clinc benchmark --before COMMIT`` sums them for two commits on the same machine.

Phases
------

=======================  ==========================================================================
phase                    runs
=======================  ==========================================================================
rejection widths         narrowest full-supply glitch that fails, at every kit load
domain                   narrowest glitch of twice the supply at the largest load, and the load cut
width extension          immunity at doubled widths until it flattens
immunity plane           immunity searches at the grid points and midpoints of the immunity plane
height axis              propagation midpoints of the height axis
plane refinement         propagation width, load and centre midpoints, their immunity searches, and
                         the grid points that they read
table fill               grid points of the propagation tables that no judged midpoint read
=======================  ==========================================================================

Measured before the changes below, on the CI sample at tt with every noise task (16 tasks, commit
08de0f4, which adds the accounting to fc65c44 and runs the same transients; ``python -m clinc run
--sample --corner tt --jobs 6`` on six cores of this machine):

=======================  =======  ========  ===========  ==========  =====================
phase                    runs     of runs   seconds      of seconds  time points a run
=======================  =======  ========  ===========  ==========  =====================
rejection widths         582      0.4%      20           0.5%        197
domain                   84       0.1%      4            0.1%        243
width extension          621      0.4%      117          2.9%        1758
immunity plane           27,641   19.0%     1135         28.3%       327
height axis              28,690   19.7%     578          14.4%       159
plane refinement         78,623   53.9%     1823         45.5%       194
table fill               9,595    6.6%      334          8.3%        225
=======================  =======  ========  ===========  ==========  =====================

The seconds are those of the transients in each task's own session.  Of the runs, 84% have 250
time points or fewer and take 67% of the seconds, and 151 runs of more than 4,000 points take 6%.
The same run gave 66 min 58 s of CPU for the noise tasks, 5 min 38 s for timing and power, and
1 min 27 s for verify noise.  The noise runs per pin and rest level had a median of 10,040 on
sky130 and 8,790 on IHP, and at most 12,701.  A run cost 18.7 ms on sky130 and 40.6 ms on IHP.

The grids set the cost.  A propagation table ends with 1,300 to 2,900 grid points (12 x 14 x 13
for sg13g2_inv_1 A at rest low), and its judged midpoints along three axes and its plane centres
take about twice as many runs again.  A width or load split adds a whole plane of heights by loads
or widths by heights.  On IHP a run of 50 time points costs about 14 ms and one of 200 about 22 ms,
of which the operating point at the start of the run is under 1 ms, so fewer points save less there
than on sky130.  Ending the window two or three output time constants after the glitch in place of
five saved 6% to 8% of the time points on 25 grid points of sg13g2_inv_1, and was not taken.

Changes
-------

==========================================  =====================================================
change                                      effect measured on single tables
==========================================  =====================================================
time step bound of a fifth of the faster    time points a run 38% fewer on sg13g2_inv_1 and 44%
edge for the runs that build a table (a     fewer on sky130_fd_sc_hd__buf_1, CPU a run 38% and
tenth before); verify noise keeps a tenth   34% less; figures moved by at most 0.159 and 0.176 of
                                            the bound over 58 and 60 points
immunity midpoints bounded by their         immunity-plane runs of sky130 buf_1 A at rest high
neighbours, new grid points and width       from 2,808 to 1,875, and of sg13g2_inv_1 A at rest
doublings searched around known values      low from 1,173 to 1,037
band of a width, load or centre midpoint    one run at the band's edge, where the neighbours'
from its neighbours' immunities and one     immunities leave the band open, in place of a
run, not from a search                      search of several runs at every such midpoint
every other lattice value of an interval    sg13g2_inv_1 A at rest low from 7,717 runs to 6,094
held by its two run neighbours, and plane   with the centres, and to 4,648 with the lattice in
centres held by their edges, in both        both planes; sky130 buf_1 A at rest high from 8,835
planes                                      to 5,926
==========================================  =====================================================

The points of the step comparison were 40 random grid points of the propagation table and up to 20
points at 97% of the immunity, each run at both steps, with the difference judged by the rule of
the accuracy band (sg13g2_inv_1 A at rest low, sky130 buf_1 A at rest high).  A quarter of the edge
moved figures by up to 0.234 of the bound on sky130 buf_1, and a transient tolerance ``trtol`` of 7
in place of 1 by up to 1.755, and neither was taken.

Two further cuts were tried on single tables and dropped.  Bounding a propagation midpoint by the
spread of its neighbours, with that bound kept as its miss, saved 8% of the runs but left
sky130 buf_1 A at rest high without propagation tables: all three axes stopped at 16 points with a
sum of 1.15 times the bound, where the table had been written before.  Taking a midpoint's band
from its neighbours' immunities, with the stricter rule where it was open, made the grid of
sg13g2_inv_1 A at rest low grow from 12 x 14 x 13 to 14 x 15 x 16.

Measured after the changes
--------------------------

``python -m clinc benchmark --before fc65c44 --no-points --jobs 6`` on cores 2 to 7 ran the CI
sample's cells at tt with every noise task in a work tree of fc65c44 and then at bf3a17e674ec, one
after the other; its report is ``runs/benchmark-bf3a17e674ec.txt``.

=====================================================  ==========  ==========  =====
figure (CI sample cells at tt, 16 noise tasks)          fc65c44     bf3a17e     ratio
=====================================================  ==========  ==========  =====
sky130 noise runs per pin and rest level, median        9,911       6,190       0.625
sky130 noise runs per pin and rest level, largest       12,701      7,540       0.594
IHP noise runs per pin and rest level, median           8,677       4,756       0.548
IHP noise runs per pin and rest level, largest          9,916       5,801       0.585
sky130 CPU of the noise tasks                           1578.5 s    753.5 s     0.477
IHP CPU of the noise tasks                              2479.1 s    1252.2 s    0.505
sky130 CPU of characterisation, timing and noise        1677.7 s    838.6 s     0.500
IHP CPU of characterisation, timing and noise           2693.7 s    1436.8 s    0.533
sky130 worst noise error over its bound                 0.538       0.565
IHP worst noise error over its bound                    0.845       0.847
=====================================================  ==========  ==========  =====

Every table of the 16 tasks took between 0.418 and 0.645 of its CPU before, so the noise cost fell
to about half, not to the third that was the goal.  The same two sky130 propagation tables as
before were left out (buf_1 A at rest low, nand2_1 B at rest high), with the same misses.

After the changes the runs divide as follows (seconds are the wall time of the transients):

=======================  =======  ========  ===========  ==========  =====================
phase (both kits)        runs     of runs   seconds      of seconds  time points a run
=======================  =======  ========  ===========  ==========  =====================
rejection widths         585      0.7%      13.5         0.7%        172
domain                   84       0.1%      2.4          0.1%        211
width extension          411      0.5%      16.6         0.9%        420
immunity plane           16,774   18.9%     458.6        24.5%       222
height axis              21,496   24.2%     361.4        19.3%       127
plane refinement         47,094   53.0%     966.5        51.6%       159
table fill               2,388    2.7%      53.2         2.8%        156
=======================  =======  ========  ===========  ==========  =====================

Of the 88,832 runs, 96% have 250 time points or fewer and take 89% of the seconds.  What remains
lies in the grid points and the midpoints judged around them, which the same bounds, the same
16-point axes and the split at half the bound fix.

One session of sky130 inv_1 ran 42.9 points a second over 2,000 transients of one delay point each,
against 2.13 a second for ``ngspice -b`` per point over 20 points, and its process held 120.8 MB
after 100 runs and 128.3 MB after 2,000 (``python -m clinc benchmark --kit sky130 --cell
sky130_fd_sc_hd__inv_1`` at bf3a17e674ec, while a two-core run shared the machine).
