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
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MS0 L=10 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=C0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {weight 1 as m = 1, L = 10 gives 0.1 uA a unit} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MS1 L=10 W=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=C1}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
T {weight 2 as m = 2, L = 10 gives 0.1 uA a unit} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MS2 L=10 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=C2}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
T {weight 4 as m = 4, L = 10 gives 0.1 uA a unit} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MS3 L=10 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=C3}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=VSS}
T {weight 8 as m = 8, L = 10 gives 0.1 uA a unit} 920 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MSF L=10 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=VSS}
T {fixed unit on OUTP, half a step, so code 8 is zero} 1180 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN0 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=TRIM0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l23 lab=C0}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=VSS}
T {steers to OUTN when the bit is set} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 460 0 0 {name=MP0 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 430 0 1 {name=l25 lab=C0}
C {devices/lab_pin.sym} 220 490 0 1 {name=l26 lab=OUTP}
C {devices/lab_pin.sym} 180 460 0 0 {name=l27 lab=TRIM0}
C {devices/lab_pin.sym} 220 460 0 1 {name=l28 lab=VDD}
T {steers to OUTP when the bit is clear} 140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 460 0 0 {name=MN1 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 430 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 440 460 0 0 {name=l30 lab=TRIM1}
C {devices/lab_pin.sym} 480 490 0 1 {name=l31 lab=C1}
C {devices/lab_pin.sym} 480 460 0 1 {name=l32 lab=VSS}
T {steers to OUTN when the bit is set} 400 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 460 0 0 {name=MP1 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 430 0 1 {name=l33 lab=C1}
C {devices/lab_pin.sym} 740 490 0 1 {name=l34 lab=OUTP}
C {devices/lab_pin.sym} 700 460 0 0 {name=l35 lab=TRIM1}
C {devices/lab_pin.sym} 740 460 0 1 {name=l36 lab=VDD}
T {steers to OUTP when the bit is clear} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 460 0 0 {name=MN2 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l37 lab=OUTN}
C {devices/lab_pin.sym} 960 460 0 0 {name=l38 lab=TRIM2}
C {devices/lab_pin.sym} 1000 490 0 1 {name=l39 lab=C2}
C {devices/lab_pin.sym} 1000 460 0 1 {name=l40 lab=VSS}
T {steers to OUTN when the bit is set} 920 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 460 0 0 {name=MP2 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l41 lab=C2}
C {devices/lab_pin.sym} 1260 490 0 1 {name=l42 lab=OUTP}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l43 lab=TRIM2}
C {devices/lab_pin.sym} 1260 460 0 1 {name=l44 lab=VDD}
T {steers to OUTP when the bit is clear} 1180 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 460 0 0 {name=MN3 L=0.5 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l45 lab=OUTN}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l46 lab=TRIM3}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l47 lab=C3}
C {devices/lab_pin.sym} 1520 460 0 1 {name=l48 lab=VSS}
T {steers to OUTN when the bit is set} 1440 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 720 0 0 {name=MP3 L=0.5 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 690 0 1 {name=l49 lab=C3}
C {devices/lab_pin.sym} 220 750 0 1 {name=l50 lab=OUTP}
C {devices/lab_pin.sym} 180 720 0 0 {name=l51 lab=TRIM3}
C {devices/lab_pin.sym} 220 720 0 1 {name=l52 lab=VDD}
T {steers to OUTP when the bit is clear} 140 780 0 0 0.2 0.2 {}
