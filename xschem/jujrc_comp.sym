v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------
* jujrc_comp.sym  symbol of the ramp comparator
* ----------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vdd dir=inout}
L 4 -120 -140 -100 -140 {}
T {vdd} -95 -145 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vss dir=inout}
L 4 -120 -100 -100 -100 {}
T {vss} -95 -105 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
L 4 -120 -60 -100 -60 {}
T {en} -95 -65 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbp dir=in}
L 4 -120 -20 -100 -20 {}
T {vbp} -95 -25 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=range dir=in}
L 4 -120 20 -100 20 {}
T {range} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=vref dir=in}
L 4 -120 60 -100 60 {}
T {vref} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=ramp dir=in}
L 4 -120 100 -100 100 {}
T {ramp} -95 95 0 0 0.15 0.15 {}
B 5 117.5 -2.5 122.5 2.5 {name=trip dir=out}
L 4 100 0 120 0 {}
T {trip} 95 -5 0 1 0.15 0.15 {}
T {@symname} 0 -200 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
