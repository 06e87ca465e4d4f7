Noise
=====

CLINC describes the noise behaviour of every input of a combinational cell at both rest levels with
an immunity table, three propagation tables and a list of rejection widths. All of them come from
transient runs of the cell testbench in the characterisation session of the cell
(``clinc/noise.py``). ``verify noise`` compares them with fresh runs in a separate session
(``clinc/verify/noise.py``). The measured results, and the cases behind the rules below, are in
``doc/results.rst``.

Glitch and failure
------------------

A glitch is a symmetric triangle on one input while the other inputs hold the state in which the
output follows that input (for nand3_4 the other two inputs are high, for nor2_1 low). Its width is
measured at half its height, and its height from the rail at which the input rests, so a glitch of
height 2.4 V on an IHP input at rest high swings from 1.2 V down to -1.2 V. The output drives the
load capacitor of the testbench.

An input that the output follows in several side states (every input of mux2_1 and xor2_1) gets
its tables in each of them, as a task of its own, and the glitch window is read from the timing
group of that state.  Such a task is named by its input, output, rest level and state
(``S-X_low@A0=0,A1=1``), its tables in ``build/verify/left_out_*.json`` and ``signoff/pending`` by
the arc and state (``S-X@A0=0,A1=1/noise_immunity_low``), and its corner witness line by the same
part name.  ``check witness`` reads the state back from the ``when`` of the timing group that
holds the tables.

A glitch fails when the output glitch reaches the header's output threshold (50% of the supply)
from its rest rail. The output glitch is measured in the direction in which the output would switch.
Its shape (width at half height and peak-time ratio) is taken from the settled output level of the
run, and its height from the rail. The peak is placed on the parabola through the greatest sample
and its two neighbours, because the step bound is coarse next to a rounded peak.

Every run that builds a table bounds the time step to a fifth of the faster of the glitch edge (its
width) and the output edge, and every direct run of ``verify noise`` to a tenth, so that the
verification also judges the coarser step. The output edge is the smaller of the rise and fall transitions in the timing tables of
the arc, read at the load and at the slew that a full-supply ramp of the glitch's own slope would
have. The window ends a delay plus five output time constants after the glitch, and is doubled,
at most three times, if the output glitch has not ended. The effect of a finer step is given in
``doc/results.rst``, and that of the fifth against the earlier tenth in ``doc/cost.rst``.

Tables
------

=====================================  ===========================================================
entry                                  content
=====================================  ===========================================================
``immunity``                           least failing glitch height over width and load, searched
                                       up to twice the supply
``propagation`` ``height``             output glitch height over width, height and load
``propagation`` ``width``              output glitch width at half its height
``propagation`` ``peak_time_ratio``    time from the output glitch's start to its peak over its
                                       width
``rejection``                          narrowest full-supply glitch that fails, at every kit load
``notes``                              present only when a pin keeps a load cut (see Domain)
=====================================  ===========================================================

A propagation entry whose glitch fails holds the output height that the run measured, not the
threshold. Clipping failures at the threshold makes an interpolated table read low just below
immunity, as the sky130 inv_1 case in ``doc/results.rst`` shows.

Immunity search
---------------

The search first runs the propagation heights 10%, 30%, 50%, 70% and 90% of the supply at the same
width and load, in rising order, until one fails. If none fails it steps past the secant through
the last two heights (at least an eighth of the supply per step, the sixth step at the limit of
twice the supply). Regula falsi with Illinois weighting then closes the bracket to 2 mV within 8
more runs. The entry is the least height that failed. A search that reaches either limit fails the
point, and a table with a failed point is not written.

An immunity above the supply means that no glitch within the rails upsets the cell at that width
and load. Gate stress beyond the rails is not modelled.

Domain
------

The rejection width at each kit load is found in the same way on the logarithm of the width
(1% tolerance), starting from the arc's delay and doubling or halving. A load at which no
full-supply glitch fails within 20 delays has no rejection entry.

Every table spans the kit's full load index of the arc. The width axis starts at the narrowest
width at which a glitch of twice the supply still fails at the largest load, and ends at four times
the arc's delay at that load (fastest slew of the timing table). A reader clamps a narrower glitch
to the first width, and the immunity is larger at narrower widths, so the clamped lookup errs on
the safe side. ``verify noise`` checks that. If no glitch up to twice the supply fails at the
largest load within 20 delays, the pin keeps the load cut of the architecture: the width axis starts
at the rejection width of the smallest load, the load axis ends at the last kit load at which a
glitch of that width and twice the supply fails, and the entry carries a note.

The immunity table and the propagation tables go on past four delays.  Near its trip point a cell's
output conductance is small, so the immunity of a wide glitch reaches the DC trip level only after
many delays (sky130 inv_1 in ``doc/results.rst``).  The widest width is therefore doubled until the
immunity at the smallest load moves by less than 5 mV between doublings (each searched around the
immunity of the width before it), at most six times, and the immunity plane is refined again over
the wider axis.  A pin whose immunity has not flattened by then has its noise tables left out and
named in ``failed``.  The propagation tables share this width axis.

The cut alone ends the load axis far short of the kit index (nand3_4 in ``doc/results.rst``).

Grids
-----

Every midpoint is judged by the rule of the band its height lies in, against half of that rule's
bound, and its miss is kept as a multiple of the full bound.  The grid reads a midpoint the way a
Liberty reader does, linearly in every index value between the corners of its cell, also where the
points of an axis are placed geometrically.  At the geometric midpoint of 0.1 ns and 0.4 ns the
reader takes two thirds of the value at 0.1 ns, not the mean of the two.  The figure that misses
most (height, width or peak-time ratio) is named in the midpoint's note, so a table that is left
out says which figure held it.

=================================  =================================  ==============================
band                               rule                               miss at a midpoint
=================================  =================================  ==============================
up to 80% of own immunity          5% or 15 mV either way; width and  largest of the three figures
                                   peak-time ratio 5% or the share
                                   of the height that 15 mV is
80% to 100% of own immunity        the table may read above the run,  shortfall of the table below
                                   and below it by 5% or 15 mV        the run
above own immunity                 none                               0
=================================  =================================  ==============================

The immunity plane starts from four geometric widths and the kit loads.  Each interval of either
axis is judged at its geometric midpoint for every value of the other axis, and at the centre of
every cell.  The immunity at a midpoint is searched around the reader's value there, and that of a
new grid point around the mean of its neighbours on either side, where both are known.  Immunity
falls with width and rises with load, so a midpoint's immunity lies between its neighbours' values.
Where they lie so close that the reader's value misses by at most half the bound (with the 2 mV of
the search added), the midpoint is not searched.  An interval whose midpoint misses by more than half the bound is split.
A centre that misses splits the axis whose edges miss more.

The propagation tables refine their own plane from the immunity plane on.  Their heights start at
10% of the supply and a ladder, which runs from the greatest immunity of the plane that lies within
the rail down to the first rung below the least immunity, each rung 0.85 times the one above.
Refinement adds every other height.  A point whose immunity lies between two rungs has its cliff in an interval whose midpoint is
above 80% of that immunity, so the interval that spans the cliff is judged by the safe-side rule.
Without the ladder the interval below each cliff spans it with its midpoint in the accuracy band,
and the height axis fills before every plane point has a height near its own cliff.  Width, height
and load intervals are judged at every grid value of the other two axes, and the width and load
centres at every height, with two shortcuts.  At every other value of an interval's lattice axis
(the load for width and height intervals, the width for load intervals) the interval takes the
greater miss of its two neighbours there, where both were run and miss by at most a quarter of the
bound, because the figures change smoothly along load and width.  A plane centre takes the sum of
its greatest width-edge and load-edge misses where that sum is at most half the bound, since a
bilinear centre misses by about that much to second order; elsewhere it is run.  The immunity plane
takes the same two shortcuts.  A midpoint whose neighbours are both below the floor and differ by less
than half the bound is not simulated, because the output glitch grows with width and height and
shrinks with load.  A width, load or centre midpoint is not searched for its own immunity.  Immunity
falls with width and rises with load, so the midpoint's own lies between the immunities of its
neighbours on the grid.  A midpoint above all of them has no band, and one whose own run fails lies
at or above its immunity and has none either.  Where the neighbours leave the band open, one run at
the band's edge (the height over 0.8) tells it: if that run fails, the immunity lies at or below it
and the midpoint is in the safe-side band.

A width or load interval over which the output switches, because the glitch fails at one end and
not at the other, is judged at the midpoints of its two halves as well as at its own midpoint, and
it is never held by its neighbours.  Next to the quiet end of such an interval the output height
rises steeply with width and then bends, so a straight reading between the ends falls below the
run there while the midpoint still reads within half the bound.  The full run of 6133fd651211
wrote sky130 nand3_4 C at rest high at hh with its last width interval from 29.5 ns to 117.3 ns
and the glitch failing at 117 ns.  An independent check with its own decks read 532.5 mV from that
table for a 1.066 V glitch of 42.9 ns at 354 fF, where a direct run gave 562.7 mV, 1.07 times the
safe-side bound.  With the reader's weights at the midpoints the width axis gains 14.8 ns and
58.8 ns there, and in the full run of 455b56aa0eb0 the same point reads 561.4 mV against 563.6 mV
run (``doc/results.rst``).

Each axis holds at most 16 points.  Splits are taken worst first, and an axis that would pass 16
stops with its worst miss.  Every cell in which a stopped axis misses by more than half the bound
must then hold the sum of its axis misses (and its centre) to the full bound, and the open axes
refine until it does.  The sum is a bound and not a measurement.  Where the stopped axes alone miss
by more than the bound, or no open axis is left that misses at all, the cell is judged by direct
runs instead.  Its centre and the centres of its six faces (four edges in the immunity plane) are
run, and the cell stands when each of them misses by at most three quarters of the bound and no
edge midpoint of the cell misses by more than the full bound.  The faces are needed because edge
misses of opposite sign cancel at the centre.  A cell that does not stand either leaves the table
out with its worst miss, named in ``failed``.  A table that was written with a stopped axis carries
a note in the library comment, and so does one whose propagation tables were left out.  When the plane gains a point
whose immunity is a new greatest one within the rail, the height axis gains it as its last point,
and a full height axis moves its last point up to it.

Bipolar output glitches
-----------------------

The input glitch reaches the output through the gate capacitance as well as through the logic.
While the input ramps toward its peak, the output is pushed away from the direction in which it
would switch, and while the input ramps back the output is pulled the other way by about as much,
until the input is at rest again.  A small output glitch is therefore bipolar.  In the switching
direction it is a shelf that starts at the input peak and ends with the input glitch, with a small
feed-through bump at its start and the logic response on top.  Only the switching direction is
measured, and the part on the other side of the settled level is clipped.

While the logic response stays below about twice the shelf, half height lies below the shelf, so
the width is that of the shelf (close to the input glitch's own width) and the peak lies near its
start.  As the response grows, the half-height level climbs the shelf, which decays during the
ramp, and the width falls to that of the logic lobe within a few percent of input height.  The
figures are continuous there but steep, as these sky130 runs show.  They were made one point at
a time through ``noise.Glitch`` at commit e17f5f8, in a session of the cell at its corner and
outside a table's build, so the time step had no earlier run to follow and the heights can differ
by up to 2% from the same point inside a build.

==========================================  =======  =======  =======  =====
run                                         input    output   width    ratio
==========================================  =======  =======  =======  =====
nand2_1 B at rest low, hh, 730 ps, 1.3 fF   0.709 V  6.5 mV   674 ps   0.159
                                            0.746 V  18.6 mV  209 ps   0.304
                                            0.784 V  48.5 mV  158 ps   0.348
nand2_1 A at rest high, sf, 3.5 ns, 1.1 fF  0.703 V  0.88 mV  3.48 ns  0.013
                                            0.850 V  3.4 mV   315 ps   0.144
==========================================  =======  =======  =======  =====

A height interval that spans such a transition misses at its midpoint by the width, and one whose
midpoint glitch is smaller than 15 mV is not judged on its shape at all.  A flat shelf would make a
half-height width jump as the level passes it, but the shelves of these runs decay.

A second lobe above half height shares the width and the peak-time ratio with the largest one.
On nand3_4 B and C at sf these are the feed-through bump and a later logic lobe.  Each of the two is
weighted by how far it rises above both half height and the lowest level between them, and its own
width and ratio are taken between the half-height crossings around it.  The smaller lobe weighs
nothing when it just reaches half height or is only a shoulder, and the two weigh the same when
they are equal, so the width and ratio stay continuous while one lobe grows past the other.  The
height is always that of the largest lobe, and a glitch with one lobe keeps its own figures.  With
the largest lobe alone, the ratio of nand3_4 C at sf (1.722 ns, 0.5 fF) jumped from 0.054 to 0.345
between input heights of 0.622 V and 0.625 V, and it now passes 0.176 and 0.253 there.  A level
that holds above half height to the end of the window is a step of the rest level and takes no
part.  If the largest lobe itself does not end within the window, the window is doubled as above.

Verification
------------

``verify noise`` loads the cell once in a fresh session and draws unseen points with
``numpy.random.default_rng``, seeded for each table by the seed and the table's cell, pin, rest
level and kind, so that the points of one table do not move when another table changes.  The first
point of a table lies in the last interval of its width and load axes.  The others lie at seeded
fractions of each axis's domain (logarithmic in width and load, linear in height), moved to 5% of
their interval away from any grid value they would hit, so that they move only when the table's
domain moves.

============================================  ======  ============================================
row table                                     points  rule
============================================  ======  ============================================
``noise_immunity_<rest>``                     6       5% or 15 mV
``noise_immunity_<rest> narrow``              2       table not above the run
``propagated_noise_height_<rest>``            12      5% or 15 mV
``propagated_noise_width_<rest>``             12      5%, or 15 mV over the glitch height
``propagated_noise_peak_time_ratio_<rest>``   12      5%, or 15 mV over the glitch height
``propagated_noise_height_<rest> safe``       12      not below the run by more than 5% or 15 mV
``noise_immunity_<rest> dc``                  1       within 15 mV of the DC trip
============================================  ======  ============================================

Immunity points are placed by width and load. Narrow points take a width between 0.5 and 0.95 of
the first width and a load between grid values. Propagation points share one run for the three
tables, with a height between the first height and 80% of the immunity that the table gives at
that width and load (and no higher than the last height). Safe-side points come in pairs on six
planes, at 80% to 90% and 90% to 100% of the immunity searched directly at that plane. A plane
whose band lies above the last height is skipped, and only the first six planes that fit are
used, so these points are not placed in the last interval on purpose. The DC row compares the
immunity at the widest width and smallest load.

A direct immunity is searched from the table value (steps of 3%, then 10%) with the same regula
falsi. A narrow point at which no glitch up to twice the supply fails reads as an infinite immunity.
The DC trip is the input level at which a 1 mV ``dc`` sweep of the input puts the output at the
threshold. For a buffer that is the trip of the whole cell. The time step of a direct run follows
the timing tables when they are given, else the rejection widths. A direct run that fails gives a
failing row with its reason, and a garbled entry stops the check with the key and place.

Order and binding
-----------------

``clinc run`` characterises, then runs ``verify noise`` on the shards, then writes the Liberty, then
reads every written noise group back.  ``verify_all`` runs one worker per chosen (kit, corner, cell)
and writes the rows to ``build/verify/noise_<kit>_<corner>.csv`` in the row shape of every own check
(``clinc/verify/rows.py``), with the table's Liberty group in ``table``, the rule in ``band`` and a
digest of the judged table's axes and values in ``digest``.  A table passes when every one of its
rows passes.

The Liberty stage reads these verdicts.  A noise table of a shard with no verdict, or with a verdict
whose digest differs from the table the shard holds, stops the stage with its name.  A table whose
verdict is a miss is left out of the library, listed under the cell's omitted tables in the header
comment with its worst row, and written to ``build/verify/left_out_<kit>_<corner>.json`` with the
cells that the run built.  ``clinc pending --shards`` fails where such a table has no
``clinc:omitted:`` row in ``signoff/pending``, or where a row of a built cell names a table that is
written now.  After writing, every ``noise_immunity_*`` and ``propagated_noise_*`` group is read
back with liberty-parser, converted by the header's units and compared, digit for digit as the
writer formats it, with the judged table (``clinc/verify/readback.py``).  A group that differs, is
missing or is not judged fails the run.

``clinc verify`` after the Liberty runs the read-back again with the other checks and never repeats
the direct runs, so the verdict the Liberty was written from stays as it is.
