Full run of 4e50584
===================

``make lib`` on a clean clone of commit 4e50584 with ``JOBS=6``: every built cell of both kits at tt,
characterised, judged by ``verify noise``, written as Liberty and read back, then ``signoff run`` on
``signoff/sky130.toml`` and ``signoff/ihp.toml`` and ``clinc pending --shards``.

=======================================  ===================================================
figure                                   value
=======================================  ===================================================
wall time, six workers                   29 min 46 s (140 min of CPU)
sky130 runs                              146,550 (5,740 s in analyses, 39.2 ms a run)
IHP runs                                 66,059 (2,455 s in analyses, 37.2 ms a run)
longest task                             nand3_4 noise, about 12 min each of its six
noise tables written                     sky130 38, IHP 32
left out                                 sky130 6 sets of propagation tables, IHP none
``verify noise``                         every row of every written table passed
``signoff run``, both kits               SIGNOFF OPEN, only the sf, fs, ll and hh rows open
``clinc pending --shards``               failed: the six left-out sets had no row yet
=======================================  ===================================================

The six rows were added to ``signoff/pending`` from this run's
``build/verify/left_out_sky130_tt.json``.  The sample libraries under ``lib/`` were written from this
run's shards and verdicts by ``python -m clinc liberty --sample``.  The tables and errors are in
``doc/results.rst``.
