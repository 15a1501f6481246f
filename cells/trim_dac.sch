v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset trim: binary current steered between stage-1 loads} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=VBN}
C {devices/ipin.sym} -200 30 0 0 {name=p4 lab=TRIM0}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -200 90 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -200 120 0 0 {name=p7 lab=TRIM3}
C {devices/iopin.sym} -200 150 0 0 {name=p8 lab=OUTP}
C {devices/iopin.sym} -200 180 0 0 {name=p9 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MU0A L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=C0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {bit 0, one unit} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MU1A L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
T {bit 1, two units, each its own instance for its own mismatch} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MU1B L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=C1}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MU2A L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=C2}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
T {bit 2, four units} 920 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MU2B L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=C2}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MU2C L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 lab=C2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 460 0 0 {name=MU2D L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l25 lab=C2}
C {devices/lab_pin.sym} 180 460 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 220 490 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=MU3A L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 1 {name=l29 lab=C3}
C {devices/lab_pin.sym} 440 460 0 0 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 480 490 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 480 460 0 1 {name=l32 lab=VSS}
T {bit 3, eight units} 400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=MU3B L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l33 lab=C3}
C {devices/lab_pin.sym} 700 460 0 0 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 740 490 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 740 460 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 460 0 0 {name=MU3C L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l37 lab=C3}
C {devices/lab_pin.sym} 960 460 0 0 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1240 460 0 0 {name=MU3D L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l41 lab=C3}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l42 lab=VBN}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MU3E L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l45 lab=C3}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l46 lab=VBN}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MU3F L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l49 lab=C3}
C {devices/lab_pin.sym} 180 720 0 0 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 220 750 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 720 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 720 0 0 {name=MU3G L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 690 0 1 {name=l53 lab=C3}
C {devices/lab_pin.sym} 440 720 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 480 750 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 480 720 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=MU3H L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 690 0 1 {name=l57 lab=C3}
C {devices/lab_pin.sym} 700 720 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 740 750 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 740 720 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 720 0 0 {name=MUF L=10 W=2.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 690 0 1 {name=l61 lab=OUTP}
C {devices/lab_pin.sym} 960 720 0 0 {name=l62 lab=VBN}
C {devices/lab_pin.sym} 1000 750 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l64 lab=VSS}
T {fixed unit on OUTP, half a step, so code 8 is zero} 920 780 0 0 0.2 0.2 {}
T {units W = 2.3, L = 10: 0.3 uA each, a 1.25 mV step at the stage-1 gm of tt} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=MN0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1010 0 1 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l66 lab=TRIM0}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l67 lab=C0}
C {devices/lab_pin.sym} 220 1040 0 1 {name=l68 lab=VSS}
T {steers bit 0 to OUTN when set} 140 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1040 0 0 {name=MP0 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1010 0 1 {name=l69 lab=C0}
C {devices/lab_pin.sym} 440 1040 0 0 {name=l70 lab=TRIM0}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l71 lab=OUTP}
C {devices/lab_pin.sym} 480 1040 0 1 {name=l72 lab=VDD}
T {steers bit 0 to OUTP when clear; short and wide so that bit 3's 2 uA passes at ss, -20 C, where a 0.5 um device's |Vth| reaches 1.06 V on 1.26 V of drive} 400 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1040 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 1 {name=l73 lab=OUTN}
C {devices/lab_pin.sym} 700 1040 0 0 {name=l74 lab=TRIM1}
C {devices/lab_pin.sym} 740 1070 0 1 {name=l75 lab=C1}
C {devices/lab_pin.sym} 740 1040 0 1 {name=l76 lab=VSS}
T {steers bit 1 to OUTN when set} 660 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1040 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 1 {name=l77 lab=C1}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l78 lab=TRIM1}
C {devices/lab_pin.sym} 1000 1070 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 1000 1040 0 1 {name=l80 lab=VDD}
T {steers bit 1 to OUTP when clear} 920 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1040 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l81 lab=OUTN}
C {devices/lab_pin.sym} 1220 1040 0 0 {name=l82 lab=TRIM2}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l83 lab=C2}
C {devices/lab_pin.sym} 1260 1040 0 1 {name=l84 lab=VSS}
T {steers bit 2 to OUTN when set} 1180 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l85 lab=C2}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l86 lab=TRIM2}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l87 lab=OUTP}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l88 lab=VDD}
T {steers bit 2 to OUTP when clear} 1440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 1040 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1010 0 1 {name=l89 lab=OUTN}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l90 lab=TRIM3}
C {devices/lab_pin.sym} 1780 1070 0 1 {name=l91 lab=C3}
C {devices/lab_pin.sym} 1780 1040 0 1 {name=l92 lab=VSS}
T {steers bit 3 to OUTN when set} 1700 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 1040 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 1010 0 1 {name=l93 lab=C3}
C {devices/lab_pin.sym} 2000 1040 0 0 {name=l94 lab=TRIM3}
C {devices/lab_pin.sym} 2040 1070 0 1 {name=l95 lab=OUTP}
C {devices/lab_pin.sym} 2040 1040 0 1 {name=l96 lab=VDD}
T {steers bit 3 to OUTP when clear} 1960 1100 0 0 0.2 0.2 {}
