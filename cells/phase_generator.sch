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
C {devices/ipin.sym} -200 110 0 0 {name=p8 lab=D}
C {devices/ipin.sym} -200 140 0 0 {name=p9 lab=DB}
C {devices/opin.sym} -200 170 0 0 {name=p10 lab=RST}
C {devices/opin.sym} -200 200 0 0 {name=p11 lab=RSTB}
C {devices/opin.sym} -200 230 0 0 {name=p12 lab=SMP}
C {devices/opin.sym} -200 260 0 0 {name=p13 lab=SMPB}
C {devices/opin.sym} -200 290 0 0 {name=p14 lab=JN}
C {devices/opin.sym} -200 320 0 0 {name=p15 lab=JNB}
C {devices/opin.sym} -200 350 0 0 {name=p16 lab=P1}
C {devices/opin.sym} -200 380 0 0 {name=p17 lab=P1B}
C {devices/opin.sym} -200 410 0 0 {name=p18 lab=P2}
C {devices/opin.sym} -200 440 0 0 {name=p19 lab=P2B}
C {devices/opin.sym} -200 470 0 0 {name=p20 lab=STROBE}
C {devices/opin.sym} -200 500 0 0 {name=p21 lab=ENHI}
C {devices/opin.sym} -200 530 0 0 {name=p22 lab=ENHIB}
C {devices/opin.sym} -200 560 0 0 {name=p23 lab=ENLO}
C {devices/opin.sym} -200 590 0 0 {name=p24 lab=ENLOB}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MCKBN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l1 lab=CLKB}
C {devices/lab_pin.sym} 180 120 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 220 150 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l4 lab=VSS}
T {small load on the 50 ohm clock line, which also drives five gates directly} 140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 120 0 0 {name=MCKBP L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 520 120 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 560 150 0 1 {name=l7 lab=CLKB}
C {devices/lab_pin.sym} 560 120 0 1 {name=l8 lab=VDD}
T {small load on the 50 ohm clock line, which also drives five gates directly} 480 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MPH1NA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l9 lab=PHASE1}
C {devices/lab_pin.sym} 860 120 0 0 {name=l10 lab=CLKB}
C {devices/lab_pin.sym} 900 150 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 900 120 0 1 {name=l12 lab=VSS}
T {logic node, light load} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 120 0 0 {name=MPH1NB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l13 lab=PHASE1}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l14 lab=P2}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l15 lab=PH1_NSTACK}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l16 lab=VSS}
T {logic node, light load} 1160 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 120 0 0 {name=MPH1NC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l17 lab=PH1_NSTACK}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l18 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l20 lab=VSS}
T {P2 holds phase 1 off only once the chain is open} 1500 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=MPH1PA L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l22 lab=CLKB}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l23 lab=PH1_PSTACK}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l24 lab=VDD}
T {logic node, light load} 1840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=MPH1PB L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l25 lab=PH1_PSTACK}
C {devices/lab_pin.sym} 180 380 0 0 {name=l26 lab=P2}
C {devices/lab_pin.sym} 220 410 0 1 {name=l27 lab=PHASE1}
C {devices/lab_pin.sym} 220 380 0 1 {name=l28 lab=VDD}
T {logic node, light load} 140 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 380 0 0 {name=MPH1PC L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 350 0 1 {name=l29 lab=PH1_PSTACK}
C {devices/lab_pin.sym} 520 380 0 0 {name=l30 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 560 410 0 1 {name=l31 lab=PHASE1}
C {devices/lab_pin.sym} 560 380 0 1 {name=l32 lab=VDD}
T {logic node, light load} 480 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 380 0 0 {name=MP1BNB L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l37 lab=P1B}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l38 lab=LOOP}
C {devices/lab_pin.sym} 1240 410 0 1 {name=l39 lab=P1B_NSTACK}
C {devices/lab_pin.sym} 1240 380 0 1 {name=l40 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 1160 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 380 0 0 {name=MP1BNC L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l41 lab=P1B_NSTACK}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l42 lab=PHASE1}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l44 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 1500 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 640 0 0 {name=MP1BPB L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 180 640 0 0 {name=l50 lab=LOOP}
C {devices/lab_pin.sym} 220 670 0 1 {name=l51 lab=P1B}
C {devices/lab_pin.sym} 220 640 0 1 {name=l52 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 140 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 640 0 0 {name=MP1BPC L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 610 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 520 640 0 0 {name=l54 lab=PHASE1}
C {devices/lab_pin.sym} 560 670 0 1 {name=l55 lab=P1B}
C {devices/lab_pin.sym} 560 640 0 1 {name=l56 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 480 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 640 0 0 {name=MP1N L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 610 0 1 {name=l57 lab=P1}
C {devices/lab_pin.sym} 860 640 0 0 {name=l58 lab=P1B}
C {devices/lab_pin.sym} 900 670 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 900 640 0 1 {name=l60 lab=VSS}
T {four Cr switch NMOS gates and wire, about 40 fF} 820 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 640 0 0 {name=MP1P L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 610 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1200 640 0 0 {name=l62 lab=P1B}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l63 lab=P1}
C {devices/lab_pin.sym} 1240 640 0 1 {name=l64 lab=VDD}
T {four Cr switch NMOS gates and wire, about 40 fF} 1160 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 640 0 0 {name=MPH2NA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l65 lab=PHASE2}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l66 lab=CLK}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l68 lab=VSS}
T {CLK itself, since the P1 input sets the strobe time anyway} 1500 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=MPH2NB L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l69 lab=PHASE2}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l70 lab=P1}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l71 lab=PH2_NSTACK}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l72 lab=VSS}
T {P1 is the later of the pair, so node 1 is cut off first} 1840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MPH2NC L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l73 lab=PH2_NSTACK}
C {devices/lab_pin.sym} 180 900 0 0 {name=l74 lab=JNB}
C {devices/lab_pin.sym} 220 930 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 220 900 0 1 {name=l76 lab=VSS}
T {drives the strobe buffer and EN gate} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 900 0 0 {name=MPH2PA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 870 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 520 900 0 0 {name=l78 lab=CLK}
C {devices/lab_pin.sym} 560 930 0 1 {name=l79 lab=PH2_PSTACK}
C {devices/lab_pin.sym} 560 900 0 1 {name=l80 lab=VDD}
T {CLK itself, since the P1 input sets the strobe time anyway} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 900 0 0 {name=MPH2PB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 1 {name=l81 lab=PH2_PSTACK}
C {devices/lab_pin.sym} 860 900 0 0 {name=l82 lab=P1}
C {devices/lab_pin.sym} 900 930 0 1 {name=l83 lab=PHASE2}
C {devices/lab_pin.sym} 900 900 0 1 {name=l84 lab=VDD}
T {drives the strobe buffer and EN gate} 820 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 900 0 0 {name=MPH2PC L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l85 lab=PH2_PSTACK}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l86 lab=JNB}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l87 lab=PHASE2}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l88 lab=VDD}
T {drives the strobe buffer and EN gate} 1160 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MSTIN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 870 0 1 {name=l89 lab=STROBEB}
C {devices/lab_pin.sym} 1540 900 0 0 {name=l90 lab=PHASE2}
C {devices/lab_pin.sym} 1580 930 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1580 900 0 1 {name=l92 lab=VSS}
T {drives the strobe buffer and the timeout gate} 1500 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 900 0 0 {name=MSTIP L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 870 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1880 900 0 0 {name=l94 lab=PHASE2}
C {devices/lab_pin.sym} 1920 930 0 1 {name=l95 lab=STROBEB}
C {devices/lab_pin.sym} 1920 900 0 1 {name=l96 lab=VDD}
T {drives the strobe buffer and the timeout gate} 1840 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1160 0 0 {name=MSTON L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l97 lab=STROBE}
C {devices/lab_pin.sym} 180 1160 0 0 {name=l98 lab=STROBEB}
C {devices/lab_pin.sym} 220 1190 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 220 1160 0 1 {name=l100 lab=VSS}
T {StrongARM clock devices, about 60 fF} 140 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1160 0 0 {name=MSTOP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1130 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l102 lab=STROBEB}
C {devices/lab_pin.sym} 560 1190 0 1 {name=l103 lab=STROBE}
C {devices/lab_pin.sym} 560 1160 0 1 {name=l104 lab=VDD}
T {StrongARM clock devices, about 60 fF} 480 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1160 0 0 {name=MWTNA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1130 0 1 {name=l105 lab=WAIT}
C {devices/lab_pin.sym} 860 1160 0 0 {name=l106 lab=STROBEB}
C {devices/lab_pin.sym} 900 1190 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 900 1160 0 1 {name=l108 lab=VSS}
T {logic node, light load} 820 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1160 0 0 {name=MWTNB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1130 0 1 {name=l109 lab=WAIT}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l110 lab=VALID}
C {devices/lab_pin.sym} 1240 1190 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1240 1160 0 1 {name=l112 lab=VSS}
T {logic node, light load} 1160 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1160 0 0 {name=MWTPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1130 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1540 1160 0 0 {name=l114 lab=STROBEB}
C {devices/lab_pin.sym} 1580 1190 0 1 {name=l115 lab=WAIT_PSTACK}
C {devices/lab_pin.sym} 1580 1160 0 1 {name=l116 lab=VDD}
T {logic node, light load} 1500 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1160 0 0 {name=MWTPB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1130 0 1 {name=l117 lab=WAIT_PSTACK}
C {devices/lab_pin.sym} 1880 1160 0 0 {name=l118 lab=VALID}
C {devices/lab_pin.sym} 1920 1190 0 1 {name=l119 lab=WAIT}
C {devices/lab_pin.sym} 1920 1160 0 1 {name=l120 lab=VDD}
T {logic node, light load} 1840 1210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1420 0 0 {name=MWBN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1390 0 1 {name=l121 lab=WAITB}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l122 lab=WAIT}
C {devices/lab_pin.sym} 220 1450 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 220 1420 0 1 {name=l124 lab=VSS}
T {on-resistance small against RT, so the MOS corner barely moves the timeout} 140 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 1420 0 0 {name=MWBP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1390 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 520 1420 0 0 {name=l126 lab=WAIT}
C {devices/lab_pin.sym} 560 1450 0 1 {name=l127 lab=WAITB}
C {devices/lab_pin.sym} 560 1420 0 1 {name=l128 lab=VDD}
T {on-resistance small against RT, so the MOS corner barely moves the timeout} 480 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1420 0 0 {name=MTRP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1390 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l130 lab=CLKB}
C {devices/lab_pin.sym} 900 1450 0 1 {name=l131 lab=TIMER}
C {devices/lab_pin.sym} 900 1420 0 1 {name=l132 lab=VDD}
T {recharges the timer in the high phase} 820 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1220 1420 0 0 {name=RT W=0.35 L=66 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 1390 0 0 {name=l133 lab=TIMER}
C {devices/lab_pin.sym} 1220 1450 0 1 {name=l134 lab=WAITB}
C {devices/lab_pin.sym} 1200 1420 0 0 {name=l135 lab=VSS}
T {ramps the timer only while no decision is there, so a normal cycle never trips it} 1160 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1420 0 0 {name=MCT L=6.5 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1390 0 1 {name=l136 lab=VSS}
C {devices/lab_pin.sym} 1540 1420 0 0 {name=l137 lab=TIMER}
C {devices/lab_pin.sym} 1580 1450 0 1 {name=l138 lab=VSS}
C {devices/lab_pin.sym} 1580 1420 0 1 {name=l139 lab=VSS}
T {gate capacitance of about 0.3 pF, which unlike a MIM does not follow the cap corner, so RC spreads less} 1500 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1420 0 0 {name=MTON L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1390 0 1 {name=l140 lab=TIMEOUT}
C {devices/lab_pin.sym} 1880 1420 0 0 {name=l141 lab=TIMER}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l143 lab=VSS}
T {strong against MTOP, so the timeout trips with the timer near 0.5 V} 1840 1470 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=MTOP L=2 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1650 0 1 {name=l144 lab=VDD}
C {devices/lab_pin.sym} 180 1680 0 0 {name=l145 lab=TIMER}
C {devices/lab_pin.sym} 220 1710 0 1 {name=l146 lab=TIMEOUT}
C {devices/lab_pin.sym} 220 1680 0 1 {name=l147 lab=VDD}
T {weak and long, so little current flows while the timer ramps} 140 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1680 0 0 {name=MENGNA L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1650 0 1 {name=l148 lab=ENABLEB}
C {devices/lab_pin.sym} 520 1680 0 0 {name=l149 lab=PHASE2}
C {devices/lab_pin.sym} 560 1710 0 1 {name=l150 lab=ENG_NSTACK}
C {devices/lab_pin.sym} 560 1680 0 1 {name=l151 lab=VSS}
T {logic node, light load} 480 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1680 0 0 {name=MENGNB L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1650 0 1 {name=l152 lab=ENG_NSTACK}
C {devices/lab_pin.sym} 860 1680 0 0 {name=l153 lab=VALID}
C {devices/lab_pin.sym} 900 1710 0 1 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 900 1680 0 1 {name=l155 lab=VSS}
T {logic node, light load} 820 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1680 0 0 {name=MENGNC L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1650 0 1 {name=l156 lab=ENG_NSTACK}
C {devices/lab_pin.sym} 1200 1680 0 0 {name=l157 lab=TIMEOUT}
C {devices/lab_pin.sym} 1240 1710 0 1 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1240 1680 0 1 {name=l159 lab=VSS}
T {logic node, light load} 1160 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1680 0 0 {name=MENGPA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1650 0 1 {name=l160 lab=VDD}
C {devices/lab_pin.sym} 1540 1680 0 0 {name=l161 lab=PHASE2}
C {devices/lab_pin.sym} 1580 1710 0 1 {name=l162 lab=ENABLEB}
C {devices/lab_pin.sym} 1580 1680 0 1 {name=l163 lab=VDD}
T {logic node, light load} 1500 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1680 0 0 {name=MENGPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1650 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 1880 1680 0 0 {name=l165 lab=VALID}
C {devices/lab_pin.sym} 1920 1710 0 1 {name=l166 lab=ENG_PSTACK}
C {devices/lab_pin.sym} 1920 1680 0 1 {name=l167 lab=VDD}
T {logic node, light load} 1840 1730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1940 0 0 {name=MENGPC L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1910 0 1 {name=l168 lab=ENG_PSTACK}
C {devices/lab_pin.sym} 180 1940 0 0 {name=l169 lab=TIMEOUT}
C {devices/lab_pin.sym} 220 1970 0 1 {name=l170 lab=ENABLEB}
C {devices/lab_pin.sym} 220 1940 0 1 {name=l171 lab=VDD}
T {logic node, light load} 140 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 1940 0 0 {name=MENN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 1910 0 1 {name=l172 lab=EN}
C {devices/lab_pin.sym} 520 1940 0 0 {name=l173 lab=ENABLEB}
C {devices/lab_pin.sym} 560 1970 0 1 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 560 1940 0 1 {name=l175 lab=VSS}
T {drives the P2 gate} 480 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1940 0 0 {name=MENP L=0.15 W=2.1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1910 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 860 1940 0 0 {name=l177 lab=ENABLEB}
C {devices/lab_pin.sym} 900 1970 0 1 {name=l178 lab=EN}
C {devices/lab_pin.sym} 900 1940 0 1 {name=l179 lab=VDD}
T {drives the P2 gate} 820 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 1940 0 0 {name=MEHNA L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1910 0 1 {name=l180 lab=ENHI}
C {devices/lab_pin.sym} 1200 1940 0 0 {name=l181 lab=CLK}
C {devices/lab_pin.sym} 1240 1970 0 1 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 1240 1940 0 1 {name=l183 lab=VSS}
T {CLK opens the latch switches directly, ahead of ENABLEB} 1160 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1940 0 0 {name=MEHNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1910 0 1 {name=l184 lab=ENHI}
C {devices/lab_pin.sym} 1540 1940 0 0 {name=l185 lab=ENABLEB}
C {devices/lab_pin.sym} 1580 1970 0 1 {name=l186 lab=VSS}
C {devices/lab_pin.sym} 1580 1940 0 1 {name=l187 lab=VSS}
T {eight latch NMOS gates and wire} 1500 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1940 0 0 {name=MEHNC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1910 0 1 {name=l188 lab=ENHI}
C {devices/lab_pin.sym} 1880 1940 0 0 {name=l189 lab=DB}
C {devices/lab_pin.sym} 1920 1970 0 1 {name=l190 lab=VSS}
C {devices/lab_pin.sym} 1920 1940 0 1 {name=l191 lab=VSS}
T {eight latch NMOS gates and wire} 1840 1990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2200 0 0 {name=MEHPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2170 0 1 {name=l192 lab=VDD}
C {devices/lab_pin.sym} 180 2200 0 0 {name=l193 lab=DB}
C {devices/lab_pin.sym} 220 2230 0 1 {name=l194 lab=ENHI_PSTACK0}
C {devices/lab_pin.sym} 220 2200 0 1 {name=l195 lab=VDD}
T {eight latch NMOS gates and wire} 140 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 2200 0 0 {name=MEHPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2170 0 1 {name=l196 lab=ENHI_PSTACK0}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l197 lab=ENABLEB}
C {devices/lab_pin.sym} 560 2230 0 1 {name=l198 lab=ENHI_PSTACK1}
C {devices/lab_pin.sym} 560 2200 0 1 {name=l199 lab=VDD}
T {eight latch NMOS gates and wire} 480 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2200 0 0 {name=MEHPC L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2170 0 1 {name=l200 lab=ENHI_PSTACK1}
C {devices/lab_pin.sym} 860 2200 0 0 {name=l201 lab=CLK}
C {devices/lab_pin.sym} 900 2230 0 1 {name=l202 lab=ENHI}
C {devices/lab_pin.sym} 900 2200 0 1 {name=l203 lab=VDD}
T {eight latch NMOS gates and wire} 820 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2200 0 0 {name=MEHBN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2170 0 1 {name=l204 lab=ENHIB}
C {devices/lab_pin.sym} 1200 2200 0 0 {name=l205 lab=ENHI}
C {devices/lab_pin.sym} 1240 2230 0 1 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1240 2200 0 1 {name=l207 lab=VSS}
T {eight latch PMOS gates and wire} 1160 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2200 0 0 {name=MEHBP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2170 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 1540 2200 0 0 {name=l209 lab=ENHI}
C {devices/lab_pin.sym} 1580 2230 0 1 {name=l210 lab=ENHIB}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l211 lab=VDD}
T {eight latch PMOS gates and wire} 1500 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2200 0 0 {name=MELNA L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2170 0 1 {name=l212 lab=ENLO}
C {devices/lab_pin.sym} 1880 2200 0 0 {name=l213 lab=CLK}
C {devices/lab_pin.sym} 1920 2230 0 1 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 1920 2200 0 1 {name=l215 lab=VSS}
T {CLK opens the latch switches directly, ahead of ENABLEB} 1840 2250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=MELNB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2430 0 1 {name=l216 lab=ENLO}
C {devices/lab_pin.sym} 180 2460 0 0 {name=l217 lab=ENABLEB}
C {devices/lab_pin.sym} 220 2490 0 1 {name=l218 lab=VSS}
C {devices/lab_pin.sym} 220 2460 0 1 {name=l219 lab=VSS}
T {eight latch NMOS gates and wire} 140 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2460 0 0 {name=MELNC L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2430 0 1 {name=l220 lab=ENLO}
C {devices/lab_pin.sym} 520 2460 0 0 {name=l221 lab=D}
C {devices/lab_pin.sym} 560 2490 0 1 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 560 2460 0 1 {name=l223 lab=VSS}
T {eight latch NMOS gates and wire} 480 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2460 0 0 {name=MELPA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2430 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 860 2460 0 0 {name=l225 lab=D}
C {devices/lab_pin.sym} 900 2490 0 1 {name=l226 lab=ENLO_PSTACK0}
C {devices/lab_pin.sym} 900 2460 0 1 {name=l227 lab=VDD}
T {eight latch NMOS gates and wire} 820 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 2460 0 0 {name=MELPB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2430 0 1 {name=l228 lab=ENLO_PSTACK0}
C {devices/lab_pin.sym} 1200 2460 0 0 {name=l229 lab=ENABLEB}
C {devices/lab_pin.sym} 1240 2490 0 1 {name=l230 lab=ENLO_PSTACK1}
C {devices/lab_pin.sym} 1240 2460 0 1 {name=l231 lab=VDD}
T {eight latch NMOS gates and wire} 1160 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2460 0 0 {name=MELPC L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2430 0 1 {name=l232 lab=ENLO_PSTACK1}
C {devices/lab_pin.sym} 1540 2460 0 0 {name=l233 lab=CLK}
C {devices/lab_pin.sym} 1580 2490 0 1 {name=l234 lab=ENLO}
C {devices/lab_pin.sym} 1580 2460 0 1 {name=l235 lab=VDD}
T {eight latch NMOS gates and wire} 1500 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2460 0 0 {name=MELBN L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2430 0 1 {name=l236 lab=ENLOB}
C {devices/lab_pin.sym} 1880 2460 0 0 {name=l237 lab=ENLO}
C {devices/lab_pin.sym} 1920 2490 0 1 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 1920 2460 0 1 {name=l239 lab=VSS}
T {eight latch PMOS gates and wire} 1840 2510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2720 0 0 {name=MELBP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2690 0 1 {name=l240 lab=VDD}
C {devices/lab_pin.sym} 180 2720 0 0 {name=l241 lab=ENLO}
C {devices/lab_pin.sym} 220 2750 0 1 {name=l242 lab=ENLOB}
C {devices/lab_pin.sym} 220 2720 0 1 {name=l243 lab=VDD}
T {eight latch PMOS gates and wire} 140 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2720 0 0 {name=MP2BNA L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2690 0 1 {name=l244 lab=P2B}
C {devices/lab_pin.sym} 520 2720 0 0 {name=l245 lab=JOIN}
C {devices/lab_pin.sym} 560 2750 0 1 {name=l246 lab=VSS}
C {devices/lab_pin.sym} 560 2720 0 1 {name=l247 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 480 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2720 0 0 {name=MP2BNB L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2690 0 1 {name=l248 lab=P2B}
C {devices/lab_pin.sym} 860 2720 0 0 {name=l249 lab=LOOP}
C {devices/lab_pin.sym} 900 2750 0 1 {name=l250 lab=P2B_NSTACK}
C {devices/lab_pin.sym} 900 2720 0 1 {name=l251 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 820 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2720 0 0 {name=MP2BNC L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2690 0 1 {name=l252 lab=P2B_NSTACK}
C {devices/lab_pin.sym} 1200 2720 0 0 {name=l253 lab=EN}
C {devices/lab_pin.sym} 1240 2750 0 1 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1240 2720 0 1 {name=l255 lab=VSS}
T {four Cr switch PMOS gates and wire, about 60 fF} 1160 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2720 0 0 {name=MP2BPA L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2690 0 1 {name=l256 lab=VDD}
C {devices/lab_pin.sym} 1540 2720 0 0 {name=l257 lab=JOIN}
C {devices/lab_pin.sym} 1580 2750 0 1 {name=l258 lab=P2B_PSTACK}
C {devices/lab_pin.sym} 1580 2720 0 1 {name=l259 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 1500 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2720 0 0 {name=MP2BPB L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2690 0 1 {name=l260 lab=P2B_PSTACK}
C {devices/lab_pin.sym} 1880 2720 0 0 {name=l261 lab=LOOP}
C {devices/lab_pin.sym} 1920 2750 0 1 {name=l262 lab=P2B}
C {devices/lab_pin.sym} 1920 2720 0 1 {name=l263 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 1840 2770 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2980 0 0 {name=MP2BPC L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2950 0 1 {name=l264 lab=P2B_PSTACK}
C {devices/lab_pin.sym} 180 2980 0 0 {name=l265 lab=EN}
C {devices/lab_pin.sym} 220 3010 0 1 {name=l266 lab=P2B}
C {devices/lab_pin.sym} 220 2980 0 1 {name=l267 lab=VDD}
T {four Cr switch PMOS gates and wire, about 60 fF} 140 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 2980 0 0 {name=MP2N L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 2950 0 1 {name=l268 lab=P2}
C {devices/lab_pin.sym} 520 2980 0 0 {name=l269 lab=P2B}
C {devices/lab_pin.sym} 560 3010 0 1 {name=l270 lab=VSS}
C {devices/lab_pin.sym} 560 2980 0 1 {name=l271 lab=VSS}
T {four Cr switch NMOS gates and wire, about 40 fF} 480 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2980 0 0 {name=MP2P L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2950 0 1 {name=l272 lab=VDD}
C {devices/lab_pin.sym} 860 2980 0 0 {name=l273 lab=P2B}
C {devices/lab_pin.sym} 900 3010 0 1 {name=l274 lab=P2}
C {devices/lab_pin.sym} 900 2980 0 1 {name=l275 lab=VDD}
T {four Cr switch NMOS gates and wire, about 40 fF} 820 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 2980 0 0 {name=MJNBN L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 2950 0 1 {name=l276 lab=JNB}
C {devices/lab_pin.sym} 1200 2980 0 0 {name=l277 lab=JOIN}
C {devices/lab_pin.sym} 1240 3010 0 1 {name=l278 lab=VSS}
C {devices/lab_pin.sym} 1240 2980 0 1 {name=l279 lab=VSS}
T {join switch PMOS gates, about 100 fF} 1160 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 2980 0 0 {name=MJNBP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 2950 0 1 {name=l280 lab=VDD}
C {devices/lab_pin.sym} 1540 2980 0 0 {name=l281 lab=JOIN}
C {devices/lab_pin.sym} 1580 3010 0 1 {name=l282 lab=JNB}
C {devices/lab_pin.sym} 1580 2980 0 1 {name=l283 lab=VDD}
T {join switch PMOS gates, about 100 fF} 1500 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 2980 0 0 {name=MJNN L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2950 0 1 {name=l284 lab=JN}
C {devices/lab_pin.sym} 1880 2980 0 0 {name=l285 lab=JNB}
C {devices/lab_pin.sym} 1920 3010 0 1 {name=l286 lab=VSS}
C {devices/lab_pin.sym} 1920 2980 0 1 {name=l287 lab=VSS}
T {join switch NMOS gates, about 40 fF} 1840 3030 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3240 0 0 {name=MJNP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3210 0 1 {name=l288 lab=VDD}
C {devices/lab_pin.sym} 180 3240 0 0 {name=l289 lab=JNB}
C {devices/lab_pin.sym} 220 3270 0 1 {name=l290 lab=JN}
C {devices/lab_pin.sym} 220 3240 0 1 {name=l291 lab=VDD}
T {join switch NMOS gates, about 40 fF} 140 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3240 0 0 {name=MJDN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 3210 0 1 {name=l292 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 520 3240 0 0 {name=l293 lab=JN}
C {devices/lab_pin.sym} 560 3270 0 1 {name=l294 lab=VSS}
C {devices/lab_pin.sym} 560 3240 0 1 {name=l295 lab=VSS}
T {logic node, light load} 480 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 3240 0 0 {name=MJDP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3210 0 1 {name=l296 lab=VDD}
C {devices/lab_pin.sym} 860 3240 0 0 {name=l297 lab=JN}
C {devices/lab_pin.sym} 900 3270 0 1 {name=l298 lab=JOIN_DELAY}
C {devices/lab_pin.sym} 900 3240 0 1 {name=l299 lab=VDD}
T {logic node, light load} 820 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3240 0 0 {name=MRSBN L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 3210 0 1 {name=l300 lab=RSTB}
C {devices/lab_pin.sym} 1200 3240 0 0 {name=l301 lab=SAMPLE}
C {devices/lab_pin.sym} 1240 3270 0 1 {name=l302 lab=VSS}
C {devices/lab_pin.sym} 1240 3240 0 1 {name=l303 lab=VSS}
T {reset switch PMOS gates, eight selectors and wire, about 150 fF} 1160 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3240 0 0 {name=MRSBP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3210 0 1 {name=l304 lab=VDD}
C {devices/lab_pin.sym} 1540 3240 0 0 {name=l305 lab=SAMPLE}
C {devices/lab_pin.sym} 1580 3270 0 1 {name=l306 lab=RSTB}
C {devices/lab_pin.sym} 1580 3240 0 1 {name=l307 lab=VDD}
T {reset switch PMOS gates, eight selectors and wire, about 150 fF} 1500 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3240 0 0 {name=MRSN L=0.15 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3210 0 1 {name=l308 lab=RST}
C {devices/lab_pin.sym} 1880 3240 0 0 {name=l309 lab=RSTB}
C {devices/lab_pin.sym} 1920 3270 0 1 {name=l310 lab=VSS}
C {devices/lab_pin.sym} 1920 3240 0 1 {name=l311 lab=VSS}
T {reset switch NMOS gates, eight selectors and wire, about 70 fF} 1840 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3500 0 0 {name=MRSP L=0.15 W=3.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3470 0 1 {name=l312 lab=VDD}
C {devices/lab_pin.sym} 180 3500 0 0 {name=l313 lab=RSTB}
C {devices/lab_pin.sym} 220 3530 0 1 {name=l314 lab=RST}
C {devices/lab_pin.sym} 220 3500 0 1 {name=l315 lab=VDD}
T {reset switch NMOS gates, eight selectors and wire, about 70 fF} 140 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 3500 0 0 {name=MSDN L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 3470 0 1 {name=l316 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 520 3500 0 0 {name=l317 lab=RSTB}
C {devices/lab_pin.sym} 560 3530 0 1 {name=l318 lab=VSS}
C {devices/lab_pin.sym} 560 3500 0 1 {name=l319 lab=VSS}
T {long, so the input switches close after the reset and reference ones open} 480 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 3500 0 0 {name=MSDP L=1 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3470 0 1 {name=l320 lab=VDD}
C {devices/lab_pin.sym} 860 3500 0 0 {name=l321 lab=RSTB}
C {devices/lab_pin.sym} 900 3530 0 1 {name=l322 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 900 3500 0 1 {name=l323 lab=VDD}
T {long, so the input switches close after the reset and reference ones open} 820 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 3500 0 0 {name=MSMBN L=0.15 W=3.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 3470 0 1 {name=l324 lab=SMPB}
C {devices/lab_pin.sym} 1200 3500 0 0 {name=l325 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 1240 3530 0 1 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 1240 3500 0 1 {name=l327 lab=VSS}
T {input switch PMOS gates of eight selectors, about 250 fF} 1160 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 3500 0 0 {name=MSMBP L=0.15 W=8.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 3470 0 1 {name=l328 lab=VDD}
C {devices/lab_pin.sym} 1540 3500 0 0 {name=l329 lab=SAMPLE_LATE}
C {devices/lab_pin.sym} 1580 3530 0 1 {name=l330 lab=SMPB}
C {devices/lab_pin.sym} 1580 3500 0 1 {name=l331 lab=VDD}
T {input switch PMOS gates of eight selectors, about 250 fF} 1500 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3500 0 0 {name=MSMN L=0.15 W=2.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3470 0 1 {name=l332 lab=SMP}
C {devices/lab_pin.sym} 1880 3500 0 0 {name=l333 lab=SMPB}
C {devices/lab_pin.sym} 1920 3530 0 1 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 1920 3500 0 1 {name=l335 lab=VSS}
T {input switch NMOS gates of eight selectors, about 150 fF} 1840 3550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3760 0 0 {name=MSMP L=0.15 W=5.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3730 0 1 {name=l336 lab=VDD}
C {devices/lab_pin.sym} 180 3760 0 0 {name=l337 lab=SMPB}
C {devices/lab_pin.sym} 220 3790 0 1 {name=l338 lab=SMP}
C {devices/lab_pin.sym} 220 3760 0 1 {name=l339 lab=VDD}
T {input switch NMOS gates of eight selectors, about 150 fF} 140 3810 0 0 0.15 0.15 {}
