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
jujrc_ramp.sym  switched-bias charging sources symbol
------------------------------------------------------------------} -120 -300 0 0 0.2 0.2 {}
L 4 -100 -150 100 -150 {}
L 4 100 -150 100 150 {}
L 4 100 150 -100 150 {}
L 4 -100 150 -100 -150 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=vdd dir=inout}
L 4 -120 -130 -100 -130 {}
T {vdd} -95 -135 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=vss dir=inout}
L 4 -120 -110 -100 -110 {}
T {vss} -95 -115 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=range dir=in}
L 4 -120 -90 -100 -90 {}
T {range} -95 -95 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vbpsw dir=in}
L 4 -120 -70 -100 -70 {}
T {vbpsw} -95 -75 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vbc dir=in}
L 4 -120 -50 -100 -50 {}
T {vbc} -95 -55 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=run_a dir=in}
L 4 -120 -30 -100 -30 {}
T {run_a} -95 -35 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=run_b dir=in}
L 4 -120 -10 -100 -10 {}
T {run_b} -95 -15 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=pu_a_n dir=in}
L 4 -120 10 -100 10 {}
T {pu_a_n} -95 5 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=pu_b_n dir=in}
L 4 -120 30 -100 30 {}
T {pu_b_n} -95 25 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=rst_a dir=in}
L 4 -120 50 -100 50 {}
T {rst_a} -95 45 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=rst_b dir=in}
L 4 -120 70 -100 70 {}
T {rst_b} -95 65 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=vbpsw_high dir=in}
L 4 -120 90 -100 90 {}
T {vbpsw_high} -95 85 0 0 0.15 0.15 {}
B 5 117.5 -112.5 122.5 -107.5 {name=ramp_a dir=out}
L 4 100 -110 120 -110 {}
T {ramp_a} 95 -115 0 1 0.15 0.15 {}
B 5 117.5 -72.5 122.5 -67.5 {name=ramp_b dir=out}
L 4 100 -70 120 -70 {}
T {ramp_b} 95 -75 0 1 0.15 0.15 {}
T {@symname} 0 -170 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 160 0 0 0.2 0.2 {hcenter=true}
