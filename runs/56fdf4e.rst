Full run of 56fdf4e
===================

``make lib`` on a clean clone of commit 56fdf4e with ``JOBS=6``: every built cell of both kits at tt,
characterised, judged by ``verify noise``, written as Liberty and read back, then ``signoff run`` on
``signoff/sky130.toml`` and ``signoff/ihp.toml`` and ``clinc pending --shards``.

=======================================  ===================================================
figure                                   value
=======================================  ===================================================
wall time, six workers                   27 min 43 s (131 min of CPU)
sky130 runs                              146,947 (5,218 s in analyses, 35.5 ms a run)
IHP runs                                 67,258 (2,432 s in analyses, 36.2 ms a run)
longest tasks                            the six nand3_4 noise tasks, 7.9 min to 12.6 min each
noise tables written                     sky130 44, IHP 32
left out                                 sky130 4 sets of propagation tables, IHP none
``verify noise``                         every row of every written table passed
``signoff run``, both kits               SIGNOFF OPEN, only the sf, fs, ll and hh rows open
``clinc pending --shards``               failed: two left-out sets had no row yet, and the
                                         row of sky130 buf_1 A-X propagated_noise_high named
                                         a table that is written now
=======================================  ===================================================

``signoff/pending`` was brought in line with this run's ``build/verify/left_out_sky130_tt.json``.
The sample libraries under ``lib/`` were written from this run's shards and verdicts by
``python -m clinc liberty --sample``.  The tables and errors are in ``doc/results.rst``.
