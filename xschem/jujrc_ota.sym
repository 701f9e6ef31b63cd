v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vdd dir=inout}
L 4 -100 -50 -80 -50 {}
T {vdd} -75 -55 0 0 0.15 0.15 {}
B 5 -102.5 -27.5 -97.5 -22.5 {name=vss dir=inout}
L 4 -100 -25 -80 -25 {}
T {vss} -75 -30 0 0 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=en dir=in}
L 4 -100 0 -80 0 {}
T {en} -75 -5 0 0 0.15 0.15 {}
B 5 -102.5 22.5 -97.5 27.5 {name=vdiv dir=in}
L 4 -100 25 -80 25 {}
T {vdiv} -75 20 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=fb dir=in}
L 4 -100 50 -80 50 {}
T {fb} -75 45 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=out}
L 4 80 0 100 0 {}
T {gate} 75 -5 0 1 0.15 0.15 {}
T {@symname} 0 -85 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 75 0 0 0.2 0.2 {hcenter=true}
