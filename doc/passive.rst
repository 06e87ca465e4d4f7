Passive corner deck
===================

The passive corner deck shows that the resistor and capacitor corners of each kit reach the
simulator as the kit's corner files define them. It holds one circuit, which is run at the
corners tt, ll and hh of the locked table ``signoff/<kit>.limits.toml``:

* ``r_a``, a 1 x 10 um precision poly resistor, and ``r_b``, 1 x 40 um of the same width, each
  driven by its own 1 V source with its body tied to ground,
* a 10 x 10 um MIM capacitor driven by an AC source,
* a low-pass filter of a second ``r_a`` driving a second capacitor.

.. list-table::
   :header-rows: 1

   * - kit
     - resistor
     - capacitor
     - model lines
     - temperature
   * - sky130
     - ``sky130_fd_pr__res_high_po``
     - ``sky130_fd_pr__cap_mim_m3_1``
     - ``libs.tech/ngspice/sky130.lib.spice``, section ``ll``, ``tt`` or ``hh``
     - 27 C
   * - IHP
     - ``rppd``
     - ``cap_cmim``
     - ``cornerRES.lib``, section ``res_bcs``, ``res_typ`` or ``res_wcs``, and ``cornerCAP.lib``,
       section ``cap_bcs``, ``cap_typ`` or ``cap_wcs``
     - 25 C

The sky130 circuit is the one of the reference "Process corners", section "One circuit at three
corners", run at 27 C as that deck ran. The combined library of the cell runs is never loaded, so
the deck reads the r+c corner files through ``sky130.lib.spice`` alone. The corner picks its sections through ``clinc.corners.passive``, from the
``res`` and ``cap`` entries of the locked table (ll is res and cap low on sky130 and bcs on
IHP, hh is high and wcs, tt is typical).

The templates are ``decks/passive_sky130.sp`` and ``decks/passive_ihp.sp``. ``clinc check
passive`` runs them with ``ngspice -b`` in ``build/run/passive/<kit>/<corner>/``, the three corners of a
kit side by side and the two kits side by side, one thread each (ngspice reads the sky130 library
for about 30 s in each run), and writes one row per judged figure to ``build/passive/<kit>.csv``. It exits with 1 on any miss and
on a check that can't run (a missing kit file or section, a garbled value, a figure missing
from the ngspice output, an ngspice failure).

Measurement
-----------

``r_a`` and ``r_b``
  1 V divided by the current of the resistor's source at the operating point.

``c_mim``
  -1/(2 pi f Im Z) of the capacitor's impedance Z at f = 1 MHz, which the series resistance
  of the capacitor model does not change.

``f3db``
  The frequency at which the gain of the low-pass falls to 1/sqrt(2), from an AC sweep of
  10000 points a decade from 1 MHz to 100 GHz. The crossing is interpolated linearly between
  the two points around it, as ``meas`` does, because ``meas`` rounds its result to seven
  digits.

Rules
-----

Every expected value is read from the kit's files when the check runs, never from the model
lines that the corner resolver gave the deck.

====================================  ===============================================================  =====
figure                                expected                                                         bound
====================================  ===============================================================  =====
sky130 R, C and f3db at each corner   the figures printed by "Process corners"                         half a unit of the last printed digit
sky130 R(ll)/R(tt), R(hh)/R(tt)       1 + ``sky130_fd_pr__res_high_po__var`` of the r+c files          1e-6
IHP sheet ratio bcs/typ, wcs/typ      ``rsh_rppd`` of ``cornerRES.lib`` (234/260, 286/260)             1e-4
C(ll)/C(tt), C(hh)/C(tt)              the ratio of the area and perimeter formula below                1e-4
f3db(ll)/f3db(tt), f3db(hh)/f3db(tt)  1/(R ratio x C ratio) of ``r_a`` and ``c_mim`` of the same runs  0.2 %
R at each corner                      the hand formula below                                           0.3 %
C at each corner                      the hand formula below                                           0.01 %
f3db at each corner                   1/(2 pi R C) of ``r_a`` and ``c_mim`` of the same run            1 %
====================================  ===============================================================  =====

The reference bound has a relative margin of 1e-9 added, because a value that falls exactly
halfway between two printed digits can be printed either way (``c_mim`` at tt is 206.58225 fF
and printed as 206.5822). The IHP sheet is taken from the difference of the two resistors, so
the end resistances cancel.

The hand formulas take their terms from the corner files and the device models, with lengths
in um:

* sky130 R = (1 + var) (rsheet (L + 0.247) / (W - 0.001) + 345.8312 / (W - 0.001 + 0.1558)),
  the body and the head of ``sky130_fd_pr__res_high_po``,
* IHP R = rsh_rppd L / (W + 0.012) + 2 rzspec / W, with the width offsets of the ``rppd``
  subcircuit (0.006 um) and of the ``res_rppd`` model (``xw``, 0.006 um), and rzspec = 35 ohm um
  at each end,
* sky130 C = camimc wc^2 + 4 cpmimc wc, with wc = 10 + m3_dw + tol_m3 from the r+c files,
* IHP C = cap_carea 10^2 + 4 CJSW 10, with ``cap_carea`` of ``cornerCAP.lib`` and ``CJSW`` of
  the ``cmim_core`` model.

The resistor formulas hold at the models' own tnom (30 C on sky130, 27 C on IHP). The decks run
2 to 3 K below it, which lowers R by up to 0.15 %, so the bound is 0.3 %. The distributed
capacitance of the resistor to its body is left out of 1/(2 pi R C) and lowers the pole by 0.5
to 0.8 %, so that bound is 1 %. Both bounds catch a factor of 2 and swapped ll and hh corners,
which move R by about 25 % and f3db by 1.67 times.

Results
-------

The tables below were run at commit 72b140b with ``python -m clinc check passive``, which took
93 s (about 30 s for each sky130 run, nearly all of it spent loading ``sky130.lib.spice``, and
under 1 s for each IHP run). Every figure passed.

sky130 figures against "Process corners":

======  ============  ============  ==========  ============  ===========  ==========  ==========  ==========
corner  r_a (ohm)     printed       r_b (ohm)   printed       c_mim (fF)   printed     f3db (MHz)  printed
======  ============  ============  ==========  ============  ===========  ==========  ==========  ==========
ll      3106.63734    3106.637      11433.6569  11433.66      179.732187   179.7322    282.934818  282.935
tt      3550.44268    3550.443      13067.0364  13067.04      206.582250   206.5822    215.409711  215.410
hh      3994.24801    3994.248      14700.4160  14700.42      233.866679   233.8667    169.052190  169.052
======  ============  ============  ==========  ============  ===========  ==========  ==========  ==========

IHP figures:

======  ==========  ==========  ==========  ==========  ===========
corner  r_a (ohm)   r_b (ohm)   sheet       c_mim (fF)  f3db (MHz)
                                (ohm/sq)
======  ==========  ==========  ==========  ==========  ===========
ll      2381.6340   9316.0368   233.921     136.59902   486.492028
tt      2638.4676   10343.3594  259.912     151.59891   395.898515
hh      2895.3012   11370.6821  285.903     166.59880   328.441889
======  ==========  ==========  ==========  ==========  ===========

Ratios to tt:

======  ======  ==============  ============  ==========  ============  ==========  ===========  ==========
kit     corner  R or sheet      expected      error       C             expected    f3db error   bound
======  ======  ==============  ============  ==========  ============  ==========  ===========  ==========
sky130  ll      0.87500000      0.875         1.1e-13     0.87002725    0.87002725  0.009 %      0.2 %
sky130  hh      1.12500000      1.125         1.1e-13     1.13207538    1.13207538  0.050 %      0.2 %
IHP     ll      0.90000002      0.9           1.9e-08     0.90105541    0.90105541  0.054 %      0.2 %
IHP     hh      1.09999998      1.1           1.9e-08     1.09894459    1.09894459  0.044 %      0.2 %
======  ======  ==============  ============  ==========  ============  ==========  ===========  ==========

The R error is that of ``r_a``; ``r_b`` gives 3.8e-13 on sky130. The C errors are below 3e-13.

Hand calculation, error of the simulated figure against the formula:

======  ======  ==========  ==========  ==========  ============
kit     corner  r_a         r_b         c_mim       f3db
======  ======  ==========  ==========  ==========  ============
sky130  ll      -0.128 %    -0.146 %    0.000 %     -0.738 %
sky130  tt      -0.128 %    -0.146 %    0.000 %     -0.729 %
sky130  hh      -0.128 %    -0.146 %    0.000 %     -0.779 %
IHP     ll      -0.026 %    -0.032 %    -0.0007 %   -0.556 %
IHP     tt      -0.027 %    -0.032 %    -0.0007 %   -0.503 %
IHP     hh      -0.027 %    -0.032 %    -0.0007 %   -0.459 %
======  ======  ==========  ==========  ==========  ============

The largest share of a bound is ``c_mim`` of sky130 at tt against its printed digits, at the
halfway value described above.
