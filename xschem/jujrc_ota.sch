v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
jujrc_ota.sch  two-stage Miller OTA with own bias
----------------------------------------------------------------} -900 -700 0 0 0.3 0.3 {}
C {devices/iopin.sym} -820 -520 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -820 -490 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -820 -460 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -820 -430 0 0 {name=p4 lab=vdiv}
C {devices/ipin.sym} -820 -400 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -820 -370 0 0 {name=p6 lab=gate}
T {enable and power-down} -700 -400 0 0 0.3 0.3 {}
T {bias} -330 -400 0 0 0.3 0.3 {}
T {first stage} 160 -400 0 0 0.3 0.3 {}
T {second stage} 640 -400 0 0 0.3 0.3 {}
T {compensation} 1240 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -240 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -210 0 1 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -620 -240 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -580 -240 0 1 {name=l4 lab=vdd}
T {minimum, static} -660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -60 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -90 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -620 -60 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -60 0 1 {name=l8 lab=vss}
T {minimum, static} -660 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 160 0 0 {name=MD1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 130 0 1 {name=l9 lab=gate}
C {devices/lab_pin.sym} -620 160 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} -580 190 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} -580 160 0 1 {name=l12 lab=vss}
T {minimum, holds gate low} -660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -360 -240 0 0 {name=MB1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -340 -210 0 1 {name=l13 lab=pbias}
C {devices/lab_pin.sym} -380 -240 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} -340 -270 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} -340 -240 0 1 {name=l16 lab=vdd}
T {minimum, pbias to vdd} -420 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -240 0 0 {name=MB2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -210 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} -120 -240 0 0 {name=l18 lab=pbias}
C {devices/lab_pin.sym} -80 -270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -80 -240 0 1 {name=l20 lab=vdd}
T {unit 4/2 at 1 uA} -160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -60 0 0 {name=MB3 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l21 lab=pbias}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l22 lab=en}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l23 lab=stack1}
C {devices/lab_pin.sym} -80 -60 0 1 {name=l24 lab=vss}
T {3 x 0.5/20 set 1 uA} -160 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 80 0 0 {name=MB4 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 50 0 1 {name=l25 lab=stack1}
C {devices/lab_pin.sym} -120 80 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} -80 110 0 1 {name=l27 lab=stack2}
C {devices/lab_pin.sym} -80 80 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 220 0 0 {name=MB5 W=0.5 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 190 0 1 {name=l29 lab=stack2}
C {devices/lab_pin.sym} -120 220 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} -80 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -80 220 0 1 {name=l32 lab=vss}
T {W is 0.5 because the ss models give
W=0.42 L=20 a negative Pclm,
which stops the run.} -60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -240 0 0 {name=MT1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -210 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 160 -240 0 0 {name=l34 lab=pbias}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 200 -240 0 1 {name=l36 lab=vdd}
T {2 units, 2 uA tail} 120 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MT2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 380 -240 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 420 -240 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 180 -60 0 0 {name=M1 W=20 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l41 lab=stage1}
C {devices/lab_pin.sym} 160 -60 0 0 {name=l42 lab=vdiv}
C {devices/lab_pin.sym} 200 -90 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 200 -60 0 1 {name=l44 lab=vdd}
T {WL 100 for 1 mV sigma} 120 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=M2 W=20 L=5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l46 lab=fb}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l47 lab=tail}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l48 lab=vdd}
T {WL 100 for 1 mV sigma} 340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 160 0 0 {name=M4 W=2 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 130 0 1 {name=l49 lab=stage1}
C {devices/lab_pin.sym} 160 160 0 0 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 200 190 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 200 160 0 1 {name=l52 lab=vss}
T {2/6: gm under the pair, low flicker, pair still saturated at ff_hot} 120 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M3 W=2 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l53 lab=mirror}
C {devices/lab_pin.sym} 380 160 0 0 {name=l54 lab=mirror}
C {devices/lab_pin.sym} 420 190 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 160 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 -240 0 0 {name=ML1 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 -210 0 1 {name=l57 lab=gate}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l58 lab=pbias}
C {devices/lab_pin.sym} 700 -270 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l60 lab=vdd}
T {3 units, 3 uA} 620 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MS1 W=2 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 130 0 1 {name=l61 lab=gate}
C {devices/lab_pin.sym} 660 160 0 0 {name=l62 lab=stage1}
C {devices/lab_pin.sym} 700 190 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 700 160 0 1 {name=l64 lab=vss}
T {M3 density, no systematic offset} 620 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -240 0 0 {name=ML2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -210 0 1 {name=l65 lab=gate}
C {devices/lab_pin.sym} 860 -240 0 0 {name=l66 lab=pbias}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 900 -240 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 880 160 0 0 {name=MS2 W=2 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 130 0 1 {name=l69 lab=gate}
C {devices/lab_pin.sym} 860 160 0 0 {name=l70 lab=stage1}
C {devices/lab_pin.sym} 900 190 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 900 160 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -240 0 0 {name=ML3 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -210 0 1 {name=l73 lab=gate}
C {devices/lab_pin.sym} 1060 -240 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 160 0 0 {name=MS3 W=2 L=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l77 lab=gate}
C {devices/lab_pin.sym} 1060 160 0 0 {name=l78 lab=stage1}
C {devices/lab_pin.sym} 1100 190 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1100 160 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -220 0 0 {name=R1 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -250 0 1 {name=l81 lab=stage1}
C {devices/lab_pin.sym} 1300 -190 0 1 {name=l82 lab=miller}
C {devices/lab_pin.sym} 1280 -220 0 0 {name=l83 lab=vss}
T {18 k, about 1/gm of MS1-3} 1240 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -20 0 0 {name=C1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -50 0 1 {name=l84 lab=miller}
C {devices/lab_pin.sym} 1300 10 0 1 {name=l85 lab=gate}
T {1 pF sets loop UGF} 1240 -100 0 0 0.2 0.2 {}
T {bottom plate on gate} 1240 40 0 0 0.2 0.2 {}
T {wire estimate} 1500 -300 0 0 0.3 0.3 {}
C {devices/capa.sym} 1540 -220 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 1540 -250 0 1 {name=l86 lab=en_b}
C {devices/lab_pin.sym} 1540 -190 0 1 {name=l87 lab=vss}
C {devices/capa.sym} 1540 -110 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 1540 -140 0 1 {name=l88 lab=pbias}
C {devices/lab_pin.sym} 1540 -80 0 1 {name=l89 lab=vss}
C {devices/capa.sym} 1540 0 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l90 lab=tail}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l91 lab=vss}
C {devices/capa.sym} 1540 110 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 1540 80 0 1 {name=l92 lab=mirror}
C {devices/lab_pin.sym} 1540 140 0 1 {name=l93 lab=vss}
C {devices/capa.sym} 1540 220 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 1540 190 0 1 {name=l94 lab=stage1}
C {devices/lab_pin.sym} 1540 250 0 1 {name=l95 lab=vss}
