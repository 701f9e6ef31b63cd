v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
jujrc_ramp.sch  switched-bias charging sources and ramp capacitors
------------------------------------------------------------------} -600 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -540 0 0 {name=p3 lab=range}
C {devices/ipin.sym} -600 -510 0 0 {name=p4 lab=vbpsw}
C {devices/ipin.sym} -600 -495 0 0 {name=p14 lab=vbpsw_high}
C {devices/ipin.sym} -600 -480 0 0 {name=p5 lab=vbc}
C {devices/ipin.sym} -600 -450 0 0 {name=p6 lab=run_a}
C {devices/ipin.sym} -600 -420 0 0 {name=p7 lab=run_b}
C {devices/ipin.sym} -600 -390 0 0 {name=p8 lab=pu_a_n}
C {devices/ipin.sym} -600 -360 0 0 {name=p9 lab=pu_b_n}
C {devices/ipin.sym} -600 -330 0 0 {name=p10 lab=rst_a}
C {devices/ipin.sym} -600 -300 0 0 {name=p11 lab=rst_b}
C {devices/opin.sym} -600 -270 0 0 {name=p12 lab=ramp_a}
C {devices/opin.sym} -600 -240 0 0 {name=p13 lab=ramp_b}
T {The idle source has its gate on vdd for the whole half period, so its
traps empty. Each gate has its own pass and pull-up switch, driven apart
by the latch, so vbpsw is never shorted to vdd.} -600 -180 0 0 0.2 0.2 {}


T {Half A} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mla[1:0] W=3 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l101 lab=na}
C {devices/lab_pin.sym} -20 0 0 0 {name=l102 lab=ga}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l104 lab=vdd}
T {low-range legs: 2 of the 8-unit diode, 5 uA; unit 3/3 in strong inversion for low noise} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=Mha[15:0] W=0.95 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 1 {name=l105 lab=na}
C {devices/lab_pin.sym} -20 150 0 0 {name=l106 lab=ha}
C {devices/lab_pin.sym} 20 120 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 150 0 1 {name=l108 lab=vdd}
T {high-range legs: short unit for little gate charge; 16 on the 16-unit diode and the low legs give 9} 60 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mca W=15 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 1 {name=l109 lab=ramp_a}
C {devices/lab_pin.sym} -20 300 0 0 {name=l110 lab=vbc}
C {devices/lab_pin.sym} 20 270 0 1 {name=l111 lab=na}
C {devices/lab_pin.sym} 20 300 0 1 {name=l112 lab=vdd}
T {short wide cascode: small node, weak inversion} 60 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=Mpa W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l113 lab=ga}
C {devices/lab_pin.sym} -20 450 0 0 {name=l114 lab=run_a}
C {devices/lab_pin.sym} 20 480 0 1 {name=l115 lab=vbpsw}
C {devices/lab_pin.sym} 20 450 0 1 {name=l116 lab=vss}
T {pass to vbpsw: 1 kOhm into 120 fF} 60 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mua W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l117 lab=ga}
C {devices/lab_pin.sym} -20 600 0 0 {name=l118 lab=pu_a_n}
C {devices/lab_pin.sym} 20 570 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l120 lab=vdd}
T {pull-up to the source rail} 60 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=Mqa W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 1 {name=l121 lab=qa}
C {devices/lab_pin.sym} -20 750 0 0 {name=l122 lab=run_a}
C {devices/lab_pin.sym} 20 780 0 1 {name=l123 lab=vbpsw_high}
C {devices/lab_pin.sym} 20 750 0 1 {name=l124 lab=vss}
T {pass, high legs, to their own diode} 60 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mka W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l125 lab=ha}
C {devices/lab_pin.sym} -20 900 0 0 {name=l126 lab=range}
C {devices/lab_pin.sym} 20 930 0 1 {name=l127 lab=qa}
C {devices/lab_pin.sym} 20 900 0 1 {name=l128 lab=vss}
T {range in series with the pass} 60 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=Mva W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1080 0 1 {name=l129 lab=ha}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l130 lab=pu_a_n}
C {devices/lab_pin.sym} 20 1020 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 20 1050 0 1 {name=l132 lab=vdd}
T {pull-up, high legs} 60 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mwa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l133 lab=ha}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l134 lab=range}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l136 lab=vdd}
T {holds high legs off in the low range} 60 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=Mra W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l137 lab=ramp_a}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l138 lab=rst_a}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l140 lab=vss}
T {reset: 250 Ohm into 2 pF} 60 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=Ca[3:0] W=15.65 L=15.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l141 lab=ramp_a}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l142 lab=vss}
T {four 15.65 um units in common centroid; with the drawn wiring the corners sit in the middle of the trim span} 60 1455 0 0 0.2 0.2 {}

T {Half B} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mlb[1:0] W=3 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l201 lab=nb}
C {devices/lab_pin.sym} 680 0 0 0 {name=l202 lab=gb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l204 lab=vdd}
T {low-range legs: 2 of the 8-unit diode, 5 uA; unit 3/3 in strong inversion for low noise} 760 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 150 0 0 {name=Mhb[15:0] W=0.95 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 180 0 1 {name=l205 lab=nb}
C {devices/lab_pin.sym} 680 150 0 0 {name=l206 lab=hb}
C {devices/lab_pin.sym} 720 120 0 1 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 720 150 0 1 {name=l208 lab=vdd}
T {high-range legs: short unit for little gate charge; 16 on the 16-unit diode and the low legs give 9} 760 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mcb W=15 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l209 lab=ramp_b}
C {devices/lab_pin.sym} 680 300 0 0 {name=l210 lab=vbc}
C {devices/lab_pin.sym} 720 270 0 1 {name=l211 lab=nb}
C {devices/lab_pin.sym} 720 300 0 1 {name=l212 lab=vdd}
T {short wide cascode: small node, weak inversion} 760 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=Mpb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l213 lab=gb}
C {devices/lab_pin.sym} 680 450 0 0 {name=l214 lab=run_b}
C {devices/lab_pin.sym} 720 480 0 1 {name=l215 lab=vbpsw}
C {devices/lab_pin.sym} 720 450 0 1 {name=l216 lab=vss}
T {pass to vbpsw: 1 kOhm into 120 fF} 760 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=Mub W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 630 0 1 {name=l217 lab=gb}
C {devices/lab_pin.sym} 680 600 0 0 {name=l218 lab=pu_b_n}
C {devices/lab_pin.sym} 720 570 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 720 600 0 1 {name=l220 lab=vdd}
T {pull-up to the source rail} 760 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=Mqb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 1 {name=l221 lab=qb}
C {devices/lab_pin.sym} 680 750 0 0 {name=l222 lab=run_b}
C {devices/lab_pin.sym} 720 780 0 1 {name=l223 lab=vbpsw_high}
C {devices/lab_pin.sym} 720 750 0 1 {name=l224 lab=vss}
T {pass, high legs, to their own diode} 760 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=Mkb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 870 0 1 {name=l225 lab=hb}
C {devices/lab_pin.sym} 680 900 0 0 {name=l226 lab=range}
C {devices/lab_pin.sym} 720 930 0 1 {name=l227 lab=qb}
C {devices/lab_pin.sym} 720 900 0 1 {name=l228 lab=vss}
T {range in series with the pass} 760 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1050 0 0 {name=Mvb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1080 0 1 {name=l229 lab=hb}
C {devices/lab_pin.sym} 680 1050 0 0 {name=l230 lab=pu_b_n}
C {devices/lab_pin.sym} 720 1020 0 1 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 720 1050 0 1 {name=l232 lab=vdd}
T {pull-up, high legs} 760 1005 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1200 0 0 {name=Mwb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l233 lab=hb}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l234 lab=range}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l236 lab=vdd}
T {holds high legs off in the low range} 760 1155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1350 0 0 {name=Mrb W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1320 0 1 {name=l237 lab=ramp_b}
C {devices/lab_pin.sym} 680 1350 0 0 {name=l238 lab=rst_b}
C {devices/lab_pin.sym} 720 1380 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 720 1350 0 1 {name=l240 lab=vss}
T {reset: 250 Ohm into 2 pF} 760 1305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1500 0 0 {name=Cb[3:0] W=15.65 L=15.65 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l241 lab=ramp_b}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l242 lab=vss}
T {four 15.65 um units in common centroid; with the drawn wiring the corners sit in the middle of the trim span} 760 1455 0 0 0.2 0.2 {}

T {Gate-bias diodes} 2100 -120 0 0 0.3 0.3 {}
T {Each range's legs copy a diode built of their own unit, so every ratio is a
count of identical devices. The nfet sinks that feed them are in jujrc_vtoi.} 2100 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Md[7:0] W=3 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l401 lab=vbpsw}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l402 lab=vbpsw}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l404 lab=vdd}
T {8 low-range units, 2.5 uA each; vbpsw stays 0.29 V above the sinks at ss_cold} 2160 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 150 0 0 {name=Mdh[15:0] W=0.95 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l405 lab=dh}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l406 lab=vbpsw_high}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l407 lab=vdd}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l408 lab=vdd}
T {16 high-range units, 2.5 uA each} 2160 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=Mdc W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l409 lab=dh}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l410 lab=vbc}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l411 lab=vbpsw_high}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l412 lab=vdd}
T {leg cascode density, so the units see the legs' Vds} 2160 255 0 0 0.2 0.2 {}
