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

Each kit has two designs of the written cells, each from input port ``in`` to output port
``out``. The design ``path`` is a chain of plain stages. The second design carries a stage whose
arc from input to output has timing groups with ``when`` (see "Conditional arcs"), which is
``select`` on sky130 and ``parity`` on IHP. A side input is tied to the level at which the
output follows the stage input, with a constant in the Verilog and to the rail in the deck.

======  =====  ==========================  ====================  ==================
design  stage  cell and input              side inputs           wire after (um)
======  =====  ==========================  ====================  ==================
path    u1     sky130_fd_sc_hd__inv_1 A                          40
path    u2     sky130_fd_sc_hd__nand2_1 A  B high                200
path    u3     sky130_fd_sc_hd__buf_1 A                          25
path    u4     sky130_fd_sc_hd__inv_1 A                          60
path    u5     sky130_fd_sc_hd__buf_1 A                          30
select  u1     sky130_fd_sc_hd__inv_1 A                          30
select  u2     sky130_fd_sc_hd__mux2_1 S   A0 low, A1 high       30
select  u3     sky130_fd_sc_hd__buf_1 A                          20
======  =====  ==========================  ====================  ==================

======  =====  ==========================  ====================  ==================
design  stage  cell and input              side inputs           wire after (um)
======  =====  ==========================  ====================  ==================
path    u1     sg13g2_inv_1 A                                    20
path    u2     sg13g2_nor2_1 A             B low                 40
path    u3     sg13g2_buf_1 A                                    60
path    u4     sg13g2_inv_1 A                                    20
parity  u1     sg13g2_buf_1 A                                    20
parity  u2     sg13g2_xor2_1 A             B high                20
parity  u3     sg13g2_inv_1 A                                    20
======  =====  ==========================  ====================  ==================

The first table holds the sky130 designs and the second the IHP designs. The input net is
5 um long in every design. Every net is routed on the first routing metal (sky130 met1, IHP
Metal2) with the values of the corner's rules file, and is split into three pi sections. The
input transition is 50 ps (20% to 80%) and the output load 5 fF in every design.

``verify_paths(kit, corner, root)`` times every design of the kit in its own folder
``build/verify/paths/<kit>/<corner>/<design>/``. It writes ``path.v`` and ``path.spef`` there
and runs OpenSTA with ``tcl/path.tcl``. The SPEF run reads the written Liberty
``build/lib/<kit>/<library>.lib``, the Verilog and the SPEF, reports the path for a rising and a
falling launch, and writes ``path.sdf``. The SDF run reads the Liberty, the Verilog and the SDF
without the SPEF and reports again. A virtual clock with zero input and output delay makes the
data arrival time at ``out`` the path delay. A log that holds "Warning" or "Error" fails the
design.

The ngspice deck ``decks/path.sp`` holds the corner's model lines, ``.temp``, the cell
netlists ``build/netlists/<kit>/<corner>/<cell>.sp``, one resistor and one capacitor to ground
for each element of the SPEF, a straight ramp whose time between the Liberty's slew thresholds
equals the input transition given to OpenSTA, and the same output load. It runs in a child
process, so a caller that holds its own ngspice session is not disturbed. The delay is taken
from the Liberty's input threshold on ``in`` to its output threshold on ``out`` (50% on both
kits), by linear interpolation between simulator points.

A launch passes when the SPEF run's path delay is within 10% of ngspice's, in either sign and
including 10% itself. The error is (OpenSTA - ngspice) / ngspice. This accuracy is judged on
every design. On ``path`` the SDF run must also equal the SPEF run within 0.05 ps for each
launch. On ``select`` and ``parity`` the SDF run is reported and not judged.

``build/verify/paths.csv`` holds one row for each kit, corner, design and launch edge, in the
columns of "Check rows" in ``doc/method.rst``. The design is in ``cell``, the SPEF run's delay
is ``model`` and ngspice's is ``direct``. On ``path`` the ``note`` holds the SDF run, the SPEF
run and their difference. On a conditional design it holds the SDF run, the statement that the
SDF agreement is not judged with its reason, and the difference of the SDF run from the
slower-group run and from the SPEF run. ``verify`` prints one line for each design on its SDF
run before the rows, which it prints in design order (``path`` first) without the design name.
The rows of the designs that completed are written before any failure is raised, so a failed
design still leaves the figures of the others in the file.

A missing Liberty, netlist or report, a cell port that the path leaves unconnected, a report
without a data arrival time or with the wrong output edge, a Liberty whose groups can't be
read, a ``path`` whose SDF run disagrees with its SPEF run, and a failed simulation raise
``PathError`` with the file concerned. So does a design whose stages do not match its kind,
that is a ``path`` with a conditional stage or a conditional design without one.

Conditional arcs
~~~~~~~~~~~~~~~~

The S input of ``sky130_fd_sc_hd__mux2_1`` and the inputs of ``sg13g2_xor2_1`` have one timing
group for each side state, with its ``when``, and one group without ``when`` that is the slower
of them at every point. The group without ``when`` is ``non_unate``. OpenSTA propagates the tied
constants through the netlist and evaluates every ``when`` of the stage. A group whose ``when``
evaluates to 0 is disabled. The group without ``when`` is disabled when another group between
the same pins evaluates to 1 and has arcs to both output edges. The stage is therefore timed
with the group of the tied state and with that group's sense, not with the worst of all groups.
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

What is compared
^^^^^^^^^^^^^^^^

The SDF run of a design with a conditional stage can't give back its SPEF run, and on a
positive-unate state it can't give back a run with the group without ``when`` either, because
the SDF holds only one delay per output edge of the non-unate group. Its SDF agreement is
therefore not judged. The SDF run is reported against two runs:

* the SPEF run, which times the stage with the group of the tied state
* the slower-group run, which reads the SPEF like the SPEF run but with ``slower.lib``

``slower.lib`` is written once for each kit and corner in ``build/verify/paths/<kit>/<corner>/``.
It is a copy of the Liberty without every timing group with ``when`` that has a group without
``when`` of the same ``related_pin``, pin and ``timing_type``. Every other group and line is
kept as written. The 10% accuracy against ngspice is judged on the SPEF run of every design, as
for ``path``.

Figures
^^^^^^^

The figures were measured at tt by commit fac3a8a with
``python -m clinc verify --kit sky130 --kit ihp --corner tt paths map``, on the libraries in
``build/lib`` whose header names 604ac94 with local changes. Delays are in ps. The SDF run of
``path`` is compared with the SPEF run, and the others are only reported.

======  ======  ======  ========  ========  ======  ========  =============  ===============
kit     design  launch  SPEF run  ngspice   error   SDF run   SDF less SPEF  SDF less slower
======  ======  ======  ========  ========  ======  ========  =============  ===============
sky130  path    rise    937.141   957.322   -2.11%  937.140   -0.001
sky130  path    fall    1062.836  1087.141  -2.24%  1062.836  +0.000
sky130  select  rise    577.305   577.263   +0.01%  603.175   +25.870        +25.870
sky130  select  fall    504.250   506.933   -0.53%  558.040   +53.790        -35.457
IHP     path    rise    820.140   832.480   -1.48%  820.140   +0.000
IHP     path    fall    607.048   634.889   -4.39%  607.048   +0.000
IHP     parity  rise    412.505   430.936   -4.28%  423.305   +10.800        +0.222
IHP     parity  fall    456.176   468.478   -2.63%  478.258   +22.082        +0.001
======  ======  ======  ========  ========  ======  ========  =============  ===============

Every design passes the 10% accuracy, and both ``path`` designs pass the SDF agreement. The
slower-group run gives 577.305 and 593.497 ps on ``select`` and 423.083 and 478.257 ps on
``parity`` (rise, fall).

The stage delays explain the differences. With A0 low and A1 high the sky130 stage u2 of
``select`` is positive unate. The SDF holds 392.6 ps for X fall, taken from S rise, and 263.5 ps
for X rise, taken from S fall. The slower-group run times S fall to X fall at 366.7 ps and S
rise to X rise at 299.0 ps, and the state group ``when : "!A0&A1"`` gives 366.7 and 209.7 ps.
With B high the IHP stage u2 of ``parity`` is negative unate, so each output edge of the SDF
comes from the input edge that the path uses. The SDF run and the slower-group run then give u2
the same delays (166.1 ps for X fall and 214.9 ps for X rise, against 155.3 and 192.9 ps in the
state group ``when : "B"``). The small remainder lies in u3, whose SDF delay was computed in the
SPEF run with the output slew of the state group (137.3 ps at the rising launch) instead of the
slower group's 136.8 ps.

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
