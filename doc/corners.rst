Corners
=======

CLINC builds every corner of the locked table ``signoff/<kit>.limits.toml``: tt, the skewed process
corners sf and fs at typical R, C and wiring, and ll and hh, the tt transistors with the low and
high R and C corners and the min and max wiring rules.  The resolver that turns a row of the table
into model lines, a wiring scale and a supply is described in ``doc/method.rst`` (Corners).
``clinc run``, ``clinc liberty``, ``clinc verify`` and ``clinc report`` take every corner of the
table unless ``--corner`` names some, and the four ``signoff`` configurations name the library of
each corner:

======  ==========================================  =========================================
corner  sky130 library                              IHP library
======  ==========================================  =========================================
tt      ``clinc_sky130_fd_sc_hd__tt_025C_1v80``     ``clinc_sg13g2_stdcell_tt_1p20V_25C``
sf      ``clinc_sky130_fd_sc_hd__sf_025C_1v80``     ``clinc_sg13g2_stdcell_sf_1p20V_25C``
fs      ``clinc_sky130_fd_sc_hd__fs_025C_1v80``     ``clinc_sg13g2_stdcell_fs_1p20V_25C``
ll      ``clinc_sky130_fd_sc_hd__ll_025C_1v80``     ``clinc_sg13g2_stdcell_ll_1p20V_25C``
hh      ``clinc_sky130_fd_sc_hd__hh_025C_1v80``     ``clinc_sg13g2_stdcell_hh_1p20V_25C``
======  ==========================================  =========================================

The transistor corner of a library is judged by ``signoff``'s ``arcs`` check, which composes the
FET models itself.  Two own checks cover what the resolver adds at a corner: ``clinc check
wiring`` judges the scaled netlists and ``clinc check witness`` the resistor corner that reached
the cell runs.  Neither reads the corner record that the resolver wrote.  Both write one row per
judged figure, in the shape of ``doc/method.rst`` (Check rows), and exit with 1 on any miss and
on a check that can't run.

Wiring scale
------------

``clinc check wiring`` compares every netlist under ``build/netlists/<kit>/<corner>/`` with the
netlist of the same cell at tt and writes ``build/wiring/<kit>.csv``.  The wiring corner of each
row of the locked table follows its ``res`` and ``cap`` entries (``typ`` is nom, ``low`` and
``bcs`` are min, ``high`` and ``wcs`` are max), and the capacitance ratio of the local
interconnect layer (sky130 li1, IHP Metal1) to nom is read from the kit's RCX rules by
``clinc.rcx`` when the check runs.  The title line that the netlist writer puts on each netlist,
which names its scale, is not read.

Each corner must hold the same cells as tt, with the same lines apart from capacitors, and the
same capacitors between the same nodes.  A capacitor passes when it equals the tt capacitor times
the ratio of the two corners within the rounding of both values, because the writer keeps six
significant digits.  The bound is half a unit in the sixth digit of the corner's value plus the
ratio times half a unit in the sixth digit of the tt value.

A missing corner folder, a cell that is not in both netlists, a capacitor card that is not a
name, two nodes and a value, a card continued on a ``+`` line, a netlist without capacitors, and
a missing rules file each fail the check.  The planted fault ``tests/faults/wiring_min_max.patch``
swaps the min and max rules in the resolver.  ``tests/test_wiring.py`` writes the netlists of
both kits with a patched copy of the package, and the check fails on every capacitor at ll and
hh.

Corner witness
--------------

Every session that builds part of a library reads the witness island of ``decks/cell.sp``, the
timing task of a cell and each of its noise tasks, and stores the reading with the part that it
built.  The library's header comment holds one witness line for each part.  The timing part is
named by its cell alone, and a noise part by its cell, input, output and rest level:

.. code-block:: text

   witness sky130_fd_sc_hd__inv_1: r_short 5932.75298 ohm, ..., sheet 396.045815 ohm/sq, c_mim ...
   witness sky130_fd_sc_hd__inv_1 A-Y_high: r_short 5932.75298 ohm, ..., sheet 396.045815 ohm/sq, ...

``clinc check witness`` reads every library under ``build/lib/<kit>/`` and writes
``build/witness/<kit>.csv``.  A library declares its kit and corner in its header comment
(``kit sky130, corner hh``), which its name must repeat.  Every corner of the locked table must
have exactly one library.  The reference is a session of its own at tt, which the check runs
every time.  It holds the witness island of ``decks/witness_<kit>.sp`` with the model lines,
options and temperature of tt and no cell (``decks/witness.sp``), and its reading is written to
``build/witness/<kit>_tt.json``.  The body sheet resistance of every part is divided by the sheet
of this session, and the quotient must lie within 1e-4 of the ratio of the declared sheet values.
No part depends on its cell being built at tt, and the tt library is judged like every other
corner, with an expected ratio of 1.

The declared sheet of a corner is read from the kit's own corner files, for the ``res`` entry of
the corner's row in the locked table:

.. list-table::
   :header-rows: 1

   * - kit
     - file
     - parameter
     - low, typical, high (ohm)
   * - sky130
     - ``combined/continuous/parameters_res_low``, ``_nom`` and ``_high.spice``
     - ``sw_sky130_fd_pr__res_high_po_rs``
     - 277, 325, 370
   * - IHP
     - ``cornerRES.lib``, sections ``res_bcs``, ``res_typ`` and ``res_wcs``
     - ``rsh_rppd``
     - 234, 260, 286

The sky130 value is written as nominal plus ``corner_factor`` times a step, and ``corner_factor``
is taken from ``combined/sky130.lib.spice``, which must set it to one value in every section.
The ratio holds only where the model's temperature law and width offset are those of tt, so a
corner whose temperature differs from tt's fails the check.  sf and fs keep the typical sheet and
the tt width offset (``sw_polycd`` is 0 at tt, sf and fs on sky130), so their expected ratio
is 1.

A noise table of the library needs the witness line of its part.  The part of a
``noise_immunity`` table is named by its timing group's ``related_pin``, its pin and its own
level.  A ``propagated_noise`` table is named by the output's rest level, which is the input's
level in a ``positive_unate`` arc and the other level in a ``negative_unate`` arc.  A noise part
whose tables were all left out keeps its witness line and is judged.  A noise task that failed
writes no part, so it has no witness line.

A missing library, a library of the other kit or of a corner outside the table, a second library
of one corner, a name that does not repeat the declared corner, a cell or a noise table without
the witness line of its part, a witness line of a cell that the library does not hold, a noise
table in an arc of another sense, a part name other than ``<input>-<output>_<low|high>``, and a
witness line without a positive ``sheet`` in ohm/sq, with a field twice or with a field that is
not a name, a number and a unit each fail the check.  A tt session that fails also fails the
check.  A cell that the tt library lacks is still judged at the other corners, because the
reference is the tt session and not the tt library.

Planted faults
--------------

``tests/faults/tt_for_hh.patch`` makes the resolver load the row of tt wherever hh is asked, so
an hh run gets the tt models and the nom wiring while its files keep the name hh.  Each sample
configuration holds three ``[[fault]]`` entries with this patch, one for the passive deck, one for
the timing witness and one for the witness of a noise part:

.. list-table::
   :header-rows: 1

   * - entry
     - build
     - command
     - printed by the planted copy
   * - ``tt_for_hh_passive``
     - none
     - ``clinc check passive --kit <kit>``
     - ``FAIL passive sky130/hh r_a R ratio hh/tt``, on IHP ``FAIL passive ihp/hh r_b - r_a sheet
       ratio hh/tt``
   * - ``tt_for_hh_witness``
     - ``clinc run --kit <kit> --cell <inv_1> --corner hh --timing-only --jobs 2``
     - ``clinc check witness --kit <kit>``
     - ``FAIL witness <kit>/hh <inv_1> sheet ratio hh/tt``
   * - ``tt_for_hh_noise``
     - ``clinc run --kit <kit> --cell <inv_1> --corner hh --noise-task <part> --jobs 2``
     - ``clinc check witness --kit <kit>``
     - ``FAIL witness <kit>/hh <inv_1> <part> sheet ratio hh/tt``

The noise entry builds the timing of inv_1 and one noise task at hh, then runs ``verify noise``
and the Liberty stage, so the hh library holds inv_1 with one noise part.  The part is the one of
inv_1 that cost least at hh (sky130 ``A-Y_high``, IHP ``A-Y_low``).  Its line names the pin and the
rest level, so the line of the timing witness cannot stand in for it.

``signoff``'s ``faults`` check copies the project with its build, runs the command in a clean copy,
where it must pass, and runs the build and then the command in a copy with the patch applied, where
it must fail and print the given line.  The build runs in the planted copy only, so the clean
copy's witness check reads the libraries that ``make test`` has just written.  The planted build
replaces the hh library and keeps the libraries of the other corners.
``tests/test_faults.py`` applies the same patch to a copy of the package, checks that hh resolves
to the model lines and wiring of tt, and runs the IHP passive deck, which fails on the hh sheet
ratio alone.

Sign-off at each corner
-----------------------

``signoff``'s ``reference`` check compares a corner with the kit's own tables only where the kit
ships that process at that supply and temperature.  Neither kit ships sf or fs, so ``signoff``
notes "corner sf was not compared: the kit ships none of its cells at sf, 1.8 V, 25 C" and judges
nothing there.  ll and hh are compared with the kit's tt tables.  ``unlike_kit`` can't be set in
a configuration for a corner of the locked table (``signoff`` stops with "corner sf is an included
file's: lib, extra_lib and rcx may be added to it, but not unlike_kit"), and no corner needs it.

Results
-------

The figures below come from runs of inv_1 at every corner on two shared cores (``taskset -c
0,1``): ``python -m clinc run --kit sky130 --cell sky130_fd_sc_hd__inv_1 --corner tt --corner sf
--corner fs --corner ll --corner hh --jobs 2`` from commit 08de0f4 and the same command for
``sg13g2_inv_1`` from commit ecedf54, whose characterisation code is unchanged since 08de0f4.
``python -m clinc check witness wiring`` and ``signoff run`` on configurations of inv_1 alone
at every corner followed at commit 1c41628.

Witness sheet of inv_1 and its ratio to tt:

======  ======  ==============  ============  ========  =======
kit     corner  sheet (ohm/sq)  ratio         declared  error
======  ======  ==============  ============  ========  =======
sky130  tt      347.878081      1             325/325   0
sky130  sf, fs  347.878081      1             325/325   0
sky130  ll      296.499164      0.852307691   277/325   1.2e-9
sky130  hh      396.045815      1.13846154    370/325   8.4e-10
IHP     tt      253.818149      1             260/260   0
IHP     sf, fs  253.818149      1             260/260   0
IHP     ll      228.436367      0.900000130   234/260   1.3e-7
IHP     hh      279.199931      1.09999987    286/260   1.3e-7
======  ======  ==============  ============  ========  =======

The tt sheets lie off the declared 325 and 260 ohm because the witness divides by the drawn
width, and the cell runs are 5 K (sky130) and 2 K (IHP) below the models' tnom.  By hand, sky130
gives 325 x 0.35/0.32615 x (1 - 5 x 0.514e-3) = 347.87 ohm, with the model's body width of
0.32615 um at 0.35 um drawn, and IHP gives 260 x 0.5/0.512 x (1 - 2 x 170e-6) = 253.82 ohm.  Both
terms cancel in the ratio.

Capacitance ratio of the local layer as read by ``check wiring``, and the largest capacitor error
of each kit as a share of its rounding bound, over every cell of the kit at sf, fs, ll and hh:

======  ==========  ==========  ============  =======================
kit     ll (min)    hh (max)    capacitors    largest share of bound
======  ==========  ==========  ============  =======================
sky130  0.87324167  1.13712852  408           0.89
IHP     0.89116262  1.11067384  112           0.71
======  ==========  ==========  ============  =======================

``signoff run`` on inv_1 at every corner ended SIGNOFF PASS for both kits, with ``arcs`` 65 of 65
items each.  The ``reference`` medians were:

======  ======  ======  ======
kit     tt      ll      hh
======  ======  ======  ======
sky130  4.92 %  5.16 %  4.91 %
IHP     7.18 %  6.97 %  7.35 %
======  ======  ======  ======

The sky130 run left out the ``propagated_noise_high`` tables of A to Y at sf and at fs, whose
height axes stopped at 16 points with misses of 1.15 and 1.01 times the bound.  The IHP run wrote
every noise table.  The runs took, in CPU:

======  ===========  ===============  ============  ==========================
kit     noise        timing, power    verify noise  characterise stage (wall)
======  ===========  ===============  ============  ==========================
sky130  23 min 16 s  2 min 3 s        38 s          28 min 8 s
IHP     34 min 51 s  4 min 31 s       44 s          52 min 12 s
======  ===========  ===============  ============  ==========================

The two cores were shared with other runs, so the wall times are longer than the CPU over two
workers.  ``signoff``'s ``faults`` check with the two entries of ``tt_for_hh`` passed (2 of 2
items) for each kit on the same shared cores, in 1174 s on sky130 at commit ecedf54 and in 402 s
on IHP at commit 1c41628, and the planted copies printed the lines of the table in section
"Planted faults".

The noise part of the third entry was chosen by the CPU of the two noise tasks of inv_1 at hh,
from ``python -m clinc run --kit sky130 --cell sky130_fd_sc_hd__inv_1 --corner tt --corner hh
--jobs 2`` at commit 1de1fdf and ``python -m clinc run --kit ihp --cell sg13g2_inv_1 --corner hh
--jobs 2`` at commit 0e15127 (``build/report/tasks.csv``):

======  ===============  ========  ========
kit     timing, power    A-Y_low   A-Y_high
======  ===============  ========  ========
sky130  27.6 s           70.9 s    65.1 s
IHP     53.2 s           110.4 s   122.5 s
======  ===============  ========  ========

``signoff run signoff/<kit>-sample.toml --only faults`` with the three entries passed (3 of 3
items) at commit b3e0a20, on top of the sample build of the same characterisation code, in 260 s
on sky130 and 214 s on IHP.  ``signoff`` ran the entries at the same time, so the builds of the
timing and the noise entry ran side by side with two workers each.  The build of the noise entry
took 134 s of wall time on sky130 and 190 s on IHP.
