v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input short switches} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=INP}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=INN}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -200 50 0 0 {name=p6 lab=SHORT}
C {devices/iopin.sym} -200 80 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -200 110 0 0 {name=p8 lab=OUTN}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MINVN L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l1 lab=SHORTB}
C {devices/lab_pin.sym} 180 120 0 0 {name=l2 lab=SHORT}
C {devices/lab_pin.sym} 220 150 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 120 0 1 {name=l4 lab=VSS}
T {complement of SHORT; only switches at frame start} 140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 120 0 0 {name=MINVP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 520 120 0 0 {name=l6 lab=SHORT}
C {devices/lab_pin.sym} 560 150 0 1 {name=l7 lab=SHORTB}
C {devices/lab_pin.sym} 560 120 0 1 {name=l8 lab=VDD}
T {twice the NMOS width for even edges} 480 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 120 0 0 {name=MSPN L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 860 120 0 0 {name=l10 lab=SHORTB}
C {devices/lab_pin.sym} 900 150 0 1 {name=l11 lab=INP}
C {devices/lab_pin.sym} 900 120 0 1 {name=l12 lab=VSS}
T {series switch as wide as the six input switches it feeds} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 120 0 0 {name=MSPP L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l13 lab=INP}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l14 lab=SHORT}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l16 lab=VDD}
T {carries the upper half of the input range} 1160 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=MSNN L=0.15 W=24 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 290 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 180 320 0 0 {name=l18 lab=SHORTB}
C {devices/lab_pin.sym} 220 350 0 1 {name=l19 lab=INN}
C {devices/lab_pin.sym} 220 320 0 1 {name=l20 lab=VSS}
T {series switch as wide as the six input switches it feeds} 140 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 320 0 0 {name=MSNP L=0.35 W=24 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 1 {name=l21 lab=INN}
C {devices/lab_pin.sym} 520 320 0 0 {name=l22 lab=SHORT}
C {devices/lab_pin.sym} 560 350 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} 560 320 0 1 {name=l24 lab=VDD}
T {carries the upper half of the input range} 480 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 320 0 0 {name=MCPN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 290 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 860 320 0 0 {name=l26 lab=SHORT}
C {devices/lab_pin.sym} 900 350 0 1 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 900 320 0 1 {name=l28 lab=VSS}
T {ties the plates to VCM; 8 cycles are hundreds of time constants} 820 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 320 0 0 {name=MCPP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 290 0 1 {name=l29 lab=VCM}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l30 lab=SHORTB}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l31 lab=OUTP}
C {devices/lab_pin.sym} 1240 320 0 1 {name=l32 lab=VDD}
T {L 0.35 is the low-Vt PMOS minimum} 1160 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 520 0 0 {name=MCNN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 490 0 1 {name=l33 lab=OUTN}
C {devices/lab_pin.sym} 180 520 0 0 {name=l34 lab=SHORT}
C {devices/lab_pin.sym} 220 550 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 220 520 0 1 {name=l36 lab=VSS}
T {ties the plates to VCM; 8 cycles are hundreds of time constants} 140 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 520 0 0 {name=MCNP L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 490 0 1 {name=l37 lab=VCM}
C {devices/lab_pin.sym} 520 520 0 0 {name=l38 lab=SHORTB}
C {devices/lab_pin.sym} 560 550 0 1 {name=l39 lab=OUTN}
C {devices/lab_pin.sym} 560 520 0 1 {name=l40 lab=VDD}
T {L 0.35 is the low-Vt PMOS minimum} 480 570 0 0 0.15 0.15 {}
C {devices/capa.sym} 200 740 0 0 {name=CW_SHORTB m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 710 0 1 {name=l41 lab=SHORTB}
C {devices/lab_pin.sym} 200 770 0 1 {name=l42 lab=VSS}
T {estimated wire load of SHORTB, which runs to both sides} 140 790 0 0 0.15 0.15 {}
