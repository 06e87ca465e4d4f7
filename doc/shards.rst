Shards
======

Each characterisation task writes one JSON shard, ``build/shards/<kit>/<corner>/<cell>.json``.
The Liberty writer reads the shards of one kit and corner and the kit header, and nothing else.
Every figure in a shard is in SI units (seconds, farads, volts, joules, watts); the writer converts
them to the header's units.

Top level
---------

=================  ==========================================================================
key                value
=================  ==========================================================================
kit                configuration name, ``sky130`` or ``ihp``
corner             corner name from the locked table, for example ``tt``
cell               full cell name
library            library name, for example ``clinc_sky130_fd_sc_hd__tt_025C_1v80``
area               cell area in square micrometres, from the kit's LEF
pg_pins            ``{name: {"pg_type": ..., "voltage_name": ...}}``
pins               ``{name: pin}``, see below
leakage            list of ``{"when": expression, "power": W}``, one per input state
timing             list of arcs, see below
internal_power     list of power groups, see below
noise              list of noise groups, see below
witness            corner witness operating point of the timing task, see below
noise_witness      ``{part: witness}``, the witness of each noise part, see below
failed             list of ``{"what": ..., "reason": ...}``; a table named here is absent
runs               number of ngspice analyses in the task
load_seconds       time spent loading decks
run_seconds        time spent in analyses
=================  ==========================================================================

Pins
----

An input pin holds ``direction`` (``input``), ``capacitance``, ``rise_capacitance`` and
``fall_capacitance`` in farads.  An output pin holds ``direction`` (``output``) and
``function`` in Liberty syntax; a three-state output adds ``three_state`` and ``capacitance``.

Arcs
----

Each entry of ``timing`` holds ``pin``, ``related_pin``, ``timing_sense``, ``timing_type``,
``when`` (``null`` when unconditional) and the tables ``cell_rise``, ``rise_transition``,
``cell_fall`` and ``fall_transition``.  Each table is
``{"index_1": [s], "index_2": [F], "values": [[...]]}`` with ``index_1`` the input transition
(20% to 80%), ``index_2`` the total output net capacitance and one row of ``values`` per
``index_1`` value.  The rising and the falling output edge are refined apart, so the tables of
one arc may have different indices.  A table that an arc does not have (a three-state arc) is
absent.

Each entry of ``internal_power`` holds ``pin``, ``related_pin``, ``when``, and the tables
``rise_power`` and ``fall_power`` in the same form, in joules per transition, named by the edge
of ``pin``.

Noise
-----

Each entry of ``noise`` describes one input pin at one rest level:

=====================  ====================================================================
key                    value
=====================  ====================================================================
pin, related_pin       output and glitching input
input_rest             ``low`` (the input rests low and glitches up) or ``high``
output_rest            rest level of the output in the same state
when                   state of the other inputs, or ``null``
immunity               ``{"index_1": widths s, "index_2": loads F, "values": [[V]]}``
propagation            ``{"index_1": widths s, "index_2": heights V, "index_3": loads F,
                       "height": [[[V]]], "width": [[[s]]], "peak_time_ratio": [[[1]]]}``
rejection              ``{"loads": [F], "widths": [s]}``, the narrowest full-supply glitch
                       that fails at each kit load
=====================  ====================================================================

Immunity values are input glitch heights measured from the input's rest rail.  Liberty names a
noise table by the level at which the glitching net rests, so ``immunity`` is written as
``noise_immunity_<input_rest>`` and the propagation tables as
``propagated_noise_*_<output_rest>``.

Witness
-------

``witness`` holds the precision poly resistor at two lengths (``r_short``, ``r_long`` in ohms,
``length_short``, ``length_long``, ``width`` in micrometres), the body sheet resistance
``sheet`` in ohms per square from their difference, and the MIM capacitor ``c_mim`` in farads.
Each noise task reads the witness in its own session and stores it in its part file.  When the
parts are merged, ``noise_witness`` receives the witness of every part whose task finished, keyed
by the part's name (``A-Y_low`` for input A, output Y, input at rest low).  A part whose tables
were all left out keeps its witness.
