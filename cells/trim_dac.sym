v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -100 80 100 {fill=false}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
L 4 -100 -80 -80 -80 {}
T {VDD} -75 -86 0 0 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
L 4 -100 -60 -80 -60 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VBN dir=in}
L 4 -100 -40 -80 -40 {}
T {VBN} -75 -46 0 0 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM0 dir=in}
L 4 -100 -20 -80 -20 {}
T {TRIM0} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=in}
L 4 -100 0 -80 0 {}
T {TRIM1} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM2 dir=in}
L 4 -100 20 -80 20 {}
T {TRIM2} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM3 dir=in}
L 4 -100 40 -80 40 {}
T {TRIM3} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=OUTP dir=inout}
L 4 -100 60 -80 60 {}
T {OUTP} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=OUTN dir=inout}
L 4 -100 80 -80 80 {}
T {OUTN} -75 74 0 0 0.15 0.15 {}
T {@symname} 0 -130 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 105 0 0 0.2 0.2 {hcenter=true}
