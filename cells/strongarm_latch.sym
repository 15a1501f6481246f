v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -60 80 60 {fill=false}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
L 4 -100 -40 -80 -40 {}
T {VDD} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
L 4 -100 -20 -80 -20 {}
T {VSS} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INP dir=in}
L 4 -100 0 -80 0 {}
T {INP} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
L 4 -100 20 -80 20 {}
T {INN} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=STROBE dir=in}
L 4 -100 40 -80 40 {}
T {STROBE} -75 34 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=D dir=out}
L 4 80 -40 100 -40 {}
T {D} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DB dir=out}
L 4 80 -20 100 -20 {}
T {DB} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VALID dir=out}
L 4 80 0 100 0 {}
T {VALID} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=EQB dir=out}
L 4 80 20 100 20 {}
T {EQB} 75 14 0 1 0.15 0.15 {}
T {@symname} 0 -90 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
