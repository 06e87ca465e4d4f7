Wiring, timed paths and mapping
===============================

Wiring values
-------------

Every wire that CLINC builds between cells, and the scale that it applies to the capacitors
inside a cell, comes from the OpenRCX rules that each kit ships at three wiring corners.

=======  ====================================================================================
kit      rules file
=======  ====================================================================================
sky130   ``$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre``
IHP      ``$PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx/ihp-sg13g2.{min,nom,max}.magic.rules``
=======  ====================================================================================

``clinc.rcx`` reads, for each routing layer, a line of minimum width at minimum spacing.
Width and spacing are taken from the kit's technology LEF
(``sky130_fd_sc_hd__nom.tlef`` and ``sg13g2_tech.lef``), the spacing being the first entry of
the layer's spacing table or its ``SPACING`` statement. The routing layers of the LEF are
matched in stack order to ``Metal 1`` and upwards in the rules file, and their number must
equal the file's ``LayerCount``. On sky130 ``Metal 1`` is li1.

The rules file gives its values in ohm and fF per nanometre of line. A row
of a ``DIST`` table holds the spacing, the coupling to the neighbour on one side, the fringe
to ground on that side, and half of the line's resistance. The extractor applies a row once
for each side of a line.

Resistance
  The value of the layer's ``RESOVER 0`` table, which holds the resistance of the whole line.

Capacitance
  The total capacitance of the line to ground plus the coupling to both neighbours, each
  placed at minimum spacing, over the substrate with nothing above. It is taken from the
  layer's ``OVER 0`` table at the minimum width and is twice the sum of the coupling and the
  fringe of the row at minimum spacing, which is interpolated linearly between rows where the
  spacing falls between them. The neighbours are taken as quiet, so the coupling is lumped to
  ground.

The ``min`` and ``max`` ratios of a layer are its resistance and capacitance in that file
divided by the ones in the ``nom`` file. Inside a cell every extracted capacitor is multiplied by
the capacitance ratio of the local layer (sky130 li1, IHP Metal1). Wires between cells use the
values of the corner's own file directly. The layers in use read as follows.

=======  ======  ===========  ============  ============  ======  ======  ======  ======
kit      layer   width,       nom R         nom C         min R   min C   max R   max C
                 spacing um   (ohm/um)      (fF/um)
=======  ======  ===========  ============  ============  ======  ======  ======  ======
sky130   li1     0.17, 0.17   68.45         0.184         0.747   0.873   1.329   1.137
sky130   met1    0.14, 0.14   1.238         0.230         0.757   0.870   1.345   0.947
IHP      Metal1  0.16, 0.18   0.694         0.906         0.773   0.891   1.227   1.111
IHP      Metal2  0.20, 0.21   0.444         0.928         0.830   0.894   1.170   1.106
=======  ======  ===========  ============  ============  ======  ======  ======  ======

Note that the sky130 ``max`` file gives met1 less capacitance than ``nom``. The IHP capacitance
at minimum spacing, mostly coupling, is about four times that of sky130, so equal lengths load an IHP driver
about four times as much.

Timed paths
-----------

Each kit has one path of the written cells, from input port ``in`` to output port ``out``. A
side input is tied to the level at which the output follows the stage input, with a constant in
the Verilog and to the rail in the deck.

======  =====  ==========================  ====================  ==================
kit     stage  cell and input              side inputs           wire after (um)
======  =====  ==========================  ====================  ==================
sky130  u1     sky130_fd_sc_hd__inv_1 A                          40
sky130  u2     sky130_fd_sc_hd__nand2_1 A  B high                200
sky130  u3     sky130_fd_sc_hd__buf_1 A                          25
sky130  u4     sky130_fd_sc_hd__inv_1 A                          60
sky130  u5     sky130_fd_sc_hd__buf_1 A                          30
sky130  u6     sky130_fd_sc_hd__mux2_1 S   A0 low, A1 high       30
IHP     u1     sg13g2_inv_1 A                                    20
IHP     u2     sg13g2_nor2_1 A             B low                 40
IHP     u3     sg13g2_buf_1 A                                    60
IHP     u4     sg13g2_inv_1 A                                    20
IHP     u5     sg13g2_xor2_1 A             B high                20
======  =====  ==========================  ====================  ==================

The input net is 5 um long on both kits. Every net is routed on the first routing metal
(sky130 met1, IHP Metal2) with the values of the corner's rules file, and is split into three
pi sections. The input transition is 50 ps (20% to 80%) and the output load 5 fF on both kits.

``verify_paths(kit, corner, root)`` writes ``path.v`` and ``path.spef`` under
``build/verify/paths/<kit>/<corner>/`` and runs OpenSTA with ``tcl/path.tcl``. The SPEF run
reads the written Liberty ``build/lib/<kit>/<library>.lib``, the Verilog and the SPEF,
reports the path for a rising and a falling launch, and writes ``path.sdf``. The SDF run
reads the Liberty, the Verilog and the SDF without the SPEF and reports again. A virtual clock
with zero input and output delay makes the data arrival time at ``out`` the path delay. For
each launch the SDF run must equal the SPEF run within 0.05 ps, or the slower-group run on a
path with a conditional stage (see "Conditional arcs"). A log that holds "Warning" or "Error"
fails the step.

The ngspice deck ``decks/path.sp`` holds the corner's model lines, ``.temp``, the cell
netlists ``build/netlists/<kit>/<corner>/<cell>.sp``, one resistor and one capacitor to ground
for each element of the SPEF, a straight ramp whose time between the Liberty's slew thresholds
equals the input transition given to OpenSTA, and the same output load. It runs in a child
process, so a caller that holds its own ngspice session is not disturbed. The delay is taken
from the Liberty's input threshold on ``in`` to its output threshold on ``out`` (50% on both
kits), by linear interpolation between simulator points.

A launch passes when OpenSTA's path delay is within 10% of ngspice's, in either sign and
including 10% itself. The error is (OpenSTA - ngspice) / ngspice. ``build/verify/paths.csv``
holds one row for each kit, corner and launch edge, in the columns of "Check rows" in
``doc/method.rst``, with the SPEF run's delay as ``model`` and ngspice's as ``direct``. The
``note`` holds the SDF run, the delay it is compared with, their difference and, on a path with
a conditional stage, the SPEF run again as the state-group delay. The rows are written before
the SDF agreement is judged, so a failed agreement still leaves its figures in the file.

A missing Liberty, netlist or report, a cell port that the path leaves unconnected, a report
without a data arrival time or with the wrong output edge, a Liberty whose groups can't be
read, an SDF run that disagrees with its comparison run, and a failed simulation raise
``PathError`` with the file concerned.

Conditional arcs
~~~~~~~~~~~~~~~~

The S input of ``sky130_fd_sc_hd__mux2_1`` and the inputs of ``sg13g2_xor2_1`` have one timing
group for each side state, with its ``when``, and one group without ``when`` that is the slower
of them at every point. OpenSTA propagates the tied constants through the netlist and evaluates
every ``when`` of the stage. A group whose ``when`` evaluates to 0 is disabled. The group
without ``when`` is disabled when another group between the same pins evaluates to 1 and has
arcs to both output edges. The stage is therefore timed with the group of the tied state and
with that group's sense, not with the worst of all groups.
``tests/test_paths.py::test_opensta_takes_the_when_group_of_the_tied_state`` holds this on a
synthetic mux whose groups differ by several picoseconds.

What the SDF carries
^^^^^^^^^^^^^^^^^^^^

``write_sdf`` writes the groups of the stage as ``IOPATH`` entries without ``COND``, because
the Liberty holds no ``sdf_cond``, and the group without ``when`` comes last. ``read_sdf``
leaves the values of that last entry on every arc between the two pins, so the SDF run times
the stage with the group without ``when`` but keeps the sense of the state group. An
``IOPATH`` holds one delay for each output edge. OpenSTA takes it from the last arc of the
group that ends in that edge, and for a non-unate group that is the arc from the opposite input
edge (``report_dcalc`` lists S fall to X fall, S rise to X fall, S rise to X rise, S fall to X
rise). A copy of the sky130 Liberty with an ``sdf_cond`` equal to each ``when`` gave ``COND``
entries for the state groups and the same read-back delays, because the ``IOPATH``
without ``COND`` still follows them.

The SDF run is therefore compared with a slower-group run, which reads the SPEF like the SPEF
run but with ``slower.lib`` in the run folder. That copy of the Liberty lacks every timing group
with ``when`` that has a group without ``when`` of the same ``related_pin``, pin and
``timing_type``. Every other group and line is kept as written. The slower-group run is made
only when the input-to-output arc of a stage lost a group, and other paths are compared with
the SPEF run as before. The 10% accuracy against ngspice is always judged on the SPEF run.

Figures
^^^^^^^

The figures were measured at tt by commit dfbadad with
``python -m clinc verify --kit sky130 --kit ihp --corner tt paths map``, on the libraries in
``build/lib`` whose header names 604ac94 with local changes. Delays are in ps, and the
difference is the SDF run minus the slower-group run.

======  ======  ========  =======  ======  ========  =============  ==========
kit     launch  SPEF run  ngspice  error   SDF run   slower groups  difference
======  ======  ========  =======  ======  ========  =============  ==========
sky130  rise    1319.727  1342.3   -1.68%  1350.714  1319.727       +30.987
sky130  fall    1292.841  1319.4   -2.01%  1347.550  1388.369       -40.819
IHP     rise    1031.746  1049.9   -1.73%  1055.444  1055.444       +0.000
IHP     fall    773.838   812.4    -4.75%  780.595   780.595        +0.000
======  ======  ========  =======  ======  ========  =============  ==========

Both paths pass the 10% accuracy. IHP passes the SDF agreement and sky130 fails it.

The stage delays explain the result. With B high the IHP stage u5 is negative unate, so each
output edge of the SDF comes from the input edge that the path uses, at the same slew. The
slower-group run then gives u5 exactly the SDF values (A fall to X rise 235.4 ps, A rise to X
fall 173.6 ps, against 211.7 and 166.9 ps in the state group ``when : "B"``). With A0 low and
A1 high the sky130 stage u6 is positive unate. The SDF holds 417.2 ps for X fall, taken from
S rise at the slew of the falling launch, and 292.7 ps for X rise, taken from S fall. The
slower-group run times S fall to X fall at 386.2 ps and S rise to X rise at 333.5 ps, which
gives the differences in the table. The state group ``when : "!A0&A1"`` gives 386.2 and
238.0 ps.

Mapping
-------

``verify_map(kit, corner, root)`` maps a small design of the kit with Yosys (``tcl/map.tcl``:
``read_liberty -lib``, ``synth``, ``abc -liberty``, ``opt_clean``, ``write_verilog -noattr``)
onto the written library, then reads the library and the mapped netlist into OpenSTA
(``tcl/link.tcl``) and links it. The run folder is ``build/verify/map/<kit>/<corner>/``. ABC
hangs when TERM is unset or ``dumb`` and TMPDIR is long, so Yosys runs with TMPDIR set to the
relative folder ``tmp`` inside the run folder.

======  ==================  ================  ============================
kit     design              function          cell that must be instanced
======  ==================  ================  ============================
sky130  ``tcl/select4.v``   4-bit 2:1 select  ``sky130_fd_sc_hd__mux2_1``
IHP     ``tcl/parity4.v``   4-bit parity      ``sg13g2_xor2_1``
======  ==================  ================  ============================

ABC may build a select or a parity from other gates, so the mapped netlist must hold at least one
instance of the kit's cell in the table. A library that lacks the cell fails before Yosys runs.

The result also fails on a Yosys error, a mapped design of zero cells, a cell type that is
generic or not in the library, logic that ``write_verilog`` left as an expression, any OpenSTA
warning or error, or an OpenSTA instance count that differs from Yosys's.
``build/verify/map.csv`` holds one row for each kit and corner, named by the design, with
OpenSTA's instance count as ``model``, Yosys's as ``direct`` and the cells by type, or the
reason for a failure, as ``note``.

ABC's mappers need a cell that gives a two-input AND or NAND. The IHP cells provide it with
``sg13g2_nor2_1`` and an inverter, and the sky130 cells with ``sky130_fd_sc_hd__nand2_1``, which
is built for that purpose. Without a two-input gate ABC stops on an assertion
(``doc/results.rst``, Mapping). ABC also needs a buffer. The synthetic library of the unit
tests (``tests/cases/paths/mux2.lib``) failed with "ABC failed with status B" while it held only
an inverter, a NAND and a mux, and mapped once a buffer was added.
