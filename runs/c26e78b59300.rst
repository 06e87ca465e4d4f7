Full run of c26e78b59300
========================

Written by ``python -m clinc record`` from what the run and ``signoff`` left under ``build/``.

===================================  ============================================================
figure                               value
===================================  ============================================================
command                              ``python -m clinc run --jobs 6``, 6 workers
started                              2026-12-20 08:47:21 UTC
cells                                sky130 4; ihp 3
corners                              tt
wall time, three stages              27 min 4 s (150 min 10 s of CPU in tasks)
CPU, noise                           138 min 54 s in 22 tasks
CPU, timing and power                8 min 46 s in 7 tasks
CPU, verify noise                    2 min 30 s in 7 tasks
stage characterise                   25 min 44 s, longest task sky130/tt/sky130_fd_sc_hd__nand3_4/A-Y_high 14 min 58 s, 58% of the stage
stage verify noise                   1 min 18 s, longest task sky130/tt/sky130_fd_sc_hd__nand3_4 1 min 18 s, 100% of the stage
stage liberty                        2.6 s
``signoff run signoff/sky130.toml``  SIGNOFF OPEN
``signoff run signoff/ihp.toml``     SIGNOFF OPEN
``clinc pending --shards``           every left-out table has its row, and no row names a written table
===================================  ============================================================

Runs and noise tables of each library (``build/report/runs.txt``):

::

   sky130/tt: 4 cells, 146947 runs, 6151 s in analyses (41.9 ms a run), deck load 2.67 s a session; 44 noise tables written, 4 entries of build/verify/left_out_sky130_tt.json
     noise runs per pin and rest level: median 9893, largest 12701 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 61276 runs, 4603 s in analyses, 4700 s in all, 2 entries left out
     sky130_fd_sc_hd__inv_1: 23477 runs, 292 s in analyses, 333 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 17437 runs, 428 s in analyses, 451 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 44757 runs, 827 s in analyses, 904 s in all, 1 entries left out
   ihp/tt: 3 cells, 67258 runs, 2552 s in analyses (37.9 ms a run), deck load 1.12 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_tt.json
     noise runs per pin and rest level: median 8790, largest 9916 (8 tasks)
     sg13g2_nor2_1: 31266 runs, 1151 s in analyses, 1201 s in all, 0 entries left out
     sg13g2_inv_1: 17821 runs, 422 s in analyses, 449 s in all, 0 entries left out
     sg13g2_buf_1: 18171 runs, 979 s in analyses, 1004 s in all, 0 entries left out
