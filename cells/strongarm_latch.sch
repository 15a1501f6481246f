v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch with SR hold and completion flag} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 30 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=STROBE}
C {devices/opin.sym} -200 90 0 0 {name=p6 lab=D}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=DB}
C {devices/opin.sym} -200 150 0 0 {name=p8 lab=VALID}
C {devices/opin.sym} -200 180 0 0 {name=p9 lab=EQB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=TL}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=STROBE}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {weak clocked tail, so the pair integrates before the latch regenerates} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=TL}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
T {input pair, 1.2 um2, offset divided by the preamp gain} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=TL}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
T {matched to M2} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=OP}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=ON}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 lab=XP}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
T {regenerative pair} 920 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=ON}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=OP}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=XN}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
T {regenerative pair} 1180 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l22 lab=OP}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l23 lab=ON}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=VDD}
T {regenerative pair} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 220 490 0 1 {name=l26 lab=ON}
C {devices/lab_pin.sym} 180 460 0 0 {name=l27 lab=OP}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 lab=VDD}
T {regenerative pair} 140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 460 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 490 0 1 {name=l30 lab=OP}
C {devices/lab_pin.sym} 440 460 0 0 {name=l31 lab=STROBE}
C {devices/lab_pin.sym} 480 460 0 1 {name=l32 lab=VDD}
T {reset while STROBE is low} 400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 740 490 0 1 {name=l34 lab=ON}
C {devices/lab_pin.sym} 700 460 0 0 {name=l35 lab=STROBE}
C {devices/lab_pin.sym} 740 460 0 1 {name=l36 lab=VDD}
T {reset while STROBE is low} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 460 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l38 lab=XP}
C {devices/lab_pin.sym} 960 460 0 0 {name=l39 lab=STROBE}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l40 lab=VDD}
T {reset while STROBE is low} 920 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 460 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l42 lab=XN}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l43 lab=STROBE}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l44 lab=VDD}
T {reset while STROBE is low} 1180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MNS L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l45 lab=SET}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l46 lab=OP}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l48 lab=VSS}
T {set goes high when INP wins} 1440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MPS L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 220 750 0 1 {name=l50 lab=SET}
C {devices/lab_pin.sym} 180 720 0 0 {name=l51 lab=OP}
C {devices/lab_pin.sym} 220 720 0 1 {name=l52 lab=VDD}
T {set goes high when INP wins} 140 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 720 0 0 {name=MNR L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 690 0 1 {name=l53 lab=RESET}
C {devices/lab_pin.sym} 440 720 0 0 {name=l54 lab=ON}
C {devices/lab_pin.sym} 480 750 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 480 720 0 1 {name=l56 lab=VSS}
T {reset goes high when INN wins} 400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 720 0 0 {name=MPR L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 740 750 0 1 {name=l58 lab=RESET}
C {devices/lab_pin.sym} 700 720 0 0 {name=l59 lab=ON}
C {devices/lab_pin.sym} 740 720 0 1 {name=l60 lab=VDD}
T {reset goes high when INN wins} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 720 0 0 {name=MNQA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l61 lab=Q}
C {devices/lab_pin.sym} 960 720 0 0 {name=l62 lab=RESET}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l64 lab=VSS}
T {SR latch holds between strobes} 920 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 720 0 0 {name=MNQB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l65 lab=Q}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1260 720 0 1 {name=l68 lab=VSS}
T {SR latch holds between strobes} 1180 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=MPQA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l70 lab=QM}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l71 lab=RESET}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l72 lab=VDD}
T {SR latch holds between strobes} 1440 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 980 0 0 {name=MPQB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 950 0 1 {name=l73 lab=QM}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l74 lab=Q}
C {devices/lab_pin.sym} 180 980 0 0 {name=l75 lab=QB}
C {devices/lab_pin.sym} 220 980 0 1 {name=l76 lab=VDD}
T {SR latch holds between strobes} 140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 980 0 0 {name=MNQBA L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 950 0 1 {name=l77 lab=QB}
C {devices/lab_pin.sym} 440 980 0 0 {name=l78 lab=SET}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 480 980 0 1 {name=l80 lab=VSS}
T {SR latch holds between strobes} 400 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 980 0 0 {name=MNQBB L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 950 0 1 {name=l81 lab=QB}
C {devices/lab_pin.sym} 700 980 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 740 980 0 1 {name=l84 lab=VSS}
T {SR latch holds between strobes} 660 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 980 0 0 {name=MPQBA L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 950 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l86 lab=QBM}
C {devices/lab_pin.sym} 960 980 0 0 {name=l87 lab=SET}
C {devices/lab_pin.sym} 1000 980 0 1 {name=l88 lab=VDD}
T {SR latch holds between strobes} 920 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 980 0 0 {name=MPQBB L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 950 0 1 {name=l89 lab=QBM}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l91 lab=Q}
C {devices/lab_pin.sym} 1260 980 0 1 {name=l92 lab=VDD}
T {SR latch holds between strobes} 1180 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 980 0 0 {name=MND L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 950 0 1 {name=l93 lab=D}
C {devices/lab_pin.sym} 1480 980 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1520 980 0 1 {name=l96 lab=VSS}
T {drives the selectors} 1440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1240 0 0 {name=MPD L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1210 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 220 1270 0 1 {name=l98 lab=D}
C {devices/lab_pin.sym} 180 1240 0 0 {name=l99 lab=QB}
C {devices/lab_pin.sym} 220 1240 0 1 {name=l100 lab=VDD}
T {drives the selectors} 140 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1240 0 0 {name=MNDB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1210 0 1 {name=l101 lab=DB}
C {devices/lab_pin.sym} 440 1240 0 0 {name=l102 lab=Q}
C {devices/lab_pin.sym} 480 1270 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 480 1240 0 1 {name=l104 lab=VSS}
T {drives the selectors} 400 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1240 0 0 {name=MPDB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1210 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 740 1270 0 1 {name=l106 lab=DB}
C {devices/lab_pin.sym} 700 1240 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} 740 1240 0 1 {name=l108 lab=VDD}
T {drives the selectors} 660 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1240 0 0 {name=MNVSA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1210 0 1 {name=l109 lab=VSN}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l110 lab=SET}
C {devices/lab_pin.sym} 1000 1270 0 1 {name=l111 lab=VSM}
C {devices/lab_pin.sym} 1000 1240 0 1 {name=l112 lab=VSS}
T {valid only after D has moved} 920 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1240 0 0 {name=MNVSB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1210 0 1 {name=l113 lab=VSM}
C {devices/lab_pin.sym} 1220 1240 0 0 {name=l114 lab=D}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 1260 1240 0 1 {name=l116 lab=VSS}
T {valid only after D has moved} 1180 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1240 0 0 {name=MPVSA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1210 0 1 {name=l117 lab=VDD}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l118 lab=VSN}
C {devices/lab_pin.sym} 1480 1240 0 0 {name=l119 lab=SET}
C {devices/lab_pin.sym} 1520 1240 0 1 {name=l120 lab=VDD}
T {valid only after D has moved} 1440 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MPVSB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l122 lab=VSN}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l123 lab=D}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l124 lab=VDD}
T {valid only after D has moved} 140 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1500 0 0 {name=MNVRA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1470 0 1 {name=l125 lab=VRN}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l126 lab=RESET}
C {devices/lab_pin.sym} 480 1530 0 1 {name=l127 lab=VRM}
C {devices/lab_pin.sym} 480 1500 0 1 {name=l128 lab=VSS}
T {valid only after DB has moved} 400 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1500 0 0 {name=MNVRB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 1 {name=l129 lab=VRM}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l130 lab=DB}
C {devices/lab_pin.sym} 740 1530 0 1 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 740 1500 0 1 {name=l132 lab=VSS}
T {valid only after DB has moved} 660 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1500 0 0 {name=MPVRA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1000 1530 0 1 {name=l134 lab=VRN}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l135 lab=RESET}
C {devices/lab_pin.sym} 1000 1500 0 1 {name=l136 lab=VDD}
T {valid only after DB has moved} 920 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1500 0 0 {name=MPVRB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l138 lab=VRN}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l139 lab=DB}
C {devices/lab_pin.sym} 1260 1500 0 1 {name=l140 lab=VDD}
T {valid only after DB has moved} 1180 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MNVA L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l141 lab=VALID}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l142 lab=VSN}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l143 lab=VM}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l144 lab=VSS}
T {VALID low in reset} 1440 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1760 0 0 {name=MNVB L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1730 0 1 {name=l145 lab=VM}
C {devices/lab_pin.sym} 180 1760 0 0 {name=l146 lab=VRN}
C {devices/lab_pin.sym} 220 1790 0 1 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 220 1760 0 1 {name=l148 lab=VSS}
T {VALID low in reset} 140 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1760 0 0 {name=MPVA L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1730 0 1 {name=l149 lab=VDD}
C {devices/lab_pin.sym} 480 1790 0 1 {name=l150 lab=VALID}
C {devices/lab_pin.sym} 440 1760 0 0 {name=l151 lab=VSN}
C {devices/lab_pin.sym} 480 1760 0 1 {name=l152 lab=VDD}
T {VALID low in reset} 400 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1760 0 0 {name=MPVB L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1730 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 740 1790 0 1 {name=l154 lab=VALID}
C {devices/lab_pin.sym} 700 1760 0 0 {name=l155 lab=VRN}
C {devices/lab_pin.sym} 740 1760 0 1 {name=l156 lab=VDD}
T {VALID low in reset} 660 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1760 0 0 {name=MNEQ L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1730 0 1 {name=l157 lab=EQB}
C {devices/lab_pin.sym} 960 1760 0 0 {name=l158 lab=VALID}
C {devices/lab_pin.sym} 1000 1790 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1000 1760 0 1 {name=l160 lab=VSS}
T {preamplifier equalize, low while VALID is high} 920 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1760 0 0 {name=MPEQ L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l161 lab=VDD}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l162 lab=EQB}
C {devices/lab_pin.sym} 1220 1760 0 0 {name=l163 lab=VALID}
C {devices/lab_pin.sym} 1260 1760 0 1 {name=l164 lab=VDD}
T {preamplifier equalize, low while VALID is high} 1180 1820 0 0 0.2 0.2 {}
