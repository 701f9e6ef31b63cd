v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -520 -440 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -520 -400 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -520 -360 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -520 -320 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -520 -280 0 0 {name=p5 lab=range}
C {devices/ipin.sym} -520 -240 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -520 -200 0 0 {name=p7 lab=ramp}
C {devices/opin.sym} -520 -160 0 0 {name=p8 lab=trip}
T {----------------------------------------------------------------
jujrc_comp.sch  continuous-time ramp comparator
----------------------------------------------------------------} -560 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -440 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -440 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -220 -410 0 1 {name=l2 lab=en_b}
C {devices/lab_pin.sym} -220 -470 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -220 -440 0 1 {name=l4 lab=vdd}
T {minimum, static input} -140 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 -260 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -260 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} -220 -290 0 1 {name=l6 lab=en_b}
C {devices/lab_pin.sym} -220 -230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -220 -260 0 1 {name=l8 lab=vss}
T {minimum, static input} -140 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -80 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 -80 0 0 {name=l9 lab=range}
C {devices/lab_pin.sym} -220 -50 0 1 {name=l10 lab=range_b}
C {devices/lab_pin.sym} -220 -110 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -220 -80 0 1 {name=l12 lab=vdd}
T {minimum, static input} -140 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 100 0 0 {name=MI4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -260 100 0 0 {name=l13 lab=range}
C {devices/lab_pin.sym} -220 70 0 1 {name=l14 lab=range_b}
C {devices/lab_pin.sym} -220 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -220 100 0 1 {name=l16 lab=vss}
T {minimum, static input} -140 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -440 0 0 {name=MT1 W=16 L=1.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -440 0 0 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 220 -410 0 1 {name=l18 lab=tail}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 220 -440 0 1 {name=l20 lab=vdd}
T {6.7 uA, low-range tail} 300 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MT2 W=42 L=1.2 nf=7 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l21 lab=vbp}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l22 lab=tail_leg}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l24 lab=vdd}
T {17.5 uA more in range 1} 300 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -80 0 0 {name=MS1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -80 0 0 {name=l25 lab=range_b}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l26 lab=tail}
C {devices/lab_pin.sym} 220 -110 0 1 {name=l27 lab=tail_leg}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l28 lab=vdd}
T {W=4: about 30 mV drop} 300 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=ME1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 100 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 220 130 0 1 {name=l30 lab=stage2}
C {devices/lab_pin.sym} 220 70 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 220 100 0 1 {name=l32 lab=vdd}
T {minimum, holds stage2 high} 300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=ME2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 280 0 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 220 250 0 1 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 220 310 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 280 0 1 {name=l36 lab=vss}
T {minimum, holds stage1 low} 300 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -440 0 0 {name=MP1 W=30 L=0.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -440 0 0 {name=l37 lab=ramp}
C {devices/lab_pin.sym} 660 -410 0 1 {name=l38 lab=mirror}
C {devices/lab_pin.sym} 660 -470 0 1 {name=l39 lab=tail}
C {devices/lab_pin.sym} 660 -440 0 1 {name=l40 lab=vdd}
T {WL=24 for matching} 740 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -260 0 0 {name=MP2 W=30 L=0.8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l41 lab=vref}
C {devices/lab_pin.sym} 660 -230 0 1 {name=l42 lab=stage1}
C {devices/lab_pin.sym} 660 -290 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 660 -260 0 1 {name=l44 lab=vdd}
T {WL=24 for matching} 740 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 -80 0 0 {name=MN1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 0 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 660 -110 0 1 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 660 -50 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l48 lab=vss}
T {L=1: matching, light gates} 740 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MN2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 100 0 0 {name=l49 lab=mirror}
C {devices/lab_pin.sym} 660 70 0 1 {name=l50 lab=stage1}
C {devices/lab_pin.sym} 660 130 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 660 100 0 1 {name=l52 lab=vss}
T {L=1: matching, light gates} 740 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -440 0 0 {name=ML1 W=2.4 L=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -440 0 0 {name=l53 lab=vbp}
C {devices/lab_pin.sym} 1100 -410 0 1 {name=l54 lab=stage2}
C {devices/lab_pin.sym} 1100 -470 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1100 -440 0 1 {name=l56 lab=vdd}
T {1 uA, low-range load} 1180 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -260 0 0 {name=ML2 W=7.2 L=1.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -260 0 0 {name=l57 lab=vbp}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l58 lab=load_leg}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1100 -260 0 1 {name=l60 lab=vdd}
T {3 uA more in range 1} 1180 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -80 0 0 {name=MS2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -80 0 0 {name=l61 lab=range_b}
C {devices/lab_pin.sym} 1100 -50 0 1 {name=l62 lab=stage2}
C {devices/lab_pin.sym} 1100 -110 0 1 {name=l63 lab=load_leg}
C {devices/lab_pin.sym} 1100 -80 0 1 {name=l64 lab=vdd}
T {minimum, light stage2 load} 1180 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MN3 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l65 lab=stage1}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l66 lab=stage2}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l68 lab=vss}
T {short, light stage1 load} 1180 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -440 0 0 {name=MI5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -440 0 0 {name=l69 lab=stage2}
C {devices/lab_pin.sym} 1540 -410 0 1 {name=l70 lab=trip}
C {devices/lab_pin.sym} 1540 -470 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1540 -440 0 1 {name=l72 lab=vdd}
T {strong pull-up, early switch} 1620 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 -260 0 0 {name=MI6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -260 0 0 {name=l73 lab=stage2}
C {devices/lab_pin.sym} 1540 -290 0 1 {name=l74 lab=trip}
C {devices/lab_pin.sym} 1540 -230 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1540 -260 0 1 {name=l76 lab=vss}
T {strong pull-up, early switch} 1620 -330 0 0 0.2 0.2 {}
