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
band of a width, load or centre midpoint   one run at the band's edge, where the neighbours'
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
