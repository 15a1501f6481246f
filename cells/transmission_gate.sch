v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param WN=1 WP=2}
E {}
T {Transmission gate} 0 -160 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -200 -70 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -200 -40 0 0 {name=p3 lab=EN}
C {devices/ipin.sym} -200 -10 0 0 {name=p4 lab=ENB}
C {devices/iopin.sym} -200 20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -200 50 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 0 {name=MN L=0.15 W=WN nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l1 lab=B}
C {devices/lab_pin.sym} 180 120 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 220 150 0 1 {name=l3 lab=A}
C {devices/lab_pin.sym} 220 120 0 1 {name=l4 lab=VSS}
T {width from the caller; low Vt so mid-rail signals pass at 1.7 V} 140 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 540 120 0 0 {name=MP L=0.35 W=WP nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 560 150 0 1 {name=l5 lab=B}
C {devices/lab_pin.sym} 520 120 0 0 {name=l6 lab=ENB}
C {devices/lab_pin.sym} 560 90 0 1 {name=l7 lab=A}
C {devices/lab_pin.sym} 560 120 0 1 {name=l8 lab=VDD}
T {width from the caller; L 0.35 is the low-Vt PMOS minimum} 480 170 0 0 0.15 0.15 {}
