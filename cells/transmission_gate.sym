v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname WN=@WN WP=@WP"
template="name=x1 WN=1 WP=2"
}
V {}
S {}
E {}
B 4 -80 -40 80 40 {fill=false}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=inout}
L 4 -100 -20 -80 -20 {}
T {A} -75 -26 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=B dir=inout}
L 4 -100 0 -80 0 {}
T {B} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=EN dir=in}
L 4 -100 20 -80 20 {}
T {EN} -75 14 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ENB dir=in}
L 4 80 -20 100 -20 {}
T {ENB} 75 -26 0 1 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDD dir=inout}
L 4 80 0 100 0 {}
T {VDD} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 14 0 1 0.15 0.15 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 45 0 0 0.2 0.2 {hcenter=true}
