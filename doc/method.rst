Method
======

CLINC characterises each cell on the netlist that ``signoff`` simulates, with the device models
that ``signoff`` composes, so that the written Liberty and its sign-off agree by construction.
One ngspice session is opened per kit, corner and cell.  It loads the corner's models and the
cell deck once and sweeps every measurement of the cell with ``alter`` on the sources and the
load capacitor.  Measured results, each with the commit and command of its run, are collected in
``doc/results.rst``.

Corners
-------

The corner table is read from the locked ``signoff/<kit>.limits.toml``.  A corner names the
transistor process, the resistor and capacitor corner and the supply and temperature.  The
wiring corner follows the resistor and capacitor corner.

======  =======  ============  ========  ==================  ==================
corner  process  res, cap      wiring    sky130              IHP
======  =======  ============  ========  ==================  ==================
tt      tt       typical       nom       1.80 V, 25 C        1.20 V, 25 C
sf      sf       typical       nom       1.80 V, 25 C        1.20 V, 25 C
fs      fs       typical       nom       1.80 V, 25 C        1.20 V, 25 C
ll      tt       low, bcs      min       1.80 V, 25 C        1.20 V, 25 C
hh      tt       high, wcs     max       1.80 V, 25 C        1.20 V, 25 C
======  =======  ============  ========  ==================  ==================

On sky130 the model lines are the section of ``libs.tech/combined/sky130.lib.spice`` named by the
process corner, or ``ll`` and ``hh`` for the passive corners, with every ``.include`` made a whole
path.  The deck is read with ``ngbehavior=hsa``.  On IHP they are ``mos_<process>`` of
``cornerMOSlv.lib``, ``res_<corner>`` of ``cornerRES.lib`` and ``cap_<corner>`` of
``cornerCAP.lib``, and the kit's OSDI modules are loaded into the session first.  A missing model
file or section stops the run with its path.

Inside a cell every extracted capacitor is multiplied by the capacitance ratio of the kit's local
interconnect layer (sky130 li1, IHP Metal1) between the corner's RCX rules and the ``nom`` rules.
At ``tt`` the ratio is 1.  The RCX reader is described in ``doc/paths.rst``.  Every corner of the table is
built by default.  The libraries, the wiring check and the witness check of the corners are
described in ``doc/corners.rst``.

Netlists
--------

``signoff extract signoff/<kit>.toml`` extracts each cell from the kit layout with Magic
(capacitance only) into ``build/extracted/<cell>.spice``.  A copy per corner with the scaled
capacitors is written to ``build/netlists/<kit>/<corner>/<cell>.sp``, which the ``signoff``
configuration names, so the ``arcs`` check simulates exactly what was characterised.
On IHP every device of the extracted netlist carries ``pre_layout=0``, the post-layout setting of
the kit's models, so that the models do not count the extracted layout capacitance a second time.

Cell deck
---------

``decks/cell.sp`` holds the corner's model lines, ``.temp`` from the corner, the extracted
netlist, the supplies, one PWL source per input, a load capacitor per output, a supply charge
meter and the corner witness.

The cell deck, the second-simulation deck ``decks/second.sp`` and the timed-path deck
``decks/path.sp`` take one option block, ``decks/options.sp``, which ``clinc.engine`` fills for the
corner and places after the model lines:

=========  ==================================  =========================================
option     value                               note
=========  ==================================  =========================================
seed       1
method     gear, with KLU and ``noinit``
reltol     1e-4
chgtol     1e-16
trtol      1
abstol     1e-9 of the supply                  1.8e-9 A on sky130, 1.2e-9 A on IHP
gmin       1e-12 S                             1e-15 S for the leakage operating points
=========  ==================================  =========================================

The charge meter is a current-controlled current source that copies the current of every
supply at vdd, scaled by -vdd, into a 1 F capacitor, so that its voltage is the supply energy.
The capacitor is integrated by the simulator with the same method as the circuit, which
converges faster with the time step than a trapezoidal sum of the sampled current.  The runs that
compare the two on sky130_fd_sc_hd__nand2_1 are in ``doc/results.rst`` (Supply energy).

The corner witness is the kit's precision poly resistor (sky130 ``sky130_fd_pr__res_high_po``
0.35 um wide, IHP ``rppd`` 0.5 um wide) at 5 um and 20 um, and a 10 um by 10 um MIM capacitor,
each fed from its own source.  Its operating point and a 1 MHz AC point are read once per session,
in the timing task of a cell and in each of its noise tasks.
The body sheet resistance is the difference of the two resistances over the difference in
squares, which drops the contact and head terms.  The values are stored with the part that the
session built and written to the library's header comment, one line for each part.
``clinc check witness`` compares them with a session at tt that holds the witness alone, as
described in ``doc/corners.rst``.

Simulation engine
-----------------

ngspice runs inside Python through libngspice and InSpice's ``NgSpiceShared``, with one ngspice
thread.  Waveforms are read from memory and each plot is destroyed after it is read.  A run that
stops short of its end time or reports a convergence failure is tried once more at half the
step; a second failure fails the point, and the table that holds it is not written.

Every ngspice run, in a session or in batch (``ngspice -b``), starts with ``set num_threads=1``,
``set ng_nomodcheck`` and the corner's own lines (``ngbehavior=hsa`` on sky130, the OSDI modules on
IHP).  A batch run reads them from a ``.spiceinit`` in its run folder.  One pattern of ngspice
output fails a run in both kinds: a timestep too small, an aborted or interrupted simulation, no
convergence, a singular matrix, failed gmin or source stepping, a line that starts with "error",
"fatal", and an unknown model, subcircuit or definition.  A batch run also fails on a non-zero
exit.

The ngspice batch runs, OpenSTA, Yosys and ``signoff extract`` each have a time-out of 600 s,
kept in one table in ``clinc.engine``.  A tool that does not finish in time fails its step.
``signoff extract`` of the four sky130 cells took 4.5 s (measured at commit 2177827 on two
cores).

A timing task is one (kit, corner, cell) and writes the cell's shard with its timing, power and
witness.  As soon as a cell's timing task has ended, each of its inputs at each rest level becomes
a noise task of its own, which reads the timing tables of its arc from the shard, runs in a
session of its own and writes its part, with the witness of that session, under
``build/shards/<kit>/<corner>/<cell>/``.  Every
timing task ranks ahead of every noise task, because each one unlocks further work, and the noise
tasks of the cells whose runs cost most start first.  The parts are merged into the shard in the
order of the cell's inputs at the end of the stage, and a part whose task did not finish is listed
under ``failed`` and never filled in.  Each task runs in a worker process that CLINC starts, with
its own run folder under ``build/run/``.  A worker that dies is charged with its own task only,
which is tried once more in a new worker.  A task that raises an error is recorded as failed and
not repeated.  The main command prints the tasks done out of the total.

With ``clinc run --scheduler`` the same task list is sent to a Dask ``distributed`` scheduler.
The client keeps the queue and its order and submits as many tasks as the cluster's workers have
threads, so that a Dask worker holds one task at a time.  The Dask worker starts the task in a
session process of its own, as a local worker does, and does not load libngspice itself.  The
session is given the parent-death signal (``PR_SET_PDEATHSIG``), so that it is killed with its Dask
worker and can't write a shard beside the rerun.  A session that crashes in a live worker is
submitted once more by the client.  A task whose worker is lost is run again by the scheduler
under its ``allowed-failures``, which must be 1, and the run stops before its first task
otherwise.  A task whose second worker is lost is reported by Dask as ``KilledWorker`` and recorded
as crashed.  A run takes the folder ``build/run/worker<n>`` of its submission, and a rerun after a
lost worker takes ``worker<n>-2``, so the client counts the lost runs by their folders.

Every attempt of every task is written to ``build/report/tasks.csv`` with its worker, its start and
end from the start of the run, and the CPU time and peak memory of its worker process (the worker's
own resource usage, which includes libngspice because it runs in the same process).  A worker that
was killed leaves no usage behind, so its CPU is left empty rather than written as zero.  A run
lost with its Dask worker is written from its submission to the start of the run that followed it.
``build/report/run.json`` holds the command, the commit and the span of each stage (characterise,
verify noise, liberty), and ``build/report/tasks.txt`` gives the CPU of each kind of task and the
longest task of each stage with its share of the stage.  ``python -m clinc record`` writes these
figures, the verdict of ``signoff run`` on each kit's configuration and the findings of
``clinc pending --shards`` to ``runs/<commit>.rst``, and ``make lib`` ends with it.

Timing
------

Delay is measured from the input's to the output's 50% crossing and slew between 20% and 80%,
as both kits' headers state.  Crossings are found by linear interpolation between time points.
The input is a straight ramp whose 20% to 80% time is the slew index, which is the sky130 driver
waveform and Liberty's default on IHP.

The time step is bounded by a twentieth of the output transition seen at the nearest load already
measured.  The input ramp is written as twenty collinear PWL segments, and ngspice places a time
point at each, so the step along the input edge is bounded by a twentieth of the ramp.  The run
ends six output transitions after the later of the ramp's end and the expected output crossing,
which is the ramp's middle plus 1.25 times the delay measured at the nearest point already run
(nearest in the logarithms of slew and load).  The output transition that this end goes by is the
greater of the slowest one seen at the nearest load and that of the nearest point, grown as the
slew to the power 0.75 and as the load where they are greater (sg13g2_xor2_1's transition at tt
and 1 fF grew as the slew to the power 0.6 from 1.26 ns to 2.51 ns).  Where the supply of the
nearest point settled after its energy window's nominal end (below), the run goes on by 1.25 times
as long again.

This fine bound holds only in a window around the switching, once the edge has run its first point.
The window opens ahead of the input's middle by the greater of four output transitions and 1.25 times
the lead of the supply's first draw over the input's middle at the nearest point (grown with the slew
where it is greater), and it closes four output transitions after the expected output crossing.  A
supply draws first when its power moves from its first value by 2% of its greatest distance from it.
Outside the window the bound is twenty times the fine one, and ngspice's truncation error control
sets the step.  A run whose output moved by 2% of the supply from its rest, or whose supply drew,
before the window opened, or whose output was still 2% of the supply from its final level after the
window closed, is repeated with the fine bound throughout, and so are the longer runs of that point.
The bound is applied through the GetSyncData callback of ngspice's shared library, which ngspice
calls at every time point and which may lower the next step.  The callback is a C function
(``clinc/step.c``, compiled into the virtual environment at install), because a Python callback
doubled the cost of a time point (6.9 us to 13.4 us over twenty 5 us runs of the RC deck of
``tests/test_engine.py``).  With that callback set, ngspice moves a step that would pass the final
time to just short of it and then fails on a step below its least one, so the callback also ends
the last step 20 units in the last place short of the final time, which ngspice takes as the end.
Runs that pass no window (noise, timed paths, capacitance) keep the fine bound throughout.  Against
the fine bound throughout, the window moved no delay of the sample libraries by more than 0.068%,
no slew by more than 0.089% and no energy by more than 0.070% of its table's largest entry, and it
cut the CPU of the timing tasks by 14% to 16% (``doc/results.rst``, section "Step window").

A run is repeated, five runs at most, until the output has settled within 0.2% of the supply and
the supply power has settled (Power, below).  Only the kit's own points of a grid are run to the
supply's settling at once.  A point that only checks the interpolation (a midpoint or a centre)
ends once its output has settled, and its energy is kept only if the supply had settled too; each
such point that the grid takes in is run once more to the settling for its energy, so every written
energy comes from a settled run, and the timing figures stay those of the first run
(``doc/design_review.rst``, F12).  A run that shows no output edge, or whose supply is
still away from its static power at its end, is repeated twice as long; one that stopped short of
its energy window, or of the margin after it, is repeated to 1.1 times that, or half as long
again if that is longer.  The first point of an edge has no delay to go by: at sf, mux2_1 switches
270 ps after its input at the smallest slew and load and its supply settles 1.2 ns after it, which
takes four runs.

The window was changed to keep CI within its plan when mux2_1 and xor2_1 joined the sample.
Before, a run ended six output transitions after the ramp, which is too early for a multi-stage
cell whose output switches long after its input: on mux2_1 at tt, 717 of 2,687 transients were a
second run of the same point.  Sizing the window from the delay of the nearest point leaves every
timing table unchanged to the last digit and moves the energies by at most 5e-7 of their value,
and it cut the runs of mux2_1 at tt from 3,311 to 2,430.  These figures come from single-cell runs
at tt (``clinc run --kit sky130 --corner tt --cell sky130_fd_sc_hd__mux2_1 --timing-only``) on
commit 38ce8b7 with the change applied.

A bound of a tenth of the transition and ten ramp segments cut that task by a further 23% of
CPU, moved transitions by at most 0.50% and delays by less, and ``signoff``'s ``arcs`` check of
mux2_1 at tt passed 80 of 80 with either bound.  It was taken back: the second simulation of
sky130_fd_sc_hd__nand2_1's fall energy at the second slew and smallest load, 0.93% of its 1% bound
with a twentieth, read 2.07% with a tenth (``clinc verify --sample`` in CI at 46658b9).  A tenth
for the step with twenty ramp segments moves that energy by 38% of the same shift, which would
still leave it past the bound.  The full run of 33e5d90 was made with a tenth, so its timing
tables and energies are those of the coarser step.

Conditional arcs
~~~~~~~~~~~~~~~~

The side states of an input are read from the Liberty ``function`` of its output: every state of
the other inputs in which the output follows the input.  An input with one side state (the
inverter, the buffer, the NAND and NOR inputs) gets one ``timing`` group without ``when``.  An
input with several (every input of mux2_1 and xor2_1) gets one group for each state, with that
state as ``when`` and the sense that the output has in it, and one more group that is the slower
of them at every point.  That group carries the ``when`` that the states share (mux2_1 A0 ``!S``,
A1 ``S``) or none (mux2_1 S and both inputs of xor2_1, ``non_unate``).

==========  ===============================================  ==============================
input       groups with the state as ``when``                slower group
==========  ===============================================  ==============================
mux2_1 A0   ``!A1&!S``, ``A1&!S``, positive                  ``!S``, positive
mux2_1 A1   ``!A0&S``, ``A0&S``, positive                    ``S``, positive
mux2_1 S    ``!A0&A1`` positive, ``A0&!A1`` negative         no ``when``, non_unate
xor2_1 A    ``!B`` positive, ``B`` negative                  no ``when``, non_unate
xor2_1 B    ``!A`` positive, ``A`` negative                  no ``when``, non_unate
==========  ===============================================  ==============================

For each output edge, the states of one input share one grid.  Every grid point runs the input
edge that gives that output edge in each state (for xor2_1 A, a rising A with B low and a falling
A with B high both raise X), and the grid is refined until the delay and slew of every state and
the greatest delay and greatest slew of the states all meet the bound.  Each entry of the slower
group is therefore the greatest of runs made at that very point, never an interpolation.  The
slower group's slew is the greatest slew of the states, which ``signoff`` accepts anywhere in the
range of slews of the states that its ``when`` allows.  Internal power is written for each state
with its ``when``, and the slower group has none.  Input capacitance is measured in the first side
state.

Each arc and output edge starts from the index values of the kit's own table of the same cell
and arc.  A grid cell is split when linear interpolation misses the simulated value by more than
2.5% or 1 ps (half the arc bound) at the middle of an edge or at the centre, for delay or slew.
The split is made along the axis whose own midpoints miss more.  An axis that would need more
than 16 points is reported and its arc left out.

Power
-----

Internal energy is read from the charge meter from the start of the run to the end of the energy
window.  Its nominal end is five output transitions after the later of the output's 50% crossing
and the end of the input ramp.  The window reaches on past it while the supply power is further
from the static power of the new input state than 0.1% of its greatest distance from it in the
run, and the run must go on for half an output transition after the window's end.  The static
power of the new state is read from an operating point in the cell's session at the run's own
options; that of the old state is the run's own first point.  The old state's static power is
taken off up to the input's 50% crossing and the new state's from there on, and the load's CV² is
taken off where the supply charges the load (a rising output).  The energy is written as
``rise_power`` or ``fall_power`` by the edge of the output.

The window reaches on because an inner node can settle long after the output: mux2_1's supply at
sf, for A1 falling with A0 low and S high at 10 ps and 0.5 fF, still delivered 10.1 uW five output
transitions after the output's middle, against a static power of 21 pW, and ended at 1.20 ns.
Five output transitions gave 7.90 fJ, and the settled window 14.65 fJ; the rise and fall of that
arc add up to 22.35 fJ, where ``signoff``'s ``arcs`` check reads 22.37 fJ from the supplies
(``doc/design_review.rst``, F9).

Leakage is the power from every source at an operating point for each input state, with gmin
lowered to 1e-15 S, and is written with ``when`` for every state.  ``cell_leakage_power`` is
their mean.

The operating point is first sought in the cell's session by ngspice's Newton run and its gmin
stepping.  Source stepping is turned off there (``srcsteps=0``), because ngspice leaves a shunt of
the device gmin on every node after it, which would change every later run of the session.  A
state that fails in the session is solved once more in a batch run of the same deck
(``engine.stepped_op``), with the same gmin and ``gminsteps=0``, so that ngspice goes from the
Newton run straight to source stepping.  If that run fails too, the cell fails and no value is
written.  The states that converge in the session are not affected.

Only sky130_fd_sc_hd__nand3_4 at fs in state ``!A&B&!C`` takes the batch run among the built
cells and corners.  The B devices connect two stack nodes, which are held only by the off A and C
devices and settle at 55 mV.  The Newton run from the starting guess needs 148 iterations at 1e-15 S,
more than the limit of 100.  Dynamic gmin stepping then reaches a node shunt of 1e-15 S but fails
when the shunt is removed, and the run is failed on that warning although the true gmin stepping
that follows completes.  Source stepping gives 30.0229 fW, the same value to 12 digits as the
true gmin stepping.  The run that shows it is ``python -m clinc run --kit sky130 --cell
sky130_fd_sc_hd__nand3_4 --corner fs --timing-only --jobs 2`` at commit 3908df8, with its
figures in ``doc/results.rst`` (Leakage operating point of nand3_4 at fs).

Pin capacitance is the charge drawn from the input source over the swing, for a
rising and a falling edge at the first slew and load index with the output switching.

Second simulations
------------------

``clinc verify second`` compares, for every cell, the written capacitance of the first input,
the leakage of every state and the internal energy of both output edges at the second and the last
slew index and the first load index, with ngspice batch runs of ``decks/second.sp`` that use ngspice's own
``meas`` (``integ`` of the source currents for the capacitance, ``when`` crossings, ``find`` on a
supply charge meter like the cell deck's for the energy) and a step of at most 0.2 ps, or for the
energy at a slow ramp a 2,500th of the ramp up to 1 ps.  The cell runs step through such an output
edge at 3 ps to 12 ps.  Against a 0.2 ps step the coarser one moved no such energy by more than
0.03% of it (sky130_fd_sc_hd__nand2_1 at hh, sg13g2_xor2_1 at tt, run by ``clinc.verify.second``
on the sample libraries of b2fdbd2), and cut the second simulations of those two cells from 6.0 s
and 15.9 s to 4.1 s and 9.2 s.  The energy
window is found in the same way as in the cell runs, by ngspice's control language: an ``op``
before the transient takes the ramp's ``dc`` value, its end level, for the new state's static
power, and ``meas ... when distance=level fall=LAST`` finds the window's end.  A run whose supply
is still away at its end, or has not gone on half an output transition past the window, is
repeated twice as long, four runs at most.  The charge meter stands in for the trapezoidal
``integ`` of the supply current, which at the 0.2 ps step is itself half a percent off on the
smallest energies (``doc/design_review.rst``, F10).

=============  =====================================  ==========
figure         error against                          bound
=============  =====================================  ==========
capacitance    the simulated charge over swing        2%
leakage        the simulated power of the state       2%
energy         the simulated supply energy of the     1%
               edge
=============  =====================================  ==========

A swapped edge or a factor of two is caught by each: the rise and fall energies of every cell
differ by more than 1% of either supply energy.

Check rows
----------

The second simulations, the timed paths and the mapping write one row per judged figure, in one
shape, to ``build/verify/second.csv``, ``paths.csv`` and ``map.csv``.  A run replaces the rows of
its own kit and corner and keeps the others, under a lock on the file, because ``clinc verify``
runs each kit and corner of each of the three in a worker process of its own (``--jobs``) and
prints their lines in order when all have ended.  ``clinc check`` runs each kit in a worker
process of its own in the same way.  A file with a wrong header, a field that is not a
number or a ``passed`` field other than ``pass`` or ``fail`` fails the check that reads or
extends it, with its line.

=======  ======================================================================================
column   content
=======  ======================================================================================
kit      ``sky130`` or ``ihp``
corner   corner name
cell     the cell, or the design of a path or mapping check (``path``, ``select``, ``parity``,
         ``select4``, ``parity4``)
check    ``second``, ``paths`` or ``map``
table    ``capacitance``, ``leakage``, ``energy``, ``delay`` or ``mapping``
item     the pin and attribute, the leakage state, the energy arc, the launch edge
point    slew and load of the run, where there is one
model    the value from the written library (OpenSTA's delay or linked instances)
direct   the value of the second simulation, ngspice path run or Yosys's cell count
error    the relative error in percent (unsigned for the second simulations, signed for the
         paths), or model less direct for the mapping
bound    the bound of the check, in the unit of ``error``
unit     ``%`` or ``instances``
band     ``accuracy``
passed   ``pass`` or ``fail``
note     the reference of an energy row, the delay unit and SDF run of a path row, the cells by
         type of a mapping or the reason it failed
digest   empty for these checks
=======  ======================================================================================

The second simulations write ``model`` and ``direct`` in SI units and the paths in ps.

Reports
-------

``clinc report`` draws, for every kit and built corner, a histogram of the relative difference
between each entry of the written delay and slew tables and the kit's own entry, read from
``signoff``'s ``models/reference.<corner>.csv``, and a histogram of the ``verify noise`` rows:
accuracy and DC rows as their error over their bound, and the narrow-width rows as the table less
the direct run in millivolts.  The PNG files and ``summary.txt`` are written to
``build/report/``, beside ``runs.txt`` with the runs and simulator time of each cell.

Benchmark
---------

``clinc benchmark --before COMMIT`` compares the cost and the noise errors of the project root with
those of an earlier commit, on the same cells and the same machine.  The earlier commit is checked
out as a detached git work tree under ``build/benchmark/<short commit>/``, and later benchmarks of
the same commit reuse it.  A folder of that name that is not an unchanged work tree of the commit
stops the benchmark and is left as it is.  ``python -m clinc run`` then runs in that tree, and
after it has ended the same command runs in the project root, with the same interpreter, corners
and worker count (``--jobs``).  Both runs build the CI sample of each kit (``--sample``), or the
cells named with ``--cell``, and ``--kit`` and ``--corner`` are passed on.  In the project root the
sample run builds every noise task of the sample's cells (``--every-noise-task``), as earlier
commits did, and not only the few tasks of the CI.  Each run has its own
tree as working folder and first on ``PYTHONPATH``.  Before it starts, a test process and a worker
spawned from it must both import ``clinc`` from that tree, because the workers of a run are
spawned and take their ``sys.path`` from the main process.  The output of the runs goes to
``build/benchmark/<short commit>.log`` and ``build/benchmark/current.log``.

After both runs the points per second are measured in the project root, as ``clinc benchmark``
does without ``--before`` (``--no-points`` leaves them out).  One session of the first cell at the
first corner runs 2,000 transients of one delay point each (``--runs``), and 20 points run with
``ngspice -b``, each in its own process with its own model load.  The peak memory of the session
process is read after 100 runs and after all of them.

The report ``build/report/benchmark.txt`` is read from what the two runs left under their own
``build/``.  Every ratio is the figure after over the figure before.

==========================================  =========================================================
figure                                      read from
==========================================  =========================================================
runs of each noise table                    ``runs`` of its part,
                                            ``build/shards/<kit>/<corner>/<cell>/<pin>-<output>_<rest>.json``
CPU of each noise table                     its noise task in ``build/report/tasks.csv``, every
                                            attempt summed
runs per pin and rest level, median and     the parts of a kit and corner
largest
CPU of characterisation                     the timing and noise tasks of a kit and corner
CPU of verify noise                         the ``verify noise`` tasks of a kit and corner
phases and run lengths                      ``phases`` and ``lengths`` of the parts: runs, wall time of
                                            the runs and ngspice time points, summed over a kit and
                                            corner
worst noise error                           ``build/verify/noise_<kit>_<corner>.csv``
points per second and memory                the measurement in the project root
==========================================  =========================================================

The median of an even count is the mean of the two middle values, whereas ``build/report/runs.txt``
gives the upper of the two.  A noise table is compared when both trees hold it, and a table that
one tree lacks is listed as ``only before`` or ``only after``.  The CPU of the noise tasks of the
tables that both trees hold is judged against the goal of a third, which is met when the CPU after
is at most a third of the CPU before.

The worst noise error of a kit and corner is the largest error over its bound among the rows that
have a bound: the absolute error of the accuracy and DC rows, and the shortfall of the table below
the run for the safe-side rows.  A value above 1 is a miss.  The narrow rows, whose bound is zero,
are reported by their least margin in millivolts, and the rows without a verdict are counted.

A part written before commit 08de0f4 holds no phases or run lengths, and they are reported as not
recorded.  A run that fails stops the benchmark with the tail of its output.  So does a missing or
garbled part, ``tasks.csv``, ``run.json`` or noise verification file, a task attempt without a CPU
figure (a killed worker) and a task that did not finish, each with its file and reason, so that no
figure is given as zero or left blank.
