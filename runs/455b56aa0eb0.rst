Full run of 455b56aa0eb0
========================

Written by ``python -m clinc record`` from what the run and ``signoff`` left under ``build/``.

===================================  ============================================================
figure                               value
===================================  ============================================================
command                              ``python -m clinc run --jobs 6``, 6 workers
started                              2026-12-20 17:14:06 UTC
cells                                sky130 4; ihp 3
corners                              tt, sf, fs, ll, hh
wall time, three stages              89 min 34 s (523 min 6 s of CPU in tasks)
CPU, noise                           456 min 19 s in 110 tasks
CPU, timing and power                52 min 10 s in 35 tasks
CPU, verify noise                    14 min 37 s in 35 tasks
stage characterise                   86 min 41 s, longest task sky130/sf/sky130_fd_sc_hd__nand3_4/C-Y_low 11 min 50 s, 14% of the stage
stage verify noise                   2 min 38 s, longest task sky130/fs/sky130_fd_sc_hd__nand3_4 1 min 53 s, 71% of the stage
stage liberty                        15.1 s
``signoff run signoff/sky130.toml``  SIGNOFF PASS
``signoff run signoff/ihp.toml``     SIGNOFF PASS
``clinc pending --shards``           every left-out table has its row, and no row names a written table
===================================  ============================================================

Runs and noise tables of each library (``build/report/runs.txt``):

::

   sky130/tt: 4 cells, 111577 runs, 4202 s in analyses (37.7 ms a run), deck load 2.61 s a session; 38 noise tables written, 6 entries of build/verify/left_out_sky130_tt.json
     noise runs per pin and rest level: median 7241, largest 10956 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 46443 runs, 3300 s in analyses, 3395 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 19489 runs, 192 s in analyses, 226 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 11956 runs, 256 s in analyses, 277 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 33689 runs, 453 s in analyses, 505 s in all, 1 entries left out
   sky130/sf: 4 cells, 109979 runs, 4252 s in analyses (38.7 ms a run), deck load 2.66 s a session; 35 noise tables written, 7 entries of build/verify/left_out_sky130_sf.json
     noise runs per pin and rest level: median 6965, largest 9431 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 46661 runs, 3378 s in analyses, 3474 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 16915 runs, 159 s in analyses, 188 s in all, 1 entries left out
     sky130_fd_sc_hd__buf_1: 13751 runs, 296 s in analyses, 321 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 32652 runs, 418 s in analyses, 468 s in all, 2 entries left out
   sky130/fs: 4 cells, 108022 runs, 4118 s in analyses (38.1 ms a run), deck load 2.55 s a session; 47 noise tables written, 3 entries of build/verify/left_out_sky130_fs.json
     noise runs per pin and rest level: median 7618, largest 9472 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 47104 runs, 3259 s in analyses, 3352 s in all, 0 entries left out
     sky130_fd_sc_hd__inv_1: 18121 runs, 169 s in analyses, 198 s in all, 1 entries left out
     sky130_fd_sc_hd__buf_1: 10872 runs, 262 s in analyses, 283 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 31925 runs, 429 s in analyses, 478 s in all, 0 entries left out
   sky130/ll: 4 cells, 113303 runs, 4421 s in analyses (39.0 ms a run), deck load 2.53 s a session; 38 noise tables written, 6 entries of build/verify/left_out_sky130_ll.json
     noise runs per pin and rest level: median 7451, largest 10885 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 47372 runs, 3505 s in analyses, 3603 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 19084 runs, 188 s in analyses, 221 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 12006 runs, 281 s in analyses, 304 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 34841 runs, 447 s in analyses, 501 s in all, 1 entries left out
   sky130/hh: 4 cells, 113836 runs, 4262 s in analyses (37.4 ms a run), deck load 2.57 s a session; 41 noise tables written, 5 entries of build/verify/left_out_sky130_hh.json
     noise runs per pin and rest level: median 7302, largest 10962 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 48917 runs, 3370 s in analyses, 3469 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 19070 runs, 180 s in analyses, 213 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 12208 runs, 272 s in analyses, 294 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 33641 runs, 439 s in analyses, 490 s in all, 1 entries left out
   ihp/tt: 3 cells, 49506 runs, 1814 s in analyses (36.6 ms a run), deck load 1.32 s a session; 29 noise tables written, 1 entries of build/verify/left_out_ihp_tt.json
     noise runs per pin and rest level: median 5992, largest 8665 (8 tasks)
     sg13g2_nor2_1: 22181 runs, 768 s in analyses, 812 s in all, 0 entries left out
     sg13g2_inv_1: 12160 runs, 246 s in analyses, 267 s in all, 0 entries left out
     sg13g2_buf_1: 15165 runs, 800 s in analyses, 832 s in all, 1 entries left out
   ihp/sf: 3 cells, 44614 runs, 1550 s in analyses (34.7 ms a run), deck load 1.21 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_sf.json
     noise runs per pin and rest level: median 5562, largest 6015 (8 tasks)
     sg13g2_nor2_1: 21961 runs, 721 s in analyses, 763 s in all, 0 entries left out
     sg13g2_inv_1: 10754 runs, 244 s in analyses, 264 s in all, 0 entries left out
     sg13g2_buf_1: 11899 runs, 586 s in analyses, 609 s in all, 0 entries left out
   ihp/fs: 3 cells, 46712 runs, 1563 s in analyses (33.5 ms a run), deck load 1.23 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_fs.json
     noise runs per pin and rest level: median 6170, largest 6347 (8 tasks)
     sg13g2_nor2_1: 22229 runs, 708 s in analyses, 749 s in all, 0 entries left out
     sg13g2_inv_1: 11829 runs, 242 s in analyses, 263 s in all, 0 entries left out
     sg13g2_buf_1: 12654 runs, 613 s in analyses, 637 s in all, 0 entries left out
   ihp/ll: 3 cells, 45984 runs, 1591 s in analyses (34.6 ms a run), deck load 1.25 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_ll.json
     noise runs per pin and rest level: median 5906, largest 6183 (8 tasks)
     sg13g2_nor2_1: 21553 runs, 711 s in analyses, 752 s in all, 0 entries left out
     sg13g2_inv_1: 12164 runs, 239 s in analyses, 259 s in all, 0 entries left out
     sg13g2_buf_1: 12267 runs, 641 s in analyses, 667 s in all, 0 entries left out
   ihp/hh: 3 cells, 49529 runs, 1764 s in analyses (35.6 ms a run), deck load 1.24 s a session; 29 noise tables written, 1 entries of build/verify/left_out_ihp_hh.json
     noise runs per pin and rest level: median 5994, largest 8683 (8 tasks)
     sg13g2_nor2_1: 22188 runs, 763 s in analyses, 808 s in all, 0 entries left out
     sg13g2_inv_1: 12156 runs, 246 s in analyses, 268 s in all, 0 entries left out
     sg13g2_buf_1: 15185 runs, 755 s in analyses, 784 s in all, 1 entries left out
