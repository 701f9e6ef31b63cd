v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {------------------------------------------------------------------
jujrc_vtoi.sym  voltage-to-current converter symbol
------------------------------------------------------------------} -120 -400 0 0 0.2 0.2 {}
L 4 -100 -280 100 -280 {}
L 4 100 -280 100 280 {}
L 4 100 280 -100 280 {}
L 4 -100 280 -100 -280 {}
B 5 -122.5 -262.5 -117.5 -257.5 {name=vdd dir=inout}
L 4 -120 -260 -100 -260 {}
T {vdd} -95 -265 0 0 0.15 0.15 {}
B 5 -122.5 257.5 -117.5 262.5 {name=vss dir=inout}
L 4 -120 260 -100 260 {}
T {vss} -95 255 0 0 0.15 0.15 {}
B 5 -122.5 -222.5 -117.5 -217.5 {name=en dir=in}
L 4 -120 -220 -100 -220 {}
T {en} -95 -225 0 0 0.15 0.15 {}
B 5 -122.5 -182.5 -117.5 -177.5 {name=range dir=in}
L 4 -120 -180 -100 -180 {}
T {range} -95 -185 0 0 0.15 0.15 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=vref dir=in}
L 4 -120 -140 -100 -140 {}
T {vref} -95 -145 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=gate dir=in}
L 4 -120 -100 -100 -100 {}
T {gate} -95 -105 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=fb dir=out}
L 4 100 -100 120 -100 {}
T {fb} 95 -105 0 1 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=vdiv dir=out}
L 4 100 -140 120 -140 {}
T {vdiv} 95 -145 0 1 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=trim4 dir=in}
L 4 -120 0 -100 0 {}
T {trim4} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=trim3 dir=in}
L 4 -120 40 -100 40 {}
T {trim3} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=trim2 dir=in}
L 4 -120 80 -100 80 {}
T {trim2} -95 75 0 0 0.15 0.15 {}
B 5 -122.5 117.5 -117.5 122.5 {name=trim1 dir=in}
L 4 -120 120 -100 120 {}
T {trim1} -95 115 0 0 0.15 0.15 {}
B 5 -122.5 157.5 -117.5 162.5 {name=trim0 dir=in}
L 4 -120 160 -100 160 {}
T {trim0} -95 155 0 0 0.15 0.15 {}
B 5 117.5 37.5 122.5 42.5 {name=vbp dir=out}
L 4 100 40 120 40 {}
T {vbp} 95 35 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=vbc dir=out}
L 4 100 80 120 80 {}
T {vbc} 95 75 0 1 0.15 0.15 {}
B 5 117.5 117.5 122.5 122.5 {name=vbpsw dir=out}
L 4 100 120 120 120 {}
T {vbpsw} 95 115 0 1 0.15 0.15 {}
B 5 117.5 157.5 122.5 162.5 {name=vbpsw_high dir=out}
L 4 100 160 120 160 {}
T {vbpsw_high} 95 155 0 1 0.15 0.15 {}
T {@symname} 0 -300 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 290 0 0 0.2 0.2 {hcenter=true}
