Full run of 33e5d905065c
========================

Written by ``python -m clinc record`` from what the run and ``signoff`` left under ``build/``.

===================================  ============================================================
figure                               value
===================================  ============================================================
command                              ``python -m clinc run --jobs 6``, 6 workers
started                              2026-12-20 21:19:12 UTC
cells                                sky130 5; ihp 4
corners                              tt, sf, fs, ll, hh
wall time, three stages              153 min 14 s (893 min 46 s of CPU in tasks)
CPU, noise                           793 min 56 s in 210 tasks
CPU, timing and power                70 min 56 s in 45 tasks
CPU, verify noise                    28 min 54 s in 45 tasks
stage characterise                   147 min 7 s, longest task ihp/sf/sg13g2_xor2_1/B-X_high@A=0 10 min 47 s, 7% of the stage
stage verify noise                   5 min 50 s, longest task ihp/sf/sg13g2_xor2_1 2 min 21 s, 40% of the stage
stage liberty                        17.1 s
``signoff run signoff/sky130.toml``  SIGNOFF OPEN
``signoff run signoff/ihp.toml``     SIGNOFF PASS
``clinc pending --shards``           no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__mux2_1/A0-X/fall; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__mux2_1/A1-X/fall; no row for clinc:omitted:sky130/sf/sky130_fd_sc_hd__mux2_1/S-X/fall
===================================  ============================================================

Runs and noise tables of each library (``build/report/runs.txt``):

::

   sky130/tt: 5 cells, 151688 runs, 5571 s in analyses (36.7 ms a run), deck load 3.35 s a session; 45 noise tables written, 18 entries of build/verify/left_out_sky130_tt.json
     noise runs per pin and rest level: median 6310, largest 10955 (26 tasks)
     sky130_fd_sc_hd__nand3_4: 46532 runs, 2508 s in analyses, 2578 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 19412 runs, 168 s in analyses, 199 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 11940 runs, 277 s in analyses, 300 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 33631 runs, 458 s in analyses, 512 s in all, 1 entries left out
     sky130_fd_sc_hd__mux2_1: 40173 runs, 2161 s in analyses, 2246 s in all, 12 entries left out
   sky130/sf: 5 cells, 111727 runs, 3314 s in analyses (29.7 ms a run), deck load 3.43 s a session; 35 noise tables written, 19 entries of build/verify/left_out_sky130_sf.json
     noise runs per pin and rest level: median 5997, largest 9432 (26 tasks)
     sky130_fd_sc_hd__nand3_4: 46650 runs, 2365 s in analyses, 2430 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 16902 runs, 137 s in analyses, 162 s in all, 1 entries left out
     sky130_fd_sc_hd__buf_1: 14163 runs, 301 s in analyses, 327 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 32597 runs, 407 s in analyses, 456 s in all, 2 entries left out
     sky130_fd_sc_hd__mux2_1: 1415 runs, 104 s in analyses, 142 s in all, 15 entries left out
   sky130/fs: 5 cells, 152077 runs, 5651 s in analyses (37.2 ms a run), deck load 3.66 s a session; 56 noise tables written, 15 entries of build/verify/left_out_sky130_fs.json
     noise runs per pin and rest level: median 5440, largest 9647 (26 tasks)
     sky130_fd_sc_hd__nand3_4: 47048 runs, 2446 s in analyses, 2514 s in all, 0 entries left out
     sky130_fd_sc_hd__inv_1: 18289 runs, 169 s in analyses, 199 s in all, 1 entries left out
     sky130_fd_sc_hd__buf_1: 10826 runs, 254 s in analyses, 279 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 31931 runs, 441 s in analyses, 496 s in all, 0 entries left out
     sky130_fd_sc_hd__mux2_1: 43983 runs, 2341 s in analyses, 2434 s in all, 12 entries left out
   sky130/ll: 5 cells, 153853 runs, 5776 s in analyses (37.5 ms a run), deck load 3.33 s a session; 48 noise tables written, 17 entries of build/verify/left_out_sky130_ll.json
     noise runs per pin and rest level: median 6847, largest 10886 (26 tasks)
     sky130_fd_sc_hd__nand3_4: 47359 runs, 2765 s in analyses, 2845 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 19411 runs, 168 s in analyses, 199 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 11993 runs, 257 s in analyses, 278 s in all, 2 entries left out
     sky130_fd_sc_hd__nand2_1: 34800 runs, 468 s in analyses, 522 s in all, 1 entries left out
     sky130_fd_sc_hd__mux2_1: 40290 runs, 2118 s in analyses, 2200 s in all, 11 entries left out
   sky130/hh: 5 cells, 163176 runs, 6155 s in analyses (37.7 ms a run), deck load 3.24 s a session; 53 noise tables written, 16 entries of build/verify/left_out_sky130_hh.json
     noise runs per pin and rest level: median 6887, largest 10955 (26 tasks)
     sky130_fd_sc_hd__nand3_4: 48992 runs, 2671 s in analyses, 2747 s in all, 3 entries left out
     sky130_fd_sc_hd__inv_1: 19056 runs, 154 s in analyses, 183 s in all, 0 entries left out
     sky130_fd_sc_hd__buf_1: 12176 runs, 253 s in analyses, 276 s in all, 1 entries left out
     sky130_fd_sc_hd__nand2_1: 33638 runs, 449 s in analyses, 505 s in all, 1 entries left out
     sky130_fd_sc_hd__mux2_1: 49314 runs, 2627 s in analyses, 2725 s in all, 11 entries left out
   ihp/tt: 4 cells, 91873 runs, 5101 s in analyses (55.5 ms a run), deck load 1.98 s a session; 58 noise tables written, 2 entries of build/verify/left_out_ihp_tt.json
     noise runs per pin and rest level: median 5335, largest 8668 (16 tasks)
     sg13g2_nor2_1: 22128 runs, 694 s in analyses, 735 s in all, 0 entries left out
     sg13g2_inv_1: 12146 runs, 216 s in analyses, 235 s in all, 0 entries left out
     sg13g2_buf_1: 15164 runs, 738 s in analyses, 768 s in all, 1 entries left out
     sg13g2_xor2_1: 42435 runs, 3453 s in analyses, 3530 s in all, 1 entries left out
   ihp/sf: 4 cells, 90473 runs, 5080 s in analyses (56.1 ms a run), deck load 1.87 s a session; 61 noise tables written, 1 entries of build/verify/left_out_ihp_sf.json
     noise runs per pin and rest level: median 5561, largest 8328 (16 tasks)
     sg13g2_nor2_1: 21945 runs, 704 s in analyses, 747 s in all, 0 entries left out
     sg13g2_inv_1: 10730 runs, 204 s in analyses, 224 s in all, 0 entries left out
     sg13g2_buf_1: 11896 runs, 585 s in analyses, 607 s in all, 0 entries left out
     sg13g2_xor2_1: 45902 runs, 3586 s in analyses, 3666 s in all, 1 entries left out
   ihp/fs: 4 cells, 90793 runs, 4620 s in analyses (50.9 ms a run), deck load 1.69 s a session; 61 noise tables written, 1 entries of build/verify/left_out_ihp_fs.json
     noise runs per pin and rest level: median 5607, largest 6346 (16 tasks)
     sg13g2_nor2_1: 22208 runs, 681 s in analyses, 722 s in all, 0 entries left out
     sg13g2_inv_1: 11964 runs, 238 s in analyses, 261 s in all, 0 entries left out
     sg13g2_buf_1: 12687 runs, 618 s in analyses, 642 s in all, 0 entries left out
     sg13g2_xor2_1: 43934 runs, 3083 s in analyses, 3151 s in all, 1 entries left out
   ihp/ll: 4 cells, 90198 runs, 4591 s in analyses (50.9 ms a run), deck load 1.68 s a session; 61 noise tables written, 1 entries of build/verify/left_out_ihp_ll.json
     noise runs per pin and rest level: median 5337, largest 7129 (16 tasks)
     sg13g2_nor2_1: 21500 runs, 668 s in analyses, 709 s in all, 0 entries left out
     sg13g2_inv_1: 12151 runs, 226 s in analyses, 249 s in all, 0 entries left out
     sg13g2_buf_1: 12267 runs, 595 s in analyses, 619 s in all, 0 entries left out
     sg13g2_xor2_1: 44280 runs, 3102 s in analyses, 3170 s in all, 1 entries left out
   ihp/hh: 4 cells, 92596 runs, 4672 s in analyses (50.5 ms a run), deck load 1.59 s a session; 58 noise tables written, 2 entries of build/verify/left_out_ihp_hh.json
     noise runs per pin and rest level: median 5332, largest 8684 (16 tasks)
     sg13g2_nor2_1: 22134 runs, 674 s in analyses, 714 s in all, 0 entries left out
     sg13g2_inv_1: 12143 runs, 242 s in analyses, 264 s in all, 0 entries left out
     sg13g2_buf_1: 15186 runs, 729 s in analyses, 755 s in all, 1 entries left out
     sg13g2_xor2_1: 43133 runs, 3027 s in analyses, 3093 s in all, 1 entries left out
