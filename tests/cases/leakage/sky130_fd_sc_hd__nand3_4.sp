* sky130_fd_sc_hd__nand3_4 at fs: signoff extract, capacitors x 1 (nom wiring)
* sky130_fd_sc_hd__nand3_4, extracted by Magic
.subckt sky130_fd_sc_hd__nand3_4 A B C VGND VNB VPB VPWR Y
X0 a_27_47 B a_445_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X1 a_27_47 B a_445_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X3 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X4 Y A a_445_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X6 Y A a_445_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X7 VPWR C Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X8 a_27_47 C VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X9 a_27_47 C VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X10 a_445_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1755 pd=1.84 as=0.08775 ps=0.92 w=0.65 l=0.15
X11 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X12 a_445_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X13 VGND C a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X14 a_445_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X15 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X16 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.27 pd=2.54 as=0.135 ps=1.27 w=1 l=0.15
X17 a_445_47 B a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
X18 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X19 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X20 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
X21 Y C VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X22 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X23 VGND C a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 3.323e-17
Cw1 A VGND 3.643e-17
Cw2 A VNB 2.8913e-16
Cw3 A VPB 1.4303e-16
Cw4 A VPWR 7.813e-17
Cw5 A Y 3.7224e-16
Cw6 A a_27_47 1.05e-18
Cw7 A a_445_47 5.207e-17
Cw8 B C 6.434e-17
Cw9 B VGND 3.958e-17
Cw10 B VNB 2.3002e-16
Cw11 B VPB 1.2116e-16
Cw12 B VPWR 7.466e-17
Cw13 B Y 2.1202e-16
Cw14 B a_27_47 1.6594e-16
Cw15 B a_445_47 2.528e-17
Cw16 C VGND 6.689e-17
Cw17 C VNB 2.8366e-16
Cw18 C VPB 1.3304e-16
Cw19 C VPWR 1.0644e-16
Cw20 C Y 1.7623e-16
Cw21 C a_27_47 1.9533e-16
Cw22 C a_445_47 1.22e-18
Cw23 VGND VNB 7.0453e-16
Cw24 VGND VPB 1.158e-17
Cw25 VGND VPWR 1.2893e-16
Cw26 VGND Y 5.446e-17
Cw27 VGND a_27_47 2.7402e-16
Cw28 VGND a_445_47 4.2613e-16
Cw29 VNB VPB 1.31353e-15
Cw30 VNB VPWR 6.1963e-16
Cw31 VNB Y 7.651e-17
Cw32 VNB a_27_47 4.295e-17
Cw33 VNB a_445_47 2.388e-17
Cw34 VPB VPWR 1.9389e-16
Cw35 VPB Y 4.508e-17
Cw36 VPB a_27_47 1.08e-18
Cw37 VPWR Y 1.1922e-15
Cw38 VPWR a_27_47 7.42e-18
Cw39 VPWR a_445_47 5.64e-18
Cw40 Y a_27_47 2.865e-17
Cw41 Y a_445_47 1.5498e-16
Cw42 a_27_47 a_445_47 1.3998e-16
.ends sky130_fd_sc_hd__nand3_4
