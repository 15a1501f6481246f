v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Phase generator} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=SAMPLE}
C {devices/ipin.sym} -200 20 0 0 {name=p5 lab=JOIN}
C {devices/ipin.sym} -200 50 0 0 {name=p6 lab=LOOP}
C {devices/ipin.sym} -200 80 0 0 {name=p7 lab=VALID}
C {devices/opin.sym} -200 110 0 0 {name=p8 lab=RST}
C {devices/opin.sym} -200 140 0 0 {name=p9 lab=RSTB}
C {devices/opin.sym} -200 170 0 0 {name=p10 lab=SMP}
C {devices/opin.sym} -200 200 0 0 {name=p11 lab=SMPB}
C {devices/opin.sym} -200 230 0 0 {name=p12 lab=JN}
C {devices/opin.sym} -200 260 0 0 {name=p13 lab=JNB}
C {devices/opin.sym} -200 290 0 0 {name=p14 lab=P1}
C {devices/opin.sym} -200 320 0 0 {name=p15 lab=P1B}
C {devices/opin.sym} -200 350 0 0 {name=p16 lab=P2}
C {devices/opin.sym} -200 380 0 0 {name=p17 lab=P2B}
C {devices/opin.sym} -200 410 0 0 {name=p18 lab=STROBE}
C {devices/opin.sym} -200 440 0 0 {name=p19 lab=EN}
C {devices/opin.sym} -200 470 0 0 {name=p20 lab=ENB}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MCKBN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l1 lab=CLKB}
C {devices/lab_pin.sym} 180 120 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 220 150 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l4 lab=VSS}
T {small load on the 50 ohm clock line} 140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 120 0 0 {name=MCKBP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 150 0 1 {name=l5 lab=CLKB}
C {devices/lab_pin.sym} 520 120 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 560 120 0 1 {name=l8 lab=VDD}
T {small load on the 50 ohm clock line} 480 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MCKIN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l9 lab=CLKI}
C {devices/lab_pin.sym} 860 120 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 900 150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 900 120 0 1 {name=l12 lab=VSS}
T {feeds the phase 2 gate} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 120 0 0 {name=MCKIP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l13 lab=CLKI}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l14 lab=CLKB}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l16 lab=VDD}
T {feeds the phase 2 gate} 1160 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 120 0 0 {name=MPH1P0 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l17 lab=PH1_STACK0}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l18 lab=CLKB}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l20 lab=VDD}
T {logic node, light load} 1500 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=MPH1P1 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l21 lab=PH1_STACK1}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l22 lab=EN}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l23 lab=PH1_STACK0}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l24 lab=VDD}
T {logic node, light load} 1840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MPH1P2 L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 1 {name=l25 lab=PHASE1}
C {devices/lab_pin.sym} 180 380 0 0 {name=l26 lab=P2_HELD}
C {devices/lab_pin.sym} 220 350 0 1 {name=l27 lab=PH1_STACK1}
C {devices/lab_pin.sym} 220 380 0 1 {name=l28 lab=VDD}
T {logic node, light load} 140 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 380 0 0 {name=MPH1N0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 350 0 1 {name=l29 lab=PHASE1}
C {devices/lab_pin.sym} 520 380 0 0 {name=l30 lab=CLKB}
C {devices/lab_pin.sym} 560 410 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 560 380 0 1 {name=l32 lab=VSS}
T {logic node, light load} 480 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 380 0 0 {name=MPH1N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 350 0 1 {name=l33 lab=PHASE1}
C {devices/lab_pin.sym} 860 380 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 900 410 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 900 380 0 1 {name=l36 lab=VSS}
T {logic node, light load} 820 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 380 0 0 {name=MPH1N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l37 lab=PHASE1}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l38 lab=P2_HELD}
C {devices/lab_pin.sym} 1240 410 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1240 380 0 1 {name=l40 lab=VSS}
T {logic node, light load} 1160 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 380 0 0 {name=MP1CNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l41 lab=P1_CORE}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l42 lab=JN}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l44 lab=VSS}
T {drives the P1 buffer} 1500 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 380 0 0 {name=MP1CNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l45 lab=P1_CORE}
C {devices/lab_pin.sym} 1880 380 0 0 {name=l46 lab=LOOP}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l47 lab=P1C_NSTACK}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l48 lab=VSS}
T {drives the P1 buffer} 1840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MP1CNC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l49 lab=P1C_NSTACK}
C {devices/lab_pin.sym} 180 640 0 0 {name=l50 lab=PHASE1}
C {devices/lab_pin.sym} 220 670 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l52 lab=VSS}
T {drives the P1 buffer} 140 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 640 0 0 {name=MP1CPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 670 0 1 {name=l53 lab=P1C_PSTACK}
C {devices/lab_pin.sym} 520 640 0 0 {name=l54 lab=JN}
C {devices/lab_pin.sym} 560 610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 560 640 0 1 {name=l56 lab=VDD}
T {drives the P1 buffer} 480 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 640 0 0 {name=MP1CPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 670 0 1 {name=l57 lab=P1_CORE}
C {devices/lab_pin.sym} 860 640 0 0 {name=l58 lab=LOOP}
C {devices/lab_pin.sym} 900 610 0 1 {name=l59 lab=P1C_PSTACK}
C {devices/lab_pin.sym} 900 640 0 1 {name=l60 lab=VDD}
T {drives the P1 buffer} 820 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 640 0 0 {name=MP1CPC L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l61 lab=P1_CORE}
C {devices/lab_pin.sym} 1200 640 0 0 {name=l62 lab=PHASE1}
C {devices/lab_pin.sym} 1240 610 0 1 {name=l63 lab=P1C_PSTACK}
C {devices/lab_pin.sym} 1240 640 0 1 {name=l64 lab=VDD}
T {drives the P1 buffer} 1160 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MP1ON L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l65 lab=P1}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l66 lab=P1_CORE}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l68 lab=VSS}
T {four Cr switch NMOS gates and wire, about 40 fF} 1500 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 640 0 0 {name=MP1OP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l69 lab=P1}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l70 lab=P1_CORE}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l72 lab=VDD}
T {four Cr switch NMOS gates and wire, about 40 fF} 1840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MP1BON L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l73 lab=P1B}
C {devices/lab_pin.sym} 180 900 0 0 {name=l74 lab=P1}
C {devices/lab_pin.sym} 220 930 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=l76 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 900 0 0 {name=MP1BOP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 930 0 1 {name=l77 lab=P1B}
C {devices/lab_pin.sym} 520 900 0 0 {name=l78 lab=P1}
C {devices/lab_pin.sym} 560 870 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 560 900 0 1 {name=l80 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 900 0 0 {name=MP1HP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 930 0 1 {name=l81 lab=P1H_STACK0}
C {devices/lab_pin.sym} 860 900 0 0 {name=l82 lab=P1B}
C {devices/lab_pin.sym} 900 870 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 900 900 0 1 {name=l84 lab=VDD}
T {logic node, light load} 820 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 900 0 0 {name=MP1HP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l85 lab=P1_HELD}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l86 lab=JOIN}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l87 lab=P1H_STACK0}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l88 lab=VDD}
T {logic node, light load} 1160 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MP1HN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l89 lab=P1_HELD}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l90 lab=P1B}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l92 lab=VSS}
T {logic node, light load} 1500 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 900 0 0 {name=MP1HN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l93 lab=P1_HELD}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l94 lab=JOIN}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l96 lab=VSS}
T {logic node, light load} 1840 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1160 0 0 {name=MPH2P0 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l97 lab=PH2_STACK0}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l98 lab=CLKI}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l100 lab=VDD}
T {drives the strobe buffer and EN gate} 140 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1160 0 0 {name=MPH2P1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1190 0 1 {name=l101 lab=PHASE2}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l102 lab=P1_HELD}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l103 lab=PH2_STACK0}
C {devices/lab_pin.sym} 560 1160 0 1 {name=l104 lab=VDD}
T {drives the strobe buffer and EN gate} 480 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1160 0 0 {name=MPH2N0 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l105 lab=PHASE2}
C {devices/lab_pin.sym} 860 1160 0 0 {name=l106 lab=CLKI}
C {devices/lab_pin.sym} 900 1190 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 900 1160 0 1 {name=l108 lab=VSS}
T {drives the strobe buffer and EN gate} 820 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1160 0 0 {name=MPH2N1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1130 0 1 {name=l109 lab=PHASE2}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l110 lab=P1_HELD}
C {devices/lab_pin.sym} 1240 1190 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1240 1160 0 1 {name=l112 lab=VSS}
T {drives the strobe buffer and EN gate} 1160 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1160 0 0 {name=MSTIN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l113 lab=STROBEB}
C {devices/lab_pin.sym} 1540 1160 0 0 {name=l114 lab=PHASE2}
C {devices/lab_pin.sym} 1580 1190 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1580 1160 0 1 {name=l116 lab=VSS}
T {logic node, light load} 1500 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1160 0 0 {name=MSTIP L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1190 0 1 {name=l117 lab=STROBEB}
C {devices/lab_pin.sym} 1880 1160 0 0 {name=l118 lab=PHASE2}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1920 1160 0 1 {name=l120 lab=VDD}
T {logic node, light load} 1840 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=MSTON L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l121 lab=STROBE}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l122 lab=STROBEB}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l124 lab=VSS}
T {StrongARM clock devices, about 60 fF} 140 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1420 0 0 {name=MSTOP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1450 0 1 {name=l125 lab=STROBE}
C {devices/lab_pin.sym} 520 1420 0 0 {name=l126 lab=STROBEB}
C {devices/lab_pin.sym} 560 1390 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 560 1420 0 1 {name=l128 lab=VDD}
T {StrongARM clock devices, about 60 fF} 480 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1420 0 0 {name=MENGN0 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l129 lab=ENABLEB}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l130 lab=PHASE2}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l131 lab=ENG_STACK0}
C {devices/lab_pin.sym} 900 1420 0 1 {name=l132 lab=VSS}
T {CLKB closes EN two stages earlier than PHASE2 would} 820 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1420 0 0 {name=MENGP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1450 0 1 {name=l133 lab=ENABLEB}
C {devices/lab_pin.sym} 1200 1420 0 0 {name=l134 lab=PHASE2}
C {devices/lab_pin.sym} 1240 1390 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 1240 1420 0 1 {name=l136 lab=VDD}
T {CLKB closes EN two stages earlier than PHASE2 would} 1160 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1420 0 0 {name=MENGN1 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1390 0 1 {name=l137 lab=ENG_STACK0}
C {devices/lab_pin.sym} 1540 1420 0 0 {name=l138 lab=VALID}
C {devices/lab_pin.sym} 1580 1450 0 1 {name=l139 lab=ENG_STACK1}
C {devices/lab_pin.sym} 1580 1420 0 1 {name=l140 lab=VSS}
T {CLKB closes EN two stages earlier than PHASE2 would} 1500 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1420 0 0 {name=MENGP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l141 lab=ENABLEB}
C {devices/lab_pin.sym} 1880 1420 0 0 {name=l142 lab=VALID}
C {devices/lab_pin.sym} 1920 1390 0 1 {name=l143 lab=VDD}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l144 lab=VDD}
T {CLKB closes EN two stages earlier than PHASE2 would} 1840 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1680 0 0 {name=MENGN2 L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l145 lab=ENG_STACK1}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l146 lab=CLKB}
C {devices/lab_pin.sym} 220 1710 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l148 lab=VSS}
T {CLKB closes EN two stages earlier than PHASE2 would} 140 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1680 0 0 {name=MENGP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1710 0 1 {name=l149 lab=ENABLEB}
C {devices/lab_pin.sym} 520 1680 0 0 {name=l150 lab=CLKB}
C {devices/lab_pin.sym} 560 1650 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 560 1680 0 1 {name=l152 lab=VDD}
T {CLKB closes EN two stages earlier than PHASE2 would} 480 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1680 0 0 {name=MENON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l153 lab=EN}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l154 lab=ENABLEB}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l156 lab=VSS}
T {eight selector latch gates and wire} 820 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1680 0 0 {name=MENOP L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1710 0 1 {name=l157 lab=EN}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l158 lab=ENABLEB}
C {devices/lab_pin.sym} 1240 1650 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1240 1680 0 1 {name=l160 lab=VDD}
T {eight selector latch gates and wire} 1160 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1680 0 0 {name=MENBON L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1650 0 1 {name=l161 lab=ENB}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l162 lab=EN}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1580 1680 0 1 {name=l164 lab=VSS}
T {eight selector latch gates and wire} 1500 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1680 0 0 {name=MENBOP L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1710 0 1 {name=l165 lab=ENB}
C {devices/lab_pin.sym} 1880 1680 0 0 {name=l166 lab=EN}
C {devices/lab_pin.sym} 1920 1650 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 1920 1680 0 1 {name=l168 lab=VDD}
T {eight selector latch gates and wire} 1840 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1940 0 0 {name=MP2CNA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1910 0 1 {name=l169 lab=P2_CORE}
C {devices/lab_pin.sym} 180 1940 0 0 {name=l170 lab=JOIN}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 220 1940 0 1 {name=l172 lab=VSS}
T {drives the P2 buffer} 140 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1940 0 0 {name=MP2CNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1910 0 1 {name=l173 lab=P2_CORE}
C {devices/lab_pin.sym} 520 1940 0 0 {name=l174 lab=LOOP}
C {devices/lab_pin.sym} 560 1970 0 1 {name=l175 lab=P2C_NSTACK}
C {devices/lab_pin.sym} 560 1940 0 1 {name=l176 lab=VSS}
T {drives the P2 buffer} 480 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1940 0 0 {name=MP2CNC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1910 0 1 {name=l177 lab=P2C_NSTACK}
C {devices/lab_pin.sym} 860 1940 0 0 {name=l178 lab=EN}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l179 lab=VSS}
C {devices/lab_pin.sym} 900 1940 0 1 {name=l180 lab=VSS}
T {drives the P2 buffer} 820 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 1940 0 0 {name=MP2CPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1970 0 1 {name=l181 lab=P2C_PSTACK}
C {devices/lab_pin.sym} 1200 1940 0 0 {name=l182 lab=JOIN}
C {devices/lab_pin.sym} 1240 1910 0 1 {name=l183 lab=VDD}
C {devices/lab_pin.sym} 1240 1940 0 1 {name=l184 lab=VDD}
T {drives the P2 buffer} 1160 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1940 0 0 {name=MP2CPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l185 lab=P2_CORE}
C {devices/lab_pin.sym} 1540 1940 0 0 {name=l186 lab=LOOP}
C {devices/lab_pin.sym} 1580 1910 0 1 {name=l187 lab=P2C_PSTACK}
C {devices/lab_pin.sym} 1580 1940 0 1 {name=l188 lab=VDD}
T {drives the P2 buffer} 1500 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1940 0 0 {name=MP2CPC L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1970 0 1 {name=l189 lab=P2_CORE}
C {devices/lab_pin.sym} 1880 1940 0 0 {name=l190 lab=EN}
C {devices/lab_pin.sym} 1920 1910 0 1 {name=l191 lab=P2C_PSTACK}
C {devices/lab_pin.sym} 1920 1940 0 1 {name=l192 lab=VDD}
T {drives the P2 buffer} 1840 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2200 0 0 {name=MP2ON L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l193 lab=P2}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l194 lab=P2_CORE}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l196 lab=VSS}
T {four Cr switch NMOS gates and wire, about 40 fF} 140 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2200 0 0 {name=MP2OP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2230 0 1 {name=l197 lab=P2}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l198 lab=P2_CORE}
C {devices/lab_pin.sym} 560 2170 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 560 2200 0 1 {name=l200 lab=VDD}
T {four Cr switch NMOS gates and wire, about 40 fF} 480 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2200 0 0 {name=MP2BON L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l201 lab=P2B}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l202 lab=P2}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 900 2200 0 1 {name=l204 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 820 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2200 0 0 {name=MP2BOP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2230 0 1 {name=l205 lab=P2B}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l206 lab=P2}
C {devices/lab_pin.sym} 1240 2170 0 1 {name=l207 lab=VDD}
C {devices/lab_pin.sym} 1240 2200 0 1 {name=l208 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 1160 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2200 0 0 {name=MP2HP0 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l209 lab=P2H_STACK0}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l210 lab=P2B}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l212 lab=VDD}
T {logic node, light load} 1500 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2200 0 0 {name=MP2HP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2230 0 1 {name=l213 lab=P2_HELD}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l214 lab=JOIN_LATE}
C {devices/lab_pin.sym} 1920 2170 0 1 {name=l215 lab=P2H_STACK0}
C {devices/lab_pin.sym} 1920 2200 0 1 {name=l216 lab=VDD}
T {logic node, light load} 1840 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=MP2HN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l217 lab=P2_HELD}
C {devices/lab_pin.sym} 180 2460 0 0 {name=l218 lab=P2B}
C {devices/lab_pin.sym} 220 2490 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 220 2460 0 1 {name=l220 lab=VSS}
T {logic node, light load} 140 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2460 0 0 {name=MP2HN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2430 0 1 {name=l221 lab=P2_HELD}
C {devices/lab_pin.sym} 520 2460 0 0 {name=l222 lab=JOIN_LATE}
C {devices/lab_pin.sym} 560 2490 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 560 2460 0 1 {name=l224 lab=VSS}
T {logic node, light load} 480 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2460 0 0 {name=MJNBON L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l225 lab=JNB}
C {devices/lab_pin.sym} 860 2460 0 0 {name=l226 lab=JOIN}
C {devices/lab_pin.sym} 900 2490 0 1 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 900 2460 0 1 {name=l228 lab=VSS}
T {join switch PMOS gates, about 100 fF} 820 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2460 0 0 {name=MJNBOP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2490 0 1 {name=l229 lab=JNB}
C {devices/lab_pin.sym} 1200 2460 0 0 {name=l230 lab=JOIN}
C {devices/lab_pin.sym} 1240 2430 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1240 2460 0 1 {name=l232 lab=VDD}
T {join switch PMOS gates, about 100 fF} 1160 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2460 0 0 {name=MJNON L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2430 0 1 {name=l233 lab=JN}
C {devices/lab_pin.sym} 1540 2460 0 0 {name=l234 lab=JNB}
C {devices/lab_pin.sym} 1580 2490 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1580 2460 0 1 {name=l236 lab=VSS}
T {join switch NMOS gates, about 40 fF} 1500 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2460 0 0 {name=MJNOP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2490 0 1 {name=l237 lab=JN}
C {devices/lab_pin.sym} 1880 2460 0 0 {name=l238 lab=JNB}
C {devices/lab_pin.sym} 1920 2430 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 1920 2460 0 1 {name=l240 lab=VDD}
T {join switch NMOS gates, about 40 fF} 1840 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2720 0 0 {name=MJD1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l241 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 180 2720 0 0 {name=l242 lab=JN}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l244 lab=VSS}
T {logic node, light load} 140 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2720 0 0 {name=MJD1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2750 0 1 {name=l245 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 520 2720 0 0 {name=l246 lab=JN}
C {devices/lab_pin.sym} 560 2690 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 560 2720 0 1 {name=l248 lab=VDD}
T {logic node, light load} 480 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2720 0 0 {name=MJD2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2690 0 1 {name=l249 lab=JOIN_LATE}
C {devices/lab_pin.sym} 860 2720 0 0 {name=l250 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 900 2750 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 900 2720 0 1 {name=l252 lab=VSS}
T {logic node, light load} 820 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2720 0 0 {name=MJD2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2750 0 1 {name=l253 lab=JOIN_LATE}
C {devices/lab_pin.sym} 1200 2720 0 0 {name=l254 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 1240 2690 0 1 {name=l255 lab=VDD}
C {devices/lab_pin.sym} 1240 2720 0 1 {name=l256 lab=VDD}
T {logic node, light load} 1160 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2720 0 0 {name=MRSBON L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2690 0 1 {name=l257 lab=RSTB}
C {devices/lab_pin.sym} 1540 2720 0 0 {name=l258 lab=SAMPLE}
C {devices/lab_pin.sym} 1580 2750 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1580 2720 0 1 {name=l260 lab=VSS}
T {reset switch PMOS gates, about 150 fF} 1500 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2720 0 0 {name=MRSBOP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2750 0 1 {name=l261 lab=RSTB}
C {devices/lab_pin.sym} 1880 2720 0 0 {name=l262 lab=SAMPLE}
C {devices/lab_pin.sym} 1920 2690 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 1920 2720 0 1 {name=l264 lab=VDD}
T {reset switch PMOS gates, about 150 fF} 1840 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2980 0 0 {name=MRSON L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l265 lab=RST}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l266 lab=RSTB}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l268 lab=VSS}
T {reset switch NMOS gates, about 40 fF} 140 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2980 0 0 {name=MRSOP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 3010 0 1 {name=l269 lab=RST}
C {devices/lab_pin.sym} 520 2980 0 0 {name=l270 lab=RSTB}
C {devices/lab_pin.sym} 560 2950 0 1 {name=l271 lab=VDD}
C {devices/lab_pin.sym} 560 2980 0 1 {name=l272 lab=VDD}
T {reset switch NMOS gates, about 40 fF} 480 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2980 0 0 {name=MSD1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2950 0 1 {name=l273 lab=SAMPLE_DELAY}
C {devices/lab_pin.sym} 860 2980 0 0 {name=l274 lab=RST}
C {devices/lab_pin.sym} 900 3010 0 1 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 900 2980 0 1 {name=l276 lab=VSS}
T {delay so the reset is open first} 820 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2980 0 0 {name=MSD1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 3010 0 1 {name=l277 lab=SAMPLE_DELAY}
C {devices/lab_pin.sym} 1200 2980 0 0 {name=l278 lab=RST}
C {devices/lab_pin.sym} 1240 2950 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1240 2980 0 1 {name=l280 lab=VDD}
T {delay so the reset is open first} 1160 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2980 0 0 {name=MSD2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2950 0 1 {name=l281 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 1540 2980 0 0 {name=l282 lab=SAMPLE_DELAY}
C {devices/lab_pin.sym} 1580 3010 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1580 2980 0 1 {name=l284 lab=VSS}
T {delay so the reset is open first} 1500 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2980 0 0 {name=MSD2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3010 0 1 {name=l285 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 1880 2980 0 0 {name=l286 lab=SAMPLE_DELAY}
C {devices/lab_pin.sym} 1920 2950 0 1 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 1920 2980 0 1 {name=l288 lab=VDD}
T {delay so the reset is open first} 1840 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3240 0 0 {name=MSMBON L=0.15 W=3.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3210 0 1 {name=l289 lab=SMPB}
C {devices/lab_pin.sym} 180 3240 0 0 {name=l290 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 220 3240 0 1 {name=l292 lab=VSS}
T {input switch PMOS gates of eight selectors, about 250 fF} 140 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 3240 0 0 {name=MSMBOP L=0.15 W=8.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 3270 0 1 {name=l293 lab=SMPB}
C {devices/lab_pin.sym} 520 3240 0 0 {name=l294 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 560 3210 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 560 3240 0 1 {name=l296 lab=VDD}
T {input switch PMOS gates of eight selectors, about 250 fF} 480 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 3240 0 0 {name=MSMON L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3210 0 1 {name=l297 lab=SMP}
C {devices/lab_pin.sym} 860 3240 0 0 {name=l298 lab=SMPB}
C {devices/lab_pin.sym} 900 3270 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 900 3240 0 1 {name=l300 lab=VSS}
T {input switch NMOS gates of eight selectors, about 150 fF} 820 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 3240 0 0 {name=MSMOP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 3270 0 1 {name=l301 lab=SMP}
C {devices/lab_pin.sym} 1200 3240 0 0 {name=l302 lab=SMPB}
C {devices/lab_pin.sym} 1240 3210 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 1240 3240 0 1 {name=l304 lab=VDD}
T {input switch NMOS gates of eight selectors, about 150 fF} 1160 3290 0 0 0.15 0.15 {}
