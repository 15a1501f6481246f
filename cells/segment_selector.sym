v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname SIZE=@SIZE"
template="name=x1 SIZE=3"
}
V {}
S {}
E {}
B 4 -80 -90 80 90 {fill=false}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VDD dir=inout}
L 4 -100 -70 -80 -70 {}
T {VDD} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VSS dir=inout}
L 4 -100 -50 -80 -50 {}
T {VSS} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VREFP dir=inout}
L 4 -100 -30 -80 -30 {}
T {VREFP} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VREFN dir=inout}
L 4 -100 -10 -80 -10 {}
T {VREFN} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INP dir=inout}
L 4 -100 10 -80 10 {}
T {INP} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=INN dir=inout}
L 4 -100 30 -80 30 {}
T {INN} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=LO dir=in}
L 4 -100 50 -80 50 {}
T {LO} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=HI dir=in}
L 4 -100 70 -80 70 {}
T {HI} -75 64 0 0 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=D dir=in}
L 4 80 -70 100 -70 {}
T {D} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=DB dir=in}
L 4 80 -50 100 -50 {}
T {DB} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=EN dir=in}
L 4 80 -30 100 -30 {}
T {EN} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ENB dir=in}
L 4 80 -10 100 -10 {}
T {ENB} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=SMP dir=in}
L 4 80 10 100 10 {}
T {SMP} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=SMPB dir=in}
L 4 80 30 100 30 {}
T {SMPB} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=BP dir=out}
L 4 80 50 100 50 {}
T {BP} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=BN dir=out}
L 4 80 70 100 70 {}
T {BN} 75 64 0 1 0.15 0.15 {}
T {@symname} 0 -120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
