v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -150 80 150 {fill=false}
B 5 -102.5 -132.5 -97.5 -127.5 {name=N1P dir=inout}
L 4 -100 -130 -80 -130 {}
T {N1P} -75 -136 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=N1N dir=inout}
L 4 -100 -110 -80 -110 {}
T {N1N} -75 -116 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=N2P dir=inout}
L 4 -100 -90 -80 -90 {}
T {N2P} -75 -96 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=N2N dir=inout}
L 4 -100 -70 -80 -70 {}
T {N2N} -75 -76 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=N3P dir=inout}
L 4 -100 -50 -80 -50 {}
T {N3P} -75 -56 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=N3N dir=inout}
L 4 -100 -30 -80 -30 {}
T {N3N} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=R2P dir=inout}
L 4 -100 -10 -80 -10 {}
T {R2P} -75 -16 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=R2N dir=inout}
L 4 -100 10 -80 10 {}
T {R2N} -75 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=R3P dir=inout}
L 4 -100 30 -80 30 {}
T {R3P} -75 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=R3N dir=inout}
L 4 -100 50 -80 50 {}
T {R3N} -75 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=B0P dir=inout}
L 4 -100 70 -80 70 {}
T {B0P} -75 64 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=B1P dir=inout}
L 4 -100 90 -80 90 {}
T {B1P} -75 84 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=B2P dir=inout}
L 4 -100 110 -80 110 {}
T {B2P} -75 104 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=B3P dir=inout}
L 4 -100 130 -80 130 {}
T {B3P} -75 124 0 0 0.15 0.15 {}
B 5 97.5 -132.5 102.5 -127.5 {name=B4P dir=inout}
L 4 80 -130 100 -130 {}
T {B4P} 75 -136 0 1 0.15 0.15 {}
B 5 97.5 -112.5 102.5 -107.5 {name=B5P dir=inout}
L 4 80 -110 100 -110 {}
T {B5P} 75 -116 0 1 0.15 0.15 {}
B 5 97.5 -92.5 102.5 -87.5 {name=B6P dir=inout}
L 4 80 -90 100 -90 {}
T {B6P} 75 -96 0 1 0.15 0.15 {}
B 5 97.5 -72.5 102.5 -67.5 {name=B7P dir=inout}
L 4 80 -70 100 -70 {}
T {B7P} 75 -76 0 1 0.15 0.15 {}
B 5 97.5 -52.5 102.5 -47.5 {name=B0N dir=inout}
L 4 80 -50 100 -50 {}
T {B0N} 75 -56 0 1 0.15 0.15 {}
B 5 97.5 -32.5 102.5 -27.5 {name=B1N dir=inout}
L 4 80 -30 100 -30 {}
T {B1N} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=B2N dir=inout}
L 4 80 -10 100 -10 {}
T {B2N} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=B3N dir=inout}
L 4 80 10 100 10 {}
T {B3N} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=B4N dir=inout}
L 4 80 30 100 30 {}
T {B4N} 75 24 0 1 0.15 0.15 {}
B 5 97.5 47.5 102.5 52.5 {name=B5N dir=inout}
L 4 80 50 100 50 {}
T {B5N} 75 44 0 1 0.15 0.15 {}
B 5 97.5 67.5 102.5 72.5 {name=B6N dir=inout}
L 4 80 70 100 70 {}
T {B6N} 75 64 0 1 0.15 0.15 {}
B 5 97.5 87.5 102.5 92.5 {name=B7N dir=inout}
L 4 80 90 100 90 {}
T {B7N} 75 84 0 1 0.15 0.15 {}
B 5 97.5 107.5 102.5 112.5 {name=VSS dir=inout}
L 4 80 110 100 110 {}
T {VSS} 75 104 0 1 0.15 0.15 {}
T {@symname} 0 -180 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 155 0 0 0.2 0.2 {hcenter=true}
