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
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREFP dir=inout}
L 4 -100 -40 -80 -40 {}
T {VREFP} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREFN dir=inout}
L 4 -100 -20 -80 -20 {}
T {VREFN} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=inout}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=inout}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=LO dir=in}
L 4 -100 40 -80 40 {}
T {LO} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=HI dir=in}
L 4 -100 60 -80 60 {}
T {HI} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=ENHI dir=in}
L 4 -100 80 -80 80 {}
T {ENHI} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=ENHIB dir=in}
L 4 80 -80 100 -80 {}
T {ENHIB} 75 -86 0 1 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ENLO dir=in}
L 4 80 -60 100 -60 {}
T {ENLO} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=ENLOB dir=in}
L 4 80 -40 100 -40 {}
T {ENLOB} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=RST dir=in}
L 4 80 -20 100 -20 {}
T {RST} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=RSTB dir=in}
L 4 80 0 100 0 {}
T {RSTB} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=SMP dir=in}
L 4 80 20 100 20 {}
T {SMP} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=SMPB dir=in}
L 4 80 40 100 40 {}
T {SMPB} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=BP dir=out}
L 4 80 60 100 60 {}
T {BP} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=BN dir=out}
L 4 80 80 100 80 {}
T {BN} 75 74 0 1 0.15 0.15 {}
T {@symname} 0 -120 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 95 0 0 0.2 0.2 {hcenter=true}
