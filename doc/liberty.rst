Liberty libraries
=================

CLINC writes one Liberty library for each kit and corner, ``build/lib/<kit>/<library>.lib``.
The library-level values are those of the kit's shipped Liberty of the same nominal condition,
and every table, capacitance, leakage and area comes from the shards of that kit and corner
(``doc/shards.rst``).  Nothing else is read, so the same header and shards always give a
byte-identical file.

The functions are ``clinc.header.read_header(path)``, which returns the kit header, and
``clinc.liberty.write_library(header, shards, path, command, commit)``, which writes the library
and returns the cells it left out as ``(cell, reason)`` pairs.

Kit header
----------

Only the text before the first ``cell`` group of the kit's Liberty is parsed, with the library
group closed off after it.  The time this takes on the 12 MB sky130 file is given in
``doc/results.rst``.

=====================================================  ===================  =====================
attribute or group                                     sky130               IHP
=====================================================  ===================  =====================
``delay_model`` (must be ``table_lookup``)             required             required
``time_unit``, ``voltage_unit``, ``current_unit``,     required             required
``pulling_resistance_unit``, ``leakage_power_unit``,
``capacitive_load_unit``
``input_threshold_pct_*``, ``output_threshold_pct_*``  required             required
``slew_lower_threshold_pct_*``,
``slew_upper_threshold_pct_*``
``slew_derate_from_library``, ``nom_process``,         required             required
``nom_temperature``, ``nom_voltage``,
``default_max_transition``
``default_operating_conditions`` and its               required             required
``operating_conditions`` group (process,
temperature, voltage)
other ``default_*`` values                             copied when present  copied when present
``voltage_map``                                        8 entries            absent
``normalized_driver_waveform`` and its template        ``ramp``             absent
=====================================================  ===================  =====================

A required attribute that is missing, given twice or not of its type, a unit that is not a power
of ten of its base unit, a threshold outside 0 to 100, a lower slew threshold that is not below
the upper one, and any syntax error raise ``HeaderError``.  The message starts with
``<file>:<line>:``, the line being that of the faulty attribute or, for a missing attribute, that
of the group that lacks it.

``read_cell_indices(path, cell)`` finds one cell group of the kit's Liberty by text search and
parses that group alone.  It returns each pin's direction, ``function`` and ``three_state``, and
the ``index_1`` and ``index_2`` values of every timing and internal-power table, converted to
seconds and farads and keyed by ``(related_pin, pin, table, timing_type, when)``.  Table values
are never read.  The characteriser starts its grids from these values.

Names
-----

The library name comes from the shards.  The operating-condition name is formed the way the kit
forms its own.

======  ==========================================  ==========================================
kit     library                                     operating conditions
======  ==========================================  ==========================================
sky130  ``clinc_sky130_fd_sc_hd__tt_025C_1v80``     ``tt_025C_1v80``
IHP     ``clinc_sg13g2_stdcell_tt_1p20V_25C``       ``clinc_sg13g2_stdcell_tt_1p20V_25C``
======  ==========================================  ==========================================

The process, temperature and voltage of the operating conditions are the kit's values, unchanged.

Units
-----

Shards hold SI values.  They are written in the units that the kit header declares.

===============================  ====================================  ============  ============
quantity                         unit                                  sky130        IHP
===============================  ====================================  ============  ============
delay, slew, glitch width        ``time_unit``                         1 ns          1 ns
capacitance, load                ``capacitive_load_unit``              1 pF          1 pF
glitch height                    ``voltage_unit``                      1 V           1 V
leakage power                    ``leakage_power_unit``                1 nW          1 pW
internal power                   capacitive load unit x voltage unit²  1 pJ          1 pJ
peak time ratio                  none
area                             square micrometres
===============================  ====================================  ============  ============

Table entries are written with six significant digits, which keeps every value within 5e-6 of
the shard.  An index that would not rise strictly once written is an error.

Templates
---------

Each table names the template of its shape.  A template lists the indices 1, 2, 3 and so on,
and every table gives its own index values.

================================  ==============================  ==================================
template                          group                           variables
================================  ==============================  ==================================
``delay_<n1>x<n2>``               ``lu_table_template``           ``input_net_transition``,
                                                                  ``total_output_net_capacitance``
``power_<n1>x<n2>``               ``power_lut_template``          ``input_transition_time``,
                                                                  ``total_output_net_capacitance``
``noise_<n1>x<n2>``               ``noise_lut_template``          ``input_noise_width``,
                                                                  ``total_output_net_capacitance``
``propagation_<n1>x<n2>x<n3>``    ``propagation_lut_template``    ``input_noise_width``,
                                                                  ``input_noise_height``,
                                                                  ``total_output_net_capacitance``
================================  ==============================  ==================================

Cells
-----

A cell holds its area, one ``leakage_power`` group for each input state with its ``when``, and
``cell_leakage_power``, the mean over those states.  The ``pg_pin`` groups follow the shard
(sky130 ``VGND``, ``VNB``, ``VPB``, ``VPWR``, IHP ``VDD``, ``VSS``).  The primary power and
ground pins carry ``related_bias_pin`` when the cell has exactly one well pin of the matching
kind.  On sky130 every cell also names the kit's ``ramp`` waveform as ``driver_waveform_rise``
and ``driver_waveform_fall``.

Input pins carry ``capacitance``, ``rise_capacitance`` and ``fall_capacitance``.  Output pins
carry ``function``, ``three_state`` and ``capacitance`` where the shard has them.  Every pin
names the cell's primary power and ground pins as ``related_power_pin`` and
``related_ground_pin``.

An output pin holds one ``timing`` group for each arc of the shard, with ``related_pin``,
``timing_sense``, ``timing_type``, ``when`` and the tables ``cell_rise``, ``rise_transition``,
``cell_fall`` and ``fall_transition``.  It also holds one ``internal_power`` group for each power
entry, with ``rise_power`` and ``fall_power`` named by the edge of the output.  Every table is
written with its own ``index_1`` and ``index_2``.  A shard table may be a list of rows, which
takes the indices of its entry, or an object with ``index_1``, ``index_2`` and ``values``, which
keeps its own, so the rising and falling edges of one arc may have different grids.

Noise
-----

Liberty names a noise table by the level at which the net rests.  An input that rests low and
glitches up is described by ``noise_immunity_low``, and an output that rests high and is pushed
down by ``propagated_noise_height_high``, ``propagated_noise_width_high`` and
``propagated_noise_peak_time_ratio_high``.  The immunity table is named by the input's rest level
and the propagation tables by the output's, so an inverting cell pairs ``noise_immunity_low``
with ``propagated_noise_*_high``.

==========================================  ============================  ===========================
group                                       index_1, index_2, index_3     value
==========================================  ============================  ===========================
``noise_immunity_low``, ``_high``           width, load                   least failing height
``propagated_noise_height_low``, ``_high``  width, height, load           output glitch height
``propagated_noise_width_low``, ``_high``   width, height, load           output glitch width
``propagated_noise_peak_time_ratio_low``,   width, height, load           start to peak over width
``_high``
==========================================  ============================  ===========================

The Liberty Reference Manual (R-2020.09) defines the two templates in chapter 1, "Library Group
Description and Syntax", as the ``noise_lut_template`` and ``propagation_lut_template`` groups,
and the noise tables as groups of the ``timing`` group of a pin (``noise_immunity_high``,
``noise_immunity_low``, ``propagated_noise_height_high`` and the others above, next to the
``_above_high`` and ``_below_low`` forms that CLINC does not write).  The tables of one input and
output are therefore placed in the timing group of that arc.  An input with one side state has
one group, without ``when``, and its glitch state is recorded in the header comment.  An input
with several side states (mux2_1, xor2_1) has its tables in the group whose ``when`` is the
glitch state, and a shard entry of such a state that finds no group of its own fails the stage.
The slower group of such an input carries no noise table, because a tool that ignores ``when``
would read its tables as those of every state.  The header comment of the cell says so, and the
rejection widths are given per state.

Header comment
--------------

The file starts with a comment that says it is generated, the command and git commit that made
it, and the kit file whose header values it carries.  The lines that follow are:

===============================================================  =========================================
line                                                             content
===============================================================  =========================================
``witness <cell>: r_short <x> ohm, r_long <x> ohm, ...``         corner witness of the cell's timing
                                                                 session, nine significant digits
``witness <cell> <part>: r_short <x> ohm, ...``                  corner witness of the session of one
                                                                 noise part, named
                                                                 ``<pin>-<output>_<low|high>``, with
                                                                 ``@<state>`` (``A1=0,S=0``) for an
                                                                 input with several side states
``rejection <cell> <pin> rest <low|high>: <F> F <s> s, ...``     narrowest failing full-supply glitch at
                                                                 each kit load; ``<pin> when <state>``
                                                                 for an input with several side states
``noise state <cell> <pin> rest <low|high>: <when>``             state of the other inputs during the
                                                                 glitch, for an input with one
``note <cell>: <text>``                                          a line of the shard's ``comments`` list
``note <cell> <pin> rest <low|high>: <text>``                     a line of a noise entry's ``notes``
``omitted <cell>: <what> (<reason>)``                            a failed entry of the shard
``left out <cell>: <reason>``                                    a cell that the library does not hold
===============================================================  =========================================

Failures
--------

A table named in a shard's ``failed`` list is absent from the shard and therefore from the
library.  A cell is left out when a failed entry concerns timing, when an arc lacks a delay table
that its type needs, or when an output has no arc.  A failed entry counts as timing unless its
``what`` names noise, immunity, propagation, rejection, power, leakage, capacitance or the
witness, so an arc that failed and is absent from the shard (``A-Y/rise``) still leaves the cell
out.  Combinational, edge and three-state arcs need all four delay tables,
because OpenSTA warns about an arc with a delay table and no matching transition table.  Other
arcs (``clear``, ``preset``) need at least one edge with both of its tables.  A shard that is
malformed, for example with a table whose shape differs from its indices or a value that is not
finite, raises ``ShardError`` naming the shard, the cell and the table.

Read-back
---------

After a library is written, its noise groups are read again with liberty-parser and compared
with the tables that ``verify noise`` judged.  ``clinc.verify.readback.expected_tables(shards,
left_out)`` gives the judged tables in SI units, keyed by ``(cell, pin, related_pin, group)``.
It takes the shards as the writer received them, so a table that missed its verdict and was
deleted from its entry is not expected, and it leaves out the cells that ``write_library``
returned as left out.  ``clinc.verify.readback.readback(path, header, expected, kit, corner)``
returns one row (``clinc.verify.Row``, check ``readback``) for each group.

Every index and value of a written group must equal the judged number exactly, once that number
is converted to the header's units and rounded to six significant digits as the writer rounds it.  The template must be
a ``noise_lut_template`` or ``propagation_lut_template`` with the variables listed above.  A
failing row gives the first differing place in its note (``values[2][0]``, ``index_3[1]``), the
written value as ``model`` and the judged one as ``direct``, both in SI units.

==================  ===========================================================================
result              case
==================  ===========================================================================
passing row         every index and value of the group equals the judged one after rounding
failing row         an index or value differs (the note names the first differing place)
failing row         a group is judged but not written, written but not judged, or written twice
failing row         a noise group stands outside a ``cell``, ``pin`` and ``timing`` group
failing row         a template, index or values row does not fit the table's shape, or its text
                    is not a number
``ReadbackError``   the library cannot be read or parsed, or its ``time_unit``,
                    ``voltage_unit`` or ``capacitive_load_unit`` differs from the header's
``ReadbackError``   a judged table's values do not fit its indices
==================  ===========================================================================

The tests write two case cells (``tests/cases/readback``) under the header of
``tests/cases/liberty/header.lib``, which declares a 1 ns time unit.  The planted fault
``tests/faults/noise_width_ps.patch`` makes a copy of the writer divide the propagated noise
width by 1e-12 in place of the time unit.  The read-back must fail on every
``propagated_noise_width_*`` group of that library and pass on the library of the unpatched copy.

Tests
-----

The unit tests write libraries for both kits from synthetic shards whose table values all
differ.  OpenSTA (``sta -no_init -no_splash -exit`` with ``read_liberty``) must read each of them
without any warning, and Yosys must read them with ``read_liberty -lib``.  Each written library is
parsed again with liberty-parser, and every table is compared with its shard to a relative
difference of 1e-5.
