v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WPAIR=@WPAIR LPAIR=@LPAIR NFPAIR=@NFPAIR WTAIL=@WTAIL NFTAIL=@NFTAIL LLOAD=@LLOAD WCAP=@WCAP"
template="name=x1 WPAIR=32 LPAIR=1 NFPAIR=8 WTAIL=32 NFTAIL=4 LLOAD=170 WCAP=3.1"
}
V {}
S {}
E {}
B 4 -80 -70 80 70 {fill=false}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
L 4 -100 -50 -80 -50 {}
T {VDD} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=VSS dir=inout}
L 4 -100 -30 -80 -30 {}
T {VSS} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=in}
L 4 -100 -10 -80 -10 {}
T {INP} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=INN dir=in}
L 4 -100 10 -80 10 {}
T {INN} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VBN dir=in}
L 4 -100 30 -80 30 {}
T {VBN} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=EQB dir=in}
L 4 -100 50 -80 50 {}
T {EQB} -75 44 0 0 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=OUTP dir=out}
L 4 80 -50 100 -50 {}
T {OUTP} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTN dir=out}
L 4 80 -30 100 -30 {}
T {OUTN} 75 -36 0 1 0.15 0.15 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
