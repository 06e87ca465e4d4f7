Noise
=====

CLINC describes the noise behaviour of every input of a combinational cell at both rest levels with
an immunity table, three propagation tables and a list of rejection widths. All of them come from
transient runs of the cell testbench in the characterisation session of the cell
(``clinc/noise.py``). ``verify noise`` compares them with fresh runs in a separate session
(``clinc/noisecheck.py``). The measured results, and the cases behind the rules below, are in
``doc/results.rst``.

Glitch and failure
------------------

A glitch is a symmetric triangle on one input while the other inputs hold the state in which the
output follows that input (for nand3_4 the other two inputs are high, for nor2_1 low). Its width is
measured at half its height, and its height from the rail at which the input rests, so a glitch of
height 2.4 V on an IHP input at rest high swings from 1.2 V down to -1.2 V. The output drives the
load capacitor of the testbench.

A glitch fails when the output glitch reaches the header's output threshold (50% of the supply)
from its rest rail. The output glitch is measured in the direction in which the output would switch.
Its shape (width at half height and peak-time ratio) is taken from the settled output level of the
run, and its height from the rail. The peak is placed on the parabola through the greatest sample
and its two neighbours, because the step bound is coarse next to a rounded peak.

Every run bounds the time step to a tenth of the faster of the glitch edge (its width) and the
output edge. The output edge is the smaller of the rise and fall transitions in the timing tables of
the arc, read at the load and at the slew that a full-supply ramp of the glitch's own slope would
have. The window ends a delay plus five output time constants after the glitch, and is doubled,
at most three times, if the output glitch has not ended. The effect of a finer step is given in
``doc/results.rst``.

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

The immunity table alone goes on past four delays.  Near its trip point a cell's output
conductance is small, so the immunity of a wide glitch reaches the DC trip level only after many
delays (sky130 inv_1 in ``doc/results.rst``).  The widest width is therefore doubled until the
immunity at the smallest load moves by less than 5 mV between doublings, at most six times, and the
immunity plane is refined again over the wider axis.  A pin whose immunity has not flattened by
then has its noise tables left out and named in ``failed``.  The propagation tables keep the
narrower width axis.

The cut alone ends the load axis far short of the kit index (nand3_4 in ``doc/results.rst``).

Grids
-----

The immunity plane starts from four geometric widths and the kit loads. Each interval of either axis
is judged at its geometric midpoint for every value of the other axis, and cell centres are judged
once every edge is met. A centre that misses splits the axis along which its edges come closest to
a miss. The bound is half of 5% or 15 mV. An immunity midpoint is judged with two runs, at the
heights just inside the bound below and above the interpolated value, which must pass and fail.

Propagation heights start at the sweep heights below the greatest immunity of the table that lies
within the rail, and end at that immunity. The height axis is refined first on the immunity plane,
then the plane against the propagation figures, until both hold. Each figure is judged only where
the glitch height is at most 80% of the point's own immunity. Width and peak-time ratio are judged
against the bound's percentage or the share of the glitch height that the floor represents,
whichever is larger, so that a shape error moves the glitch by no more than the floor. A midpoint
whose neighbours are both below the floor and differ by less than the bound is not simulated,
because the output glitch grows with width and height and shrinks with load.

The safe-side rule is refined as well. At every grid point the heights 90% and 98% of its own
immunity are run, and where the table interpolated along height reads lower than the run, the
height interval is split.

A safe-side rule with no tolerance, under which the table may not read below a direct run, cannot
be met by linear interpolation wherever the output height is concave in width or load, because
every chord of a concave curve lies below it.  Splitting the interval shrinks the shortfall but
never changes its sign.

Each axis holds at most 16 points. When the propagation axes need more, the propagation tables of
that pin are left out and named in ``failed``, and the immunity table is kept on the plane that the
immunity alone needed.

Verification
------------

``verify noise`` loads the cell once in a fresh session and draws unseen points with
``numpy.random.default_rng(seed)``. Width and load lie strictly between grid values, and the first
point of each table lies in the last interval of both axes.

============================================  ======  ============================================
row table                                     points  rule
============================================  ======  ============================================
``noise_immunity_<rest>``                     6       5% or 15 mV
``noise_immunity_<rest> narrow``              2       table not above the run
``propagated_noise_height_<rest>``            12      5% or 15 mV
``propagated_noise_width_<rest>``             12      5%, or 15 mV over the glitch height
``propagated_noise_peak_time_ratio_<rest>``   12      5%, or 15 mV over the glitch height
``propagated_noise_height_<rest> safe``       12      table not below the run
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

``verify_all`` runs one worker per built (kit, corner, cell) on the cell's shard, writes the rows to
``build/verify/noise_<kit>_<corner>.csv`` (the columns of the table above, plus the point, both
values, the error, the bound, pass and a note) and returns one line for every row that misses and
every cell that could not be checked.
