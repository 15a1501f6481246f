v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -130 80 130 {fill=false}
B 5 -102.5 -112.5 -97.5 -107.5 {name=VDD dir=inout}
L 4 -100 -110 -80 -110 {}
T {VDD} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VSS dir=inout}
L 4 -100 -90 -80 -90 {}
T {VSS} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=CLK dir=in}
L 4 -100 -70 -80 -70 {}
T {CLK} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=SAMPLE dir=in}
L 4 -100 -50 -80 -50 {}
T {SAMPLE} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=JOIN dir=in}
L 4 -100 -30 -80 -30 {}
T {JOIN} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=LOOP dir=in}
L 4 -100 -10 -80 -10 {}
T {LOOP} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VALID dir=in}
L 4 -100 10 -80 10 {}
T {VALID} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=D dir=in}
L 4 -100 30 -80 30 {}
T {D} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=DB dir=in}
L 4 -100 50 -80 50 {}
T {DB} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=RST dir=out}
L 4 -100 70 -80 70 {}
T {RST} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=RSTB dir=out}
L 4 -100 90 -80 90 {}
T {RSTB} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=SMP dir=out}
L 4 -100 110 -80 110 {}
T {SMP} -75 104 0 0 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=SMPB dir=out}
L 4 80 -110 100 -110 {}
T {SMPB} 75 -116 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=JN dir=out}
L 4 80 -90 100 -90 {}
T {JN} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=JNB dir=out}
L 4 80 -70 100 -70 {}
T {JNB} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=P1 dir=out}
L 4 80 -50 100 -50 {}
T {P1} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=P1B dir=out}
L 4 80 -30 100 -30 {}
T {P1B} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=P2 dir=out}
L 4 80 -10 100 -10 {}
T {P2} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=P2B dir=out}
L 4 80 10 100 10 {}
T {P2B} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=STROBE dir=out}
L 4 80 30 100 30 {}
T {STROBE} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=ENHI dir=out}
L 4 80 50 100 50 {}
T {ENHI} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=ENHIB dir=out}
L 4 80 70 100 70 {}
T {ENHIB} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=ENLO dir=out}
L 4 80 90 100 90 {}
T {ENLO} 75 84 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=ENLOB dir=out}
L 4 80 110 100 110 {}
T {ENLOB} 75 104 0 1 0.15 0.15 {}
T {@symname} 0 -160 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 135 0 0 0.2 0.2 {hcenter=true}
