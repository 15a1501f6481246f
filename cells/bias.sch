v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tail bias: resistor-defined, no start-up state} 0 -120 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -60 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -30 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -200 0 0 0 {name=p3 lab=VBN}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=R1 W=0.35 L=300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 230 0 1 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 180 200 0 0 {name=l3 lab=VSS}
T {sets the reference current, (VDD - Vgs)/R} 140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l4 lab=VBN}
C {devices/lab_pin.sym} 440 200 0 0 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 480 230 0 1 {name=l6 lab=VSS}
C {devices/lab_pin.sym} 480 200 0 1 {name=l7 lab=VSS}
T {mirror reference, same L as the stage tails} 400 260 0 0 0.2 0.2 {}
