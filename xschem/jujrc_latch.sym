v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {--------------------------------------------------------
jujrc_latch.sym  phase latch and drivers
--------------------------------------------------------} -120 -260 0 0 0.2 0.2 {hide=instance}
L 4 -100 -160 100 -160 {}
L 4 100 -160 100 200 {}
L 4 100 200 -100 200 {}
L 4 -100 200 -100 -160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vdd dir=inout}
L 4 -120 -140 -100 -140 {}
T {vdd} -95 -145 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vss dir=inout}
L 4 -120 -100 -100 -100 {}
T {vss} -95 -105 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=en dir=in}
L 4 -120 -60 -100 -60 {}
T {en} -95 -65 0 0 0.15 0.15 {}
B 5 -122.5 97.5 -117.5 102.5 {name=range dir=in}
L 4 -120 100 -100 100 {}
T {range} -95 95 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vbp dir=in}
L 4 -120 -20 -100 -20 {}
T {vbp} -95 -25 0 0 0.15 0.15 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbc dir=in}
L 4 -120 140 -100 140 {}
T {vbc} -95 135 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=trip_a dir=in}
L 4 -120 20 -100 20 {}
T {trip_a} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=trip_b dir=in}
L 4 -120 60 -100 60 {}
T {trip_b} -95 55 0 0 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=run_a dir=out}
L 4 100 -140 120 -140 {}
T {run_a} 95 -145 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=run_b dir=out}
L 4 100 -100 120 -100 {}
T {run_b} 95 -105 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=pu_a_n dir=out}
L 4 100 -60 120 -60 {}
T {pu_a_n} 95 -65 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pu_b_n dir=out}
L 4 100 -20 120 -20 {}
T {pu_b_n} 95 -25 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=rst_a dir=out}
L 4 100 20 120 20 {}
T {rst_a} 95 15 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=rst_b dir=out}
L 4 100 60 120 60 {}
T {rst_b} 95 55 0 1 0.15 0.15 {}
B 5 117.5 97.5 122.5 102.5 {name=clk dir=out}
L 4 100 100 120 100 {}
T {clk} 95 95 0 1 0.15 0.15 {}
B 5 117.5 137.5 122.5 142.5 {name=core_en dir=out}
L 4 100 140 120 140 {}
T {core_en} 95 135 0 1 0.15 0.15 {}
B 5 117.5 177.5 122.5 182.5 {name=core_range dir=out}
L 4 100 180 120 180 {}
T {core_range} 95 175 0 1 0.15 0.15 {}
T {@symname} 0 -175 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 205 0 0 0.2 0.2 {hcenter=true}
