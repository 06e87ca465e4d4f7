Full run of 6133fd651211
========================

Written by ``python -m clinc record`` from what the run and ``signoff`` left under ``build/``.

===================================  ============================================================
figure                               value
===================================  ============================================================
command                              ``python -m clinc run --jobs 6``, 6 workers
started                              2026-12-20 12:18:37 UTC
cells                                sky130 4; ihp 3
corners                              tt, sf, fs, ll, hh
wall time, three stages              60 min 57 s (360 min 13 s of CPU in tasks)
CPU, noise                           303 min 56 s in 104 tasks
CPU, timing and power                43 min 4 s in 35 tasks
CPU, verify noise                    13 min 12 s in 35 tasks
stage characterise                   58 min 21 s, longest task sky130/sf/sky130_fd_sc_hd__nand3_4/C-Y_low 8 min 38 s, 15% of the stage
stage verify noise                   2 min 21 s, longest task sky130/ll/sky130_fd_sc_hd__nand3_4 1 min 38 s, 70% of the stage
stage liberty                        15.0 s
``signoff run signoff/sky130.toml``  SIGNOFF FAIL
``signoff run signoff/ihp.toml``     SIGNOFF PASS
``clinc pending --shards``           no row for clinc:omitted:sky130/fs/sky130_fd_sc_hd__buf_1/A-X/propagated_noise_high; no row for clinc:omitted:sky130/fs/sky130_fd_sc_hd__buf_1/A-X/propagated_noise_low; no row for clinc:omitted:sky130/fs/sky130_fd_sc_hd__inv_1/A-Y/propagated_noise_high; no row for clinc:omitted:sky130/hh/sky130_fd_sc_hd__buf_1/A-X/propagated_noise_low; no row for clinc:omitted:sky130/hh/sky130_fd_sc_hd__nand2_1/B-Y/propagated_noise_high; no row for clinc:omitted:sky130/hh/sky130_fd_sc_hd__nand3_4/B-Y/propagated_noise_high; no row for clinc:omitted:sky130/hh/sky130_fd_sc_hd__nand3_4/C-Y/propagated_noise_high; no row for clinc:omitted:sky130/ll/sky130_fd_sc_hd__buf_1/A-X/propagated_noise_low; no row for clinc:omitted:sky130/ll/sky130_fd_sc_hd__nand2_1/B-Y/propagated_noise_high; no row for clinc:omitted:sky130/ll/sky130_fd_sc_hd__nand3_4/B-Y/propagated_noise_high; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__buf_1/A-X/propagated_noise_low; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__inv_1/A-Y/propagated_noise_high; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand2_1/A-Y/propagated_noise_high; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand2_1/A-Y/propagated_noise_peak_time_ratio_low; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand2_1/B-Y/propagated_noise_high; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand3_4/A-Y/propagated_noise_height_low; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand3_4/A-Y/propagated_noise_high; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand3_4/B-Y/propagated_noise_high; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__nand3_4/C-Y/propagated_noise_high
===================================  ============================================================

Runs and noise tables of each library (``build/report/runs.txt``):

::

   sky130/tt: 4 cells, 93746 runs, 3169 s in analyses (33.8 ms a run), deck load 2.37 s a session; 44 noise tables written, 4 entries of build/verify/left_out_sky130_tt.json
     noise runs per pin and rest level: median 6277, largest 7540 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 39656 runs, 2421 s in analyses, 2487 s in all, 2 entries left out
     sky130_fd_sc_hd__inv_1: 14181 runs, 134 s in analyses, 157 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 11476 runs, 227 s in analyses, 245 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 28433 runs, 387 s in analyses, 431 s in all, 1 entries left out
   sky130/sf: 4 cells, 91907 runs, 3267 s in analyses (35.5 ms a run), deck load 2.51 s a session; 33 noise tables written, 9 entries of build/verify/left_out_sky130_sf.json
     noise runs per pin and rest level: median 5478, largest 8129 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 40222 runs, 2530 s in analyses, 2601 s in all, 4 entries left out
     sky130_fd_sc_hd__inv_1: 14351 runs, 131 s in analyses, 154 s in all, 1 entries left out
     sky130_fd_sc_hd__buf_1: 11455 runs, 235 s in analyses, 255 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 25879 runs, 370 s in analyses, 414 s in all, 3 entries left out
   sky130/fs: 3 cells, 52181 runs, 716 s in analyses (13.7 ms a run), deck load 1.76 s a session; 23 noise tables written, 3 entries of build/verify/left_out_sky130_fs.json
     noise runs per pin and rest level: median 6025, largest 6837 (8 tasks)
     sky130_fd_sc_hd__inv_1: 13775 runs, 124 s in analyses, 145 s in all, 1 entries left out
     sky130_fd_sc_hd__buf_1: 11635 runs, 221 s in analyses, 239 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 26771 runs, 371 s in analyses, 415 s in all, 0 entries left out
   sky130/ll: 4 cells, 93649 runs, 3158 s in analyses (33.7 ms a run), deck load 2.63 s a session; 47 noise tables written, 3 entries of build/verify/left_out_sky130_ll.json
     noise runs per pin and rest level: median 6275, largest 7824 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 40111 runs, 2384 s in analyses, 2451 s in all, 1 entries left out
     sky130_fd_sc_hd__inv_1: 14278 runs, 137 s in analyses, 162 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 11127 runs, 246 s in analyses, 266 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 28133 runs, 391 s in analyses, 437 s in all, 1 entries left out
   sky130/hh: 4 cells, 93026 runs, 2970 s in analyses (31.9 ms a run), deck load 2.14 s a session; 44 noise tables written, 4 entries of build/verify/left_out_sky130_hh.json
     noise runs per pin and rest level: median 6277, largest 7537 (14 tasks)
     sky130_fd_sc_hd__nand3_4: 38543 runs, 2194 s in analyses, 2254 s in all, 2 entries left out
     sky130_fd_sc_hd__inv_1: 14187 runs, 127 s in analyses, 150 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 11905 runs, 245 s in analyses, 266 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 28391 runs, 404 s in analyses, 452 s in all, 1 entries left out
   ihp/tt: 3 cells, 41835 runs, 1278 s in analyses (30.6 ms a run), deck load 1.00 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_tt.json
     noise runs per pin and rest level: median 4864, largest 5801 (8 tasks)
     sg13g2_nor2_1: 19565 runs, 547 s in analyses, 577 s in all, 0 entries left out
     sg13g2_inv_1: 10444 runs, 194 s in analyses, 209 s in all, 0 entries left out
     sg13g2_buf_1: 11826 runs, 537 s in analyses, 557 s in all, 0 entries left out
   ihp/sf: 3 cells, 41097 runs, 1306 s in analyses (31.8 ms a run), deck load 1.00 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_sf.json
     noise runs per pin and rest level: median 4640, largest 6187 (8 tasks)
     sg13g2_nor2_1: 19181 runs, 546 s in analyses, 574 s in all, 0 entries left out
     sg13g2_inv_1: 10445 runs, 209 s in analyses, 225 s in all, 0 entries left out
     sg13g2_buf_1: 11471 runs, 551 s in analyses, 570 s in all, 0 entries left out
   ihp/fs: 3 cells, 43128 runs, 1338 s in analyses (31.0 ms a run), deck load 1.26 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_fs.json
     noise runs per pin and rest level: median 5277, largest 6016 (8 tasks)
     sg13g2_nor2_1: 20566 runs, 582 s in analyses, 614 s in all, 0 entries left out
     sg13g2_inv_1: 10726 runs, 208 s in analyses, 227 s in all, 0 entries left out
     sg13g2_buf_1: 11836 runs, 547 s in analyses, 565 s in all, 0 entries left out
   ihp/ll: 3 cells, 41494 runs, 1294 s in analyses (31.2 ms a run), deck load 1.06 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_ll.json
     noise runs per pin and rest level: median 5030, largest 5797 (8 tasks)
     sg13g2_nor2_1: 18850 runs, 547 s in analyses, 577 s in all, 0 entries left out
     sg13g2_inv_1: 10826 runs, 218 s in analyses, 236 s in all, 0 entries left out
     sg13g2_buf_1: 11818 runs, 529 s in analyses, 548 s in all, 0 entries left out
   ihp/hh: 3 cells, 41744 runs, 1276 s in analyses (30.6 ms a run), deck load 1.26 s a session; 32 noise tables written, 0 entries of build/verify/left_out_ihp_hh.json
     noise runs per pin and rest level: median 4867, largest 5779 (8 tasks)
     sg13g2_nor2_1: 19489 runs, 556 s in analyses, 588 s in all, 0 entries left out
     sg13g2_inv_1: 10447 runs, 193 s in analyses, 209 s in all, 0 entries left out
     sg13g2_buf_1: 11808 runs, 527 s in analyses, 547 s in all, 0 entries left out
