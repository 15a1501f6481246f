v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Capacitor network} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=N1P}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=N1N}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=N2P}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=N2N}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=N3P}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=N3N}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=R2P}
C {devices/iopin.sym} -200 110 0 0 {name=p8 lab=R2N}
C {devices/iopin.sym} -200 140 0 0 {name=p9 lab=R3P}
C {devices/iopin.sym} -200 170 0 0 {name=p10 lab=R3N}
C {devices/iopin.sym} -200 200 0 0 {name=p11 lab=B0P}
C {devices/iopin.sym} -200 230 0 0 {name=p12 lab=B1P}
C {devices/iopin.sym} -200 260 0 0 {name=p13 lab=B2P}
C {devices/iopin.sym} -200 290 0 0 {name=p14 lab=B3P}
C {devices/iopin.sym} -200 320 0 0 {name=p15 lab=B4P}
C {devices/iopin.sym} -200 350 0 0 {name=p16 lab=B5P}
C {devices/iopin.sym} -200 380 0 0 {name=p17 lab=B6P}
C {devices/iopin.sym} -200 410 0 0 {name=p18 lab=B7P}
C {devices/iopin.sym} -200 440 0 0 {name=p19 lab=B0N}
C {devices/iopin.sym} -200 470 0 0 {name=p20 lab=B1N}
C {devices/iopin.sym} -200 500 0 0 {name=p21 lab=B2N}
C {devices/iopin.sym} -200 530 0 0 {name=p22 lab=B3N}
C {devices/iopin.sym} -200 560 0 0 {name=p23 lab=B4N}
C {devices/iopin.sym} -200 590 0 0 {name=p24 lab=B5N}
C {devices/iopin.sym} -200 620 0 0 {name=p25 lab=B6N}
C {devices/iopin.sym} -200 650 0 0 {name=p26 lab=B7N}
C {devices/iopin.sym} -200 680 0 0 {name=p27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 120 0 0 {name=C1P0[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 90 0 0 {name=l1 lab=N1P}
C {devices/lab_pin.sym} 200 150 0 0 {name=l2 lab=B0P}
T {C1 segment 0, 3 units, each its own mismatch} 140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 120 0 0 {name=C1P1[5:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 90 0 0 {name=l3 lab=N1P}
C {devices/lab_pin.sym} 540 150 0 0 {name=l4 lab=B1P}
T {C1 segment 1, 6 units, each its own mismatch} 480 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 120 0 0 {name=C1P2[11:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 90 0 0 {name=l5 lab=N1P}
C {devices/lab_pin.sym} 880 150 0 0 {name=l6 lab=B2P}
T {C1 segment 2, 12 units, each its own mismatch} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 120 0 0 {name=C1P3[23:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l7 lab=N1P}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l8 lab=B3P}
T {C1 segment 3, 24 units, each its own mismatch} 1160 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 120 0 0 {name=C1P4[47:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 90 0 0 {name=l9 lab=N1P}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l10 lab=B4P}
T {C1 segment 4, 48 units, each its own mismatch} 1500 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 120 0 0 {name=C1P5[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 90 0 0 {name=l11 lab=N1P}
C {devices/lab_pin.sym} 1900 150 0 0 {name=l12 lab=B5P}
T {C1 segment 5, 3 units, each its own mismatch} 1840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 120 0 0 {name=C1P6[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 90 0 0 {name=l13 lab=N1P}
C {devices/lab_pin.sym} 2240 150 0 0 {name=l14 lab=B6P}
T {C1 segment 6, 3 units, each its own mismatch} 2180 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 120 0 0 {name=C1P7[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 90 0 0 {name=l15 lab=N1P}
C {devices/lab_pin.sym} 2580 150 0 0 {name=l16 lab=B7P}
T {C1 segment 7, 3 units, each its own mismatch} 2520 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 380 0 0 {name=C2P[39:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 350 0 0 {name=l17 lab=N2P}
C {devices/lab_pin.sym} 200 410 0 0 {name=l18 lab=VSS}
T {C2, 40 units} 140 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 380 0 0 {name=C3FP[6:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 0 {name=l19 lab=N3P}
C {devices/lab_pin.sym} 540 410 0 0 {name=l20 lab=N2P}
T {C3, 7 of its 36 units on node 2 for feedforward} 480 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 380 0 0 {name=C3GP[28:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 350 0 0 {name=l21 lab=N3P}
C {devices/lab_pin.sym} 880 410 0 0 {name=l22 lab=VSS}
T {C3, 29 units to ground} 820 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 380 0 0 {name=CR2P model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l23 lab=R2P}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l24 lab=VSS}
T {Cr2, one unit} 1160 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 380 0 0 {name=CR3P[1:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 350 0 0 {name=l25 lab=R3P}
C {devices/lab_pin.sym} 1560 410 0 0 {name=l26 lab=VSS}
T {Cr3, two units} 1500 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 380 0 0 {name=CB0P m=1 value=4.8f}
C {devices/lab_pin.sym} 1900 350 0 0 {name=l27 lab=B0P}
C {devices/lab_pin.sym} 1900 410 0 0 {name=l28 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 1840 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 2240 380 0 0 {name=CB1P m=1 value=9.6f}
C {devices/lab_pin.sym} 2240 350 0 0 {name=l29 lab=B1P}
C {devices/lab_pin.sym} 2240 410 0 0 {name=l30 lab=VSS}
T {metal3 bottom plates of 6 units to substrate} 2180 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 2580 380 0 0 {name=CB2P m=1 value=19.2f}
C {devices/lab_pin.sym} 2580 350 0 0 {name=l31 lab=B2P}
C {devices/lab_pin.sym} 2580 410 0 0 {name=l32 lab=VSS}
T {metal3 bottom plates of 12 units to substrate} 2520 430 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 640 0 0 {name=CB3P m=1 value=38.4f}
C {devices/lab_pin.sym} 200 610 0 0 {name=l33 lab=B3P}
C {devices/lab_pin.sym} 200 670 0 0 {name=l34 lab=VSS}
T {metal3 bottom plates of 24 units to substrate} 140 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 540 640 0 0 {name=CB4P m=1 value=76.8f}
C {devices/lab_pin.sym} 540 610 0 0 {name=l35 lab=B4P}
C {devices/lab_pin.sym} 540 670 0 0 {name=l36 lab=VSS}
T {metal3 bottom plates of 48 units to substrate} 480 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 880 640 0 0 {name=CB5P m=1 value=4.8f}
C {devices/lab_pin.sym} 880 610 0 0 {name=l37 lab=B5P}
C {devices/lab_pin.sym} 880 670 0 0 {name=l38 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 820 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1220 640 0 0 {name=CB6P m=1 value=4.8f}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l39 lab=B6P}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l40 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 1160 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1560 640 0 0 {name=CB7P m=1 value=4.8f}
C {devices/lab_pin.sym} 1560 610 0 0 {name=l41 lab=B7P}
C {devices/lab_pin.sym} 1560 670 0 0 {name=l42 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 1500 690 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 640 0 0 {name=CBFP m=1 value=11.2f}
C {devices/lab_pin.sym} 1900 610 0 0 {name=l43 lab=N2P}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l44 lab=VSS}
T {metal3 bottom plates of the 7 feedforward units of C3} 1840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 640 0 0 {name=C1N0[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 610 0 0 {name=l45 lab=N1N}
C {devices/lab_pin.sym} 2240 670 0 0 {name=l46 lab=B0N}
T {C1 segment 0, 3 units, each its own mismatch} 2180 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 640 0 0 {name=C1N1[5:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 610 0 0 {name=l47 lab=N1N}
C {devices/lab_pin.sym} 2580 670 0 0 {name=l48 lab=B1N}
T {C1 segment 1, 6 units, each its own mismatch} 2520 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 900 0 0 {name=C1N2[11:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 870 0 0 {name=l49 lab=N1N}
C {devices/lab_pin.sym} 200 930 0 0 {name=l50 lab=B2N}
T {C1 segment 2, 12 units, each its own mismatch} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 900 0 0 {name=C1N3[23:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 870 0 0 {name=l51 lab=N1N}
C {devices/lab_pin.sym} 540 930 0 0 {name=l52 lab=B3N}
T {C1 segment 3, 24 units, each its own mismatch} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 900 0 0 {name=C1N4[47:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 870 0 0 {name=l53 lab=N1N}
C {devices/lab_pin.sym} 880 930 0 0 {name=l54 lab=B4N}
T {C1 segment 4, 48 units, each its own mismatch} 820 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 900 0 0 {name=C1N5[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l55 lab=N1N}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l56 lab=B5N}
T {C1 segment 5, 3 units, each its own mismatch} 1160 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 900 0 0 {name=C1N6[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 870 0 0 {name=l57 lab=N1N}
C {devices/lab_pin.sym} 1560 930 0 0 {name=l58 lab=B6N}
T {C1 segment 6, 3 units, each its own mismatch} 1500 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 900 0 0 {name=C1N7[2:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 870 0 0 {name=l59 lab=N1N}
C {devices/lab_pin.sym} 1900 930 0 0 {name=l60 lab=B7N}
T {C1 segment 7, 3 units, each its own mismatch} 1840 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 900 0 0 {name=C2N[39:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 870 0 0 {name=l61 lab=N2N}
C {devices/lab_pin.sym} 2240 930 0 0 {name=l62 lab=VSS}
T {C2, 40 units} 2180 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2580 900 0 0 {name=C3FN[6:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2580 870 0 0 {name=l63 lab=N3N}
C {devices/lab_pin.sym} 2580 930 0 0 {name=l64 lab=N2N}
T {C3, 7 of its 36 units on node 2 for feedforward} 2520 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1160 0 0 {name=C3GN[28:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1130 0 0 {name=l65 lab=N3N}
C {devices/lab_pin.sym} 200 1190 0 0 {name=l66 lab=VSS}
T {C3, 29 units to ground} 140 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1160 0 0 {name=CR2N model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1130 0 0 {name=l67 lab=R2N}
C {devices/lab_pin.sym} 540 1190 0 0 {name=l68 lab=VSS}
T {Cr2, one unit} 480 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 880 1160 0 0 {name=CR3N[1:0] model=cap_mim_m3_1 W=6.175 L=6.175 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 1130 0 0 {name=l69 lab=R3N}
C {devices/lab_pin.sym} 880 1190 0 0 {name=l70 lab=VSS}
T {Cr3, two units} 820 1210 0 0 0.15 0.15 {}
C {devices/capa.sym} 1220 1160 0 0 {name=CB0N m=1 value=4.8f}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l71 lab=B0N}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l72 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 1160 1210 0 0 0.15 0.15 {}
C {devices/capa.sym} 1560 1160 0 0 {name=CB1N m=1 value=9.6f}
C {devices/lab_pin.sym} 1560 1130 0 0 {name=l73 lab=B1N}
C {devices/lab_pin.sym} 1560 1190 0 0 {name=l74 lab=VSS}
T {metal3 bottom plates of 6 units to substrate} 1500 1210 0 0 0.15 0.15 {}
C {devices/capa.sym} 1900 1160 0 0 {name=CB2N m=1 value=19.2f}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l75 lab=B2N}
C {devices/lab_pin.sym} 1900 1190 0 0 {name=l76 lab=VSS}
T {metal3 bottom plates of 12 units to substrate} 1840 1210 0 0 0.15 0.15 {}
C {devices/capa.sym} 2240 1160 0 0 {name=CB3N m=1 value=38.4f}
C {devices/lab_pin.sym} 2240 1130 0 0 {name=l77 lab=B3N}
C {devices/lab_pin.sym} 2240 1190 0 0 {name=l78 lab=VSS}
T {metal3 bottom plates of 24 units to substrate} 2180 1210 0 0 0.15 0.15 {}
C {devices/capa.sym} 2580 1160 0 0 {name=CB4N m=1 value=76.8f}
C {devices/lab_pin.sym} 2580 1130 0 0 {name=l79 lab=B4N}
C {devices/lab_pin.sym} 2580 1190 0 0 {name=l80 lab=VSS}
T {metal3 bottom plates of 48 units to substrate} 2520 1210 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 1420 0 0 {name=CB5N m=1 value=4.8f}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l81 lab=B5N}
C {devices/lab_pin.sym} 200 1450 0 0 {name=l82 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 140 1470 0 0 0.15 0.15 {}
C {devices/capa.sym} 540 1420 0 0 {name=CB6N m=1 value=4.8f}
C {devices/lab_pin.sym} 540 1390 0 0 {name=l83 lab=B6N}
C {devices/lab_pin.sym} 540 1450 0 0 {name=l84 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 480 1470 0 0 0.15 0.15 {}
C {devices/capa.sym} 880 1420 0 0 {name=CB7N m=1 value=4.8f}
C {devices/lab_pin.sym} 880 1390 0 0 {name=l85 lab=B7N}
C {devices/lab_pin.sym} 880 1450 0 0 {name=l86 lab=VSS}
T {metal3 bottom plates of 3 units to substrate} 820 1470 0 0 0.15 0.15 {}
C {devices/capa.sym} 1220 1420 0 0 {name=CBFN m=1 value=11.2f}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l87 lab=N2N}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l88 lab=VSS}
T {metal3 bottom plates of the 7 feedforward units of C3} 1160 1470 0 0 0.15 0.15 {}
T {Each bottom plate is a 6.455 um metal3 square, the capm plate plus its 0.14 um enclosure. With the PDK Magic extraction figures for metal3 to substrate (12.37 aF/um2, 40.99 aF/um) that is 0.52 fF of area and 1.06 fF of fringe, about 1.6 fF a unit, which the cap_mim_m3_1 model leaves out.} 0 -120 0 0 0.15 0.15 {}
