v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param SIZE=3}
E {}
T {Segment selector} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=VREFP}
C {devices/iopin.sym} -200 -10 0 0 {name=p4 lab=VREFN}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=INP}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=INN}
C {devices/ipin.sym} -200 80 0 0 {name=p7 lab=LO}
C {devices/ipin.sym} -200 110 0 0 {name=p8 lab=HI}
C {devices/ipin.sym} -200 140 0 0 {name=p9 lab=ENHI}
C {devices/ipin.sym} -200 170 0 0 {name=p10 lab=ENHIB}
C {devices/ipin.sym} -200 200 0 0 {name=p11 lab=ENLO}
C {devices/ipin.sym} -200 230 0 0 {name=p12 lab=ENLOB}
C {devices/ipin.sym} -200 260 0 0 {name=p13 lab=RST}
C {devices/ipin.sym} -200 290 0 0 {name=p14 lab=RSTB}
C {devices/ipin.sym} -200 320 0 0 {name=p15 lab=SMP}
C {devices/ipin.sym} -200 350 0 0 {name=p16 lab=SMPB}
C {devices/opin.sym} -200 380 0 0 {name=p17 lab=BP}
C {devices/opin.sym} -200 410 0 0 {name=p18 lab=BN}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MHIN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l1 lab=BIT}
C {devices/lab_pin.sym} 180 120 0 0 {name=l2 lab=ENHI}
C {devices/lab_pin.sym} 220 150 0 1 {name=l3 lab=HI}
C {devices/lab_pin.sym} 220 120 0 1 {name=l4 lab=VSS}
T {takes HI on a decision of 1, in standard Vt so BIT holds for a cycle} 140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 120 0 0 {name=MHIP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 90 0 1 {name=l5 lab=HI}
C {devices/lab_pin.sym} 520 120 0 0 {name=l6 lab=ENHIB}
C {devices/lab_pin.sym} 560 150 0 1 {name=l7 lab=BIT}
C {devices/lab_pin.sym} 560 120 0 1 {name=l8 lab=VDD}
T {takes HI on a decision of 1, in standard Vt so BIT holds for a cycle} 480 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MLON L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 90 0 1 {name=l9 lab=BIT}
C {devices/lab_pin.sym} 860 120 0 0 {name=l10 lab=ENLO}
C {devices/lab_pin.sym} 900 150 0 1 {name=l11 lab=LO}
C {devices/lab_pin.sym} 900 120 0 1 {name=l12 lab=VSS}
T {takes LO on a decision of 0, in standard Vt so BIT holds for a cycle} 820 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 120 0 0 {name=MLOP L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 90 0 1 {name=l13 lab=LO}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l14 lab=ENLOB}
C {devices/lab_pin.sym} 1240 150 0 1 {name=l15 lab=BIT}
C {devices/lab_pin.sym} 1240 120 0 1 {name=l16 lab=VDD}
T {takes LO on a decision of 0, in standard Vt so BIT holds for a cycle} 1160 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 120 0 0 {name=MPPUA L=0.15 W=max(0.42,SIZE*0.075) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 90 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1540 120 0 0 {name=l18 lab=BIT}
C {devices/lab_pin.sym} 1580 150 0 1 {name=l19 lab=PGATE_P}
C {devices/lab_pin.sym} 1580 120 0 1 {name=l20 lab=VDD}
T {strong pull-up turns the VREFP switch off fast} 1500 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 120 0 0 {name=MPPUS L=0.15 W=max(1.26,SIZE*0.075) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 90 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1880 120 0 0 {name=l22 lab=RSTB}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l23 lab=PGATE_P}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l24 lab=VDD}
T {RSTB falls before SMPB, so the VREFP switch opens before the input one closes. At least 1.26 um, to overpower MPPD until SMP rises} 1840 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=MPPD L=1 W=max(0.42,SIZE*0.015) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 350 0 1 {name=l25 lab=PGATE_P}
C {devices/lab_pin.sym} 180 380 0 0 {name=l26 lab=BIT}
C {devices/lab_pin.sym} 220 410 0 1 {name=l27 lab=SMP}
C {devices/lab_pin.sym} 220 380 0 1 {name=l28 lab=VSS}
T {weak and long so the switch turns on after the VREFN one is off} 140 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 380 0 0 {name=MNPDA L=0.15 W=max(0.42,SIZE*0.03) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 350 0 1 {name=l29 lab=NGATE_P}
C {devices/lab_pin.sym} 520 380 0 0 {name=l30 lab=BIT}
C {devices/lab_pin.sym} 560 410 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 560 380 0 1 {name=l32 lab=VSS}
T {strong pull-down turns the VREFN switch off fast} 480 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 380 0 0 {name=MNPDS L=0.15 W=max(0.42,SIZE*0.03) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 350 0 1 {name=l33 lab=NGATE_P}
C {devices/lab_pin.sym} 860 380 0 0 {name=l34 lab=RST}
C {devices/lab_pin.sym} 900 410 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 900 380 0 1 {name=l36 lab=VSS}
T {RST rises before SMP, so the VREFN switch opens before the input one closes} 820 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1220 380 0 0 {name=MNPU L=1 W=max(0.42,SIZE*0.0375) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 350 0 1 {name=l37 lab=SMPB}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l38 lab=BIT}
C {devices/lab_pin.sym} 1240 410 0 1 {name=l39 lab=NGATE_P}
C {devices/lab_pin.sym} 1240 380 0 1 {name=l40 lab=VDD}
T {weak and long so the switch turns on after the VREFP one is off} 1160 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 380 0 0 {name=MPGNN L=1 W=max(0.42,SIZE*0.015) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l41 lab=PGATE_N}
C {devices/lab_pin.sym} 1540 380 0 0 {name=l42 lab=NGATE_P}
C {devices/lab_pin.sym} 1580 410 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1580 380 0 1 {name=l44 lab=VSS}
T {strong up, weak down: VREFP switch off fast, on slow} 1500 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 380 0 0 {name=MPGNP L=0.15 W=max(0.42,SIZE*0.075) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 350 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1880 380 0 0 {name=l46 lab=NGATE_P}
C {devices/lab_pin.sym} 1920 410 0 1 {name=l47 lab=PGATE_N}
C {devices/lab_pin.sym} 1920 380 0 1 {name=l48 lab=VDD}
T {strong up, weak down: VREFP switch off fast, on slow} 1840 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=MNGNN L=0.15 W=max(0.42,SIZE*0.03) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 610 0 1 {name=l49 lab=NGATE_N}
C {devices/lab_pin.sym} 180 640 0 0 {name=l50 lab=PGATE_P}
C {devices/lab_pin.sym} 220 670 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 220 640 0 1 {name=l52 lab=VSS}
T {strong down, weak up: VREFN switch off fast, on slow} 140 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 540 640 0 0 {name=MNGNP L=1 W=max(0.42,SIZE*0.0375) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 610 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 520 640 0 0 {name=l54 lab=PGATE_P}
C {devices/lab_pin.sym} 560 670 0 1 {name=l55 lab=NGATE_N}
C {devices/lab_pin.sym} 560 640 0 1 {name=l56 lab=VDD}
T {strong down, weak up: VREFN switch off fast, on slow} 480 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 640 0 0 {name=MBPP L=0.15 W=max(0.42,SIZE*0.6) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 610 0 1 {name=l57 lab=VREFP}
C {devices/lab_pin.sym} 860 640 0 0 {name=l58 lab=PGATE_P}
C {devices/lab_pin.sym} 900 670 0 1 {name=l59 lab=BP}
C {devices/lab_pin.sym} 900 640 0 1 {name=l60 lab=VDD}
T {0.6 um a unit: 280 ohm at ss for 48 units, near the 100 ohm reference source} 820 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1220 640 0 0 {name=MBPN L=0.15 W=max(0.42,SIZE*0.15) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 610 0 1 {name=l61 lab=BP}
C {devices/lab_pin.sym} 1200 640 0 0 {name=l62 lab=NGATE_P}
C {devices/lab_pin.sym} 1240 670 0 1 {name=l63 lab=VREFN}
C {devices/lab_pin.sym} 1240 640 0 1 {name=l64 lab=VSS}
T {0.15 um a unit: 240 ohm at ss for 48 units} 1160 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 640 0 0 {name=MBNP L=0.15 W=max(0.42,SIZE*0.6) nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l65 lab=VREFP}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l66 lab=PGATE_N}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l67 lab=BN}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l68 lab=VDD}
T {0.6 um a unit: 280 ohm at ss for 48 units, near the 100 ohm reference source} 1500 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 640 0 0 {name=MBNN L=0.15 W=max(0.42,SIZE*0.15) nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 610 0 1 {name=l69 lab=BN}
C {devices/lab_pin.sym} 1880 640 0 0 {name=l70 lab=NGATE_N}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l71 lab=VREFN}
C {devices/lab_pin.sym} 1920 640 0 1 {name=l72 lab=VSS}
T {0.15 um a unit: 240 ohm at ss for 48 units} 1840 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 900 0 0 {name=MIPN L=0.15 W=max(0.42,SIZE*0.25) nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l73 lab=BP}
C {devices/lab_pin.sym} 180 900 0 0 {name=l74 lab=SMP}
C {devices/lab_pin.sym} 220 930 0 1 {name=l75 lab=INP}
C {devices/lab_pin.sym} 220 900 0 1 {name=l76 lab=VSS}
T {0.25 um a unit: 5 ns with the segment at ss, mid-rail} 140 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 900 0 0 {name=MIPP L=0.35 W=max(0.42,SIZE*0.25) nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 870 0 1 {name=l77 lab=INP}
C {devices/lab_pin.sym} 520 900 0 0 {name=l78 lab=SMPB}
C {devices/lab_pin.sym} 560 930 0 1 {name=l79 lab=BP}
C {devices/lab_pin.sym} 560 900 0 1 {name=l80 lab=VDD}
T {0.25 um a unit: 5 ns with the segment at ss, mid-rail} 480 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 900 0 0 {name=MINN L=0.15 W=max(0.42,SIZE*0.25) nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 1 {name=l81 lab=BN}
C {devices/lab_pin.sym} 860 900 0 0 {name=l82 lab=SMP}
C {devices/lab_pin.sym} 900 930 0 1 {name=l83 lab=INN}
C {devices/lab_pin.sym} 900 900 0 1 {name=l84 lab=VSS}
T {0.25 um a unit: 5 ns with the segment at ss, mid-rail} 820 950 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 900 0 0 {name=MINP L=0.35 W=max(0.42,SIZE*0.25) nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1240 870 0 1 {name=l85 lab=INN}
C {devices/lab_pin.sym} 1200 900 0 0 {name=l86 lab=SMPB}
C {devices/lab_pin.sym} 1240 930 0 1 {name=l87 lab=BN}
C {devices/lab_pin.sym} 1240 900 0 1 {name=l88 lab=VDD}
T {0.25 um a unit: 5 ns with the segment at ss, mid-rail} 1160 950 0 0 0.15 0.15 {}
