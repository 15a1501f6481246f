v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param WPAIR=32 LPAIR=1 NFPAIR=8 WTAIL=32 NFTAIL=4 LLOAD=170 WCAP=3.1}
E {}
T {Resistor-loaded preamplifier stage} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 0 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 30 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -200 60 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -200 90 0 0 {name=p6 lab=EQB}
C {devices/opin.sym} -200 120 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -200 150 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=LPAIR W=WPAIR nf=NFPAIR mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=OUTN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=TAIL}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=VSS}
T {area WPAIR x LPAIR, 32 um2 in stages 1 and 2 for 0.85 mV offset sigma} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M2 L=LPAIR W=WPAIR nf=NFPAIR mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=VSS}
T {matched to M1} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M3 L=2 W=WTAIL nf=NFTAIL mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=VSS}
T {mirrors the bias diode, 4 uA per 8 um of WTAIL} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 980 200 0 0 {name=R1 W=1.41 L=LLOAD model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 170 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 980 230 0 1 {name=l14 lab=OUTP}
C {devices/lab_pin.sym} 960 200 0 0 {name=l15 lab=VSS}
T {LLOAD sets about 0.35 V of drop at the tail current} 920 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 200 0 0 {name=R2 W=1.41 L=LLOAD model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 170 0 0 {name=l16 lab=VDD}
C {devices/lab_pin.sym} 1240 230 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=VSS}
T {matched to R1} 1180 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l20 lab=OUTN}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l21 lab=EQB}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l22 lab=VDD}
T {shorts the outputs while VALID is high, so the stage settles from zero} 1440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 460 0 0 {name=C1 model=cap_mim_m3_1 W=WCAP L=WCAP MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 430 0 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 200 490 0 1 {name=l24 lab=OUTN}
T {WCAP across the outputs limits the noise bandwidth} 140 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 460 0 0 {name=C2 model=cap_mim_m3_1 W=WCAP L=WCAP MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 430 0 0 {name=l25 lab=OUTN}
C {devices/lab_pin.sym} 460 490 0 1 {name=l26 lab=OUTP}
T {mirror of C1 so the bottom plates balance} 400 520 0 0 0.2 0.2 {}
