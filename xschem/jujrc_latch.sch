v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
jujrc_latch.sch  phase latch, drivers and clock buffer
----------------------------------------------------------------} -400 -1060 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=vbp}
C {devices/ipin.sym} -400 -540 0 0 {name=p5 lab=trip_a}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=trip_b}
C {devices/opin.sym} -200 -460 0 0 {name=p7 lab=run_a}
C {devices/opin.sym} -200 -420 0 0 {name=p8 lab=run_b}
C {devices/opin.sym} -200 -380 0 0 {name=p9 lab=pu_a_n}
C {devices/opin.sym} -200 -340 0 0 {name=p10 lab=pu_b_n}
C {devices/opin.sym} -200 -300 0 0 {name=p11 lab=rst_a}
C {devices/opin.sym} -200 -260 0 0 {name=p12 lab=rst_b}
C {devices/opin.sym} -200 -220 0 0 {name=p13 lab=clk}
T {bias-up detector} -60 -860 0 0 0.4 0.4 {}
T {The inverter threshold is set high, so det sits near vdd at full
current and the not-ready state wins while the supply is low.} -60 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=M1 W=6 L=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l1 lab=det}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l4 lab=vdd}
T {bias copy: 2.5 uA} -60 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -490 0 0 {name=R1 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -520 0 1 {name=l5 lab=det}
C {devices/lab_pin.sym} 0 -460 0 1 {name=l6 lab=det_1}
C {devices/lab_pin.sym} -20 -490 0 0 {name=l7 lab=vss}
T {6 x 121 um: trips at half current} -60 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -330 0 0 {name=R2 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -360 0 1 {name=l8 lab=det_1}
C {devices/lab_pin.sym} 0 -300 0 1 {name=l9 lab=det_2}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l10 lab=vss}
T {series segment} -60 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -170 0 0 {name=R3 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -200 0 1 {name=l11 lab=det_2}
C {devices/lab_pin.sym} 0 -140 0 1 {name=l12 lab=det_3}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l13 lab=vss}
T {series segment} -60 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -10 0 0 {name=R4 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -40 0 1 {name=l14 lab=det_3}
C {devices/lab_pin.sym} 0 20 0 1 {name=l15 lab=det_4}
C {devices/lab_pin.sym} -20 -10 0 0 {name=l16 lab=vss}
T {series segment} -60 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 150 0 0 {name=R5 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 120 0 1 {name=l17 lab=det_4}
C {devices/lab_pin.sym} 0 180 0 1 {name=l18 lab=det_5}
C {devices/lab_pin.sym} -20 150 0 0 {name=l19 lab=vss}
T {series segment} -60 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 310 0 0 {name=R6 W=0.35 L=121 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 280 0 1 {name=l20 lab=det_5}
C {devices/lab_pin.sym} 0 340 0 1 {name=l21 lab=vss}
C {devices/lab_pin.sym} -20 310 0 0 {name=l22 lab=vss}
T {series segment} -60 348 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 470 0 0 {name=M2 W=2.0 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 500 0 1 {name=l23 lab=det_n}
C {devices/lab_pin.sym} 20 440 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -20 470 0 0 {name=l25 lab=det}
C {devices/lab_pin.sym} 20 470 0 1 {name=l26 lab=vdd}
T {L=0.35: low leakage} -60 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 630 0 0 {name=M3 W=0.42 L=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 600 0 1 {name=l27 lab=det_n}
C {devices/lab_pin.sym} 20 660 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} -20 630 0 0 {name=l29 lab=det}
C {devices/lab_pin.sym} 20 630 0 1 {name=l30 lab=vss}
T {long: high threshold} -60 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 790 0 0 {name=M4 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l31 lab=bias_ok}
C {devices/lab_pin.sym} 20 760 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 790 0 0 {name=l33 lab=det_n}
C {devices/lab_pin.sym} 20 790 0 1 {name=l34 lab=vdd}
T {minimum} -60 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l35 lab=bias_ok}
C {devices/lab_pin.sym} 20 980 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} -20 950 0 0 {name=l37 lab=det_n}
C {devices/lab_pin.sym} 20 950 0 1 {name=l38 lab=vss}
T {minimum} -60 988 0 0 0.2 0.2 {}
T {ready} 400 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -650 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -620 0 1 {name=l39 lab=ready_n}
C {devices/lab_pin.sym} 480 -680 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 440 -650 0 0 {name=l41 lab=en}
C {devices/lab_pin.sym} 480 -650 0 1 {name=l42 lab=vdd}
T {minimum} 400 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -490 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -460 0 1 {name=l43 lab=ready_n}
C {devices/lab_pin.sym} 480 -520 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 440 -490 0 0 {name=l45 lab=bias_ok}
C {devices/lab_pin.sym} 480 -490 0 1 {name=l46 lab=vdd}
T {minimum} 400 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -330 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l47 lab=ready_n}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l48 lab=ready_n_1}
C {devices/lab_pin.sym} 440 -330 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l50 lab=vss}
T {minimum} 400 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 -170 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l51 lab=ready_n_1}
C {devices/lab_pin.sym} 480 -140 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 440 -170 0 0 {name=l53 lab=bias_ok}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l54 lab=vss}
T {minimum} 400 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -10 0 0 {name=M10 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 20 0 1 {name=l55 lab=ready}
C {devices/lab_pin.sym} 480 -40 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 440 -10 0 0 {name=l57 lab=ready_n}
C {devices/lab_pin.sym} 480 -10 0 1 {name=l58 lab=vdd}
T {drives five gates} 400 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 150 0 0 {name=M11 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 120 0 1 {name=l59 lab=ready}
C {devices/lab_pin.sym} 480 180 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 440 150 0 0 {name=l61 lab=ready_n}
C {devices/lab_pin.sym} 480 150 0 1 {name=l62 lab=vss}
T {drives five gates} 400 188 0 0 0.2 0.2 {}
T {trip gating and latch} 860 -860 0 0 0.4 0.4 {}
T {latch_a = not((trip_a and ready and trip_b_n) or latch_b)
latch_b = not(trip_b or ready_n or latch_a)} 860 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -650 0 0 {name=M12 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -620 0 1 {name=l63 lab=trip_b_n}
C {devices/lab_pin.sym} 940 -680 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 900 -650 0 0 {name=l65 lab=trip_b}
C {devices/lab_pin.sym} 940 -650 0 1 {name=l66 lab=vdd}
T {minimum} 860 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 -490 0 0 {name=M13 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -520 0 1 {name=l67 lab=trip_b_n}
C {devices/lab_pin.sym} 940 -460 0 1 {name=l68 lab=vss}
C {devices/lab_pin.sym} 900 -490 0 0 {name=l69 lab=trip_b}
C {devices/lab_pin.sym} 940 -490 0 1 {name=l70 lab=vss}
T {minimum} 860 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -330 0 0 {name=M14 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l71 lab=latch_a_1}
C {devices/lab_pin.sym} 940 -360 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 900 -330 0 0 {name=l73 lab=trip_a}
C {devices/lab_pin.sym} 940 -330 0 1 {name=l74 lab=vdd}
T {two in series} 860 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -170 0 0 {name=M15 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -140 0 1 {name=l75 lab=latch_a_1}
C {devices/lab_pin.sym} 940 -200 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l77 lab=ready}
C {devices/lab_pin.sym} 940 -170 0 1 {name=l78 lab=vdd}
T {two in series} 860 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -10 0 0 {name=M16 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 20 0 1 {name=l79 lab=latch_a_1}
C {devices/lab_pin.sym} 940 -40 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 900 -10 0 0 {name=l81 lab=trip_b_n}
C {devices/lab_pin.sym} 940 -10 0 1 {name=l82 lab=vdd}
T {two in series} 860 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 150 0 0 {name=M17 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 180 0 1 {name=l83 lab=latch_a}
C {devices/lab_pin.sym} 940 120 0 1 {name=l84 lab=latch_a_1}
C {devices/lab_pin.sym} 900 150 0 0 {name=l85 lab=latch_b}
C {devices/lab_pin.sym} 940 150 0 1 {name=l86 lab=vdd}
T {two in series} 860 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 310 0 0 {name=M18 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 280 0 1 {name=l87 lab=latch_a}
C {devices/lab_pin.sym} 940 340 0 1 {name=l88 lab=latch_a_2}
C {devices/lab_pin.sym} 900 310 0 0 {name=l89 lab=trip_a}
C {devices/lab_pin.sym} 940 310 0 1 {name=l90 lab=vss}
T {fast set, three in series} 860 348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 470 0 0 {name=M19 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 440 0 1 {name=l91 lab=latch_a_2}
C {devices/lab_pin.sym} 940 500 0 1 {name=l92 lab=latch_a_3}
C {devices/lab_pin.sym} 900 470 0 0 {name=l93 lab=ready}
C {devices/lab_pin.sym} 940 470 0 1 {name=l94 lab=vss}
T {fast set, three in series} 860 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 630 0 0 {name=M20 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 600 0 1 {name=l95 lab=latch_a_3}
C {devices/lab_pin.sym} 940 660 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 900 630 0 0 {name=l97 lab=trip_b_n}
C {devices/lab_pin.sym} 940 630 0 1 {name=l98 lab=vss}
T {fast set, three in series} 860 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 790 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 760 0 1 {name=l99 lab=latch_a}
C {devices/lab_pin.sym} 940 820 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 900 790 0 0 {name=l101 lab=latch_b}
C {devices/lab_pin.sym} 940 790 0 1 {name=l102 lab=vss}
T {holds phase a} 860 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 950 0 0 {name=M22 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 980 0 1 {name=l103 lab=latch_b_1}
C {devices/lab_pin.sym} 940 920 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 900 950 0 0 {name=l105 lab=ready_n}
C {devices/lab_pin.sym} 940 950 0 1 {name=l106 lab=vdd}
T {three in series} 860 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1110 0 0 {name=M23 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1140 0 1 {name=l107 lab=latch_b_2}
C {devices/lab_pin.sym} 940 1080 0 1 {name=l108 lab=latch_b_1}
C {devices/lab_pin.sym} 900 1110 0 0 {name=l109 lab=latch_a}
C {devices/lab_pin.sym} 940 1110 0 1 {name=l110 lab=vdd}
T {three in series} 860 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 1270 0 0 {name=M24 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1300 0 1 {name=l111 lab=latch_b}
C {devices/lab_pin.sym} 940 1240 0 1 {name=l112 lab=latch_b_2}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l113 lab=trip_b}
C {devices/lab_pin.sym} 940 1270 0 1 {name=l114 lab=vdd}
T {three in series} 860 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1430 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1400 0 1 {name=l115 lab=latch_b}
C {devices/lab_pin.sym} 940 1460 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l117 lab=ready_n}
C {devices/lab_pin.sym} 940 1430 0 1 {name=l118 lab=vss}
T {minimum} 860 1468 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1590 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1560 0 1 {name=l119 lab=latch_b}
C {devices/lab_pin.sym} 940 1620 0 1 {name=l120 lab=vss}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l121 lab=latch_a}
C {devices/lab_pin.sym} 940 1590 0 1 {name=l122 lab=vss}
T {feedback} 860 1628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1750 0 0 {name=M27 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 1720 0 1 {name=l123 lab=latch_b}
C {devices/lab_pin.sym} 940 1780 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 900 1750 0 0 {name=l125 lab=trip_b}
C {devices/lab_pin.sym} 940 1750 0 1 {name=l126 lab=vss}
T {fast reset} 860 1788 0 0 0.2 0.2 {}
T {clock buffer} 1320 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -650 0 0 {name=M28 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -620 0 1 {name=l127 lab=phase_b}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1360 -650 0 0 {name=l129 lab=latch_a}
C {devices/lab_pin.sym} 1400 -650 0 1 {name=l130 lab=vdd}
T {drives clock and side a} 1320 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -490 0 0 {name=M29 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -520 0 1 {name=l131 lab=phase_b}
C {devices/lab_pin.sym} 1400 -460 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 1360 -490 0 0 {name=l133 lab=latch_a}
C {devices/lab_pin.sym} 1400 -490 0 1 {name=l134 lab=vss}
T {drives clock and side a} 1320 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -330 0 0 {name=M30 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l135 lab=clk_n}
C {devices/lab_pin.sym} 1400 -360 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1360 -330 0 0 {name=l137 lab=phase_b}
C {devices/lab_pin.sym} 1400 -330 0 1 {name=l138 lab=vdd}
T {taper} 1320 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -170 0 0 {name=M31 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l139 lab=clk_n}
C {devices/lab_pin.sym} 1400 -140 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1360 -170 0 0 {name=l141 lab=phase_b}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l142 lab=vss}
T {taper} 1320 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -10 0 0 {name=M32 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 20 0 1 {name=l143 lab=clk}
C {devices/lab_pin.sym} 1400 -40 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1360 -10 0 0 {name=l145 lab=clk_n}
C {devices/lab_pin.sym} 1400 -10 0 1 {name=l146 lab=vdd}
T {130 fF edge under 1 ns} 1320 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 150 0 0 {name=M33 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l147 lab=clk}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1360 150 0 0 {name=l149 lab=clk_n}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l150 lab=vss}
T {130 fF edge under 1 ns} 1320 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 310 0 0 {name=M34 W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 340 0 1 {name=l151 lab=clk}
C {devices/lab_pin.sym} 1400 280 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1360 310 0 0 {name=l153 lab=clk_n}
C {devices/lab_pin.sym} 1400 310 0 1 {name=l154 lab=vdd}
T {130 fF edge under 1 ns} 1320 348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 470 0 0 {name=M35 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 440 0 1 {name=l155 lab=clk}
C {devices/lab_pin.sym} 1400 500 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l157 lab=clk_n}
C {devices/lab_pin.sym} 1400 470 0 1 {name=l158 lab=vss}
T {130 fF edge under 1 ns} 1320 508 0 0 0.2 0.2 {}
T {side a drivers} 1780 -860 0 0 0.4 0.4 {}
T {run_a waits for rst_b, so it rises last at every phase change.
run_off_a is slow and has a low threshold, so pu_a_n falls
at least 150 ps after run_a is off.} 1780 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -650 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -620 0 1 {name=l159 lab=stop_a}
C {devices/lab_pin.sym} 1860 -680 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 1820 -650 0 0 {name=l161 lab=latch_a}
C {devices/lab_pin.sym} 1860 -650 0 1 {name=l162 lab=vdd}
T {off the critical path} 1780 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -490 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -460 0 1 {name=l163 lab=stop_a}
C {devices/lab_pin.sym} 1860 -520 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1820 -490 0 0 {name=l165 lab=ready}
C {devices/lab_pin.sym} 1860 -490 0 1 {name=l166 lab=vdd}
T {off the critical path} 1780 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -330 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -360 0 1 {name=l167 lab=stop_a}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l168 lab=stop_a_1}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l169 lab=latch_a}
C {devices/lab_pin.sym} 1860 -330 0 1 {name=l170 lab=vss}
T {off the critical path} 1780 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -170 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 -200 0 1 {name=l171 lab=stop_a_1}
C {devices/lab_pin.sym} 1860 -140 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l173 lab=ready}
C {devices/lab_pin.sym} 1860 -170 0 1 {name=l174 lab=vss}
T {off the critical path} 1780 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -10 0 0 {name=M40 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 20 0 1 {name=l175 lab=pu_a_n}
C {devices/lab_pin.sym} 1860 -40 0 1 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 1820 -10 0 0 {name=l177 lab=run_off_a}
C {devices/lab_pin.sym} 1860 -10 0 1 {name=l178 lab=vdd}
T {25 fF pull-up gate} 1780 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 150 0 0 {name=M41 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 180 0 1 {name=l179 lab=pu_a_n}
C {devices/lab_pin.sym} 1860 120 0 1 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l181 lab=stop_a}
C {devices/lab_pin.sym} 1860 150 0 1 {name=l182 lab=vdd}
T {25 fF pull-up gate} 1780 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 310 0 0 {name=M42 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 280 0 1 {name=l183 lab=pu_a_n}
C {devices/lab_pin.sym} 1860 340 0 1 {name=l184 lab=pu_a_n_1}
C {devices/lab_pin.sym} 1820 310 0 0 {name=l185 lab=run_off_a}
C {devices/lab_pin.sym} 1860 310 0 1 {name=l186 lab=vss}
T {fast pull-up turn-on} 1780 348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 470 0 0 {name=M43 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 440 0 1 {name=l187 lab=pu_a_n_1}
C {devices/lab_pin.sym} 1860 500 0 1 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l189 lab=stop_a}
C {devices/lab_pin.sym} 1860 470 0 1 {name=l190 lab=vss}
T {fast pull-up turn-on} 1780 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 630 0 0 {name=M44 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 660 0 1 {name=l191 lab=rst_a}
C {devices/lab_pin.sym} 1860 600 0 1 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l193 lab=pu_a_n}
C {devices/lab_pin.sym} 1860 630 0 1 {name=l194 lab=vdd}
T {fast reset close} 1780 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 790 0 0 {name=M45 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 760 0 1 {name=l195 lab=rst_a}
C {devices/lab_pin.sym} 1860 820 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1820 790 0 0 {name=l197 lab=pu_a_n}
C {devices/lab_pin.sym} 1860 790 0 1 {name=l198 lab=vss}
T {slower reset release} 1780 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 950 0 0 {name=M46 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 980 0 1 {name=l199 lab=pu_on_a}
C {devices/lab_pin.sym} 1860 920 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1820 950 0 0 {name=l201 lab=rst_a}
C {devices/lab_pin.sym} 1860 950 0 1 {name=l202 lab=vdd}
T {minimum} 1780 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1110 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1080 0 1 {name=l203 lab=pu_on_a}
C {devices/lab_pin.sym} 1860 1140 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1820 1110 0 0 {name=l205 lab=rst_a}
C {devices/lab_pin.sym} 1860 1110 0 1 {name=l206 lab=vss}
T {minimum} 1780 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1270 0 0 {name=M48 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1300 0 1 {name=l207 lab=on_a_n}
C {devices/lab_pin.sym} 1860 1240 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l209 lab=rst_b}
C {devices/lab_pin.sym} 1860 1270 0 1 {name=l210 lab=vdd}
T {minimum} 1780 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1430 0 0 {name=M49 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1460 0 1 {name=l211 lab=on_a_n}
C {devices/lab_pin.sym} 1860 1400 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l213 lab=pu_on_a}
C {devices/lab_pin.sym} 1860 1430 0 1 {name=l214 lab=vdd}
T {minimum} 1780 1468 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 1590 0 0 {name=M50 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1620 0 1 {name=l215 lab=on_a_n}
C {devices/lab_pin.sym} 1860 1560 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 1820 1590 0 0 {name=l217 lab=ready}
C {devices/lab_pin.sym} 1860 1590 0 1 {name=l218 lab=vdd}
T {minimum} 1780 1628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1750 0 0 {name=M51 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1720 0 1 {name=l219 lab=on_a_n}
C {devices/lab_pin.sym} 1860 1780 0 1 {name=l220 lab=on_a_n_1}
C {devices/lab_pin.sym} 1820 1750 0 0 {name=l221 lab=rst_b}
C {devices/lab_pin.sym} 1860 1750 0 1 {name=l222 lab=vss}
T {three in series} 1780 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 1910 0 0 {name=M52 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 1880 0 1 {name=l223 lab=on_a_n_1}
C {devices/lab_pin.sym} 1860 1940 0 1 {name=l224 lab=on_a_n_2}
C {devices/lab_pin.sym} 1820 1910 0 0 {name=l225 lab=pu_on_a}
C {devices/lab_pin.sym} 1860 1910 0 1 {name=l226 lab=vss}
T {three in series} 1780 1948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1840 2070 0 0 {name=M53 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2040 0 1 {name=l227 lab=on_a_n_2}
C {devices/lab_pin.sym} 1860 2100 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1820 2070 0 0 {name=l229 lab=ready}
C {devices/lab_pin.sym} 1860 2070 0 1 {name=l230 lab=vss}
T {three in series} 1780 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2230 0 0 {name=M54 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2260 0 1 {name=l231 lab=run_a_1}
C {devices/lab_pin.sym} 1860 2200 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 1820 2230 0 0 {name=l233 lab=phase_b}
C {devices/lab_pin.sym} 1860 2230 0 1 {name=l234 lab=vdd}
T {two in series, 25 fF} 1780 2268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 2390 0 0 {name=M55 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1860 2420 0 1 {name=l235 lab=run_a}
C {devices/lab_pin.sym} 1860 2360 0 1 {name=l236 lab=run_a_1}
C {devices/lab_pin.sym} 1820 2390 0 0 {name=l237 lab=on_a_n}
C {devices/lab_pin.sym} 1860 2390 0 1 {name=l238 lab=vdd}
T {two in series, 25 fF} 1780 2428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -650 0 0 {name=M56 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -680 0 1 {name=l239 lab=run_a}
C {devices/lab_pin.sym} 2200 -620 0 1 {name=l240 lab=vss}
C {devices/lab_pin.sym} 2160 -650 0 0 {name=l241 lab=phase_b}
C {devices/lab_pin.sym} 2200 -650 0 1 {name=l242 lab=vss}
T {fast turn-off} 2120 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -490 0 0 {name=M57 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -520 0 1 {name=l243 lab=run_a}
C {devices/lab_pin.sym} 2200 -460 0 1 {name=l244 lab=vss}
C {devices/lab_pin.sym} 2160 -490 0 0 {name=l245 lab=on_a_n}
C {devices/lab_pin.sym} 2200 -490 0 1 {name=l246 lab=vss}
T {fast turn-off} 2120 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -330 0 0 {name=M58 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -300 0 1 {name=l247 lab=run_off_a}
C {devices/lab_pin.sym} 2200 -360 0 1 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 2160 -330 0 0 {name=l249 lab=run_a}
C {devices/lab_pin.sym} 2200 -330 0 1 {name=l250 lab=vdd}
T {weak: sets the gap} 2120 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -170 0 0 {name=M59 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -200 0 1 {name=l251 lab=run_off_a}
C {devices/lab_pin.sym} 2200 -140 0 1 {name=l252 lab=vss}
C {devices/lab_pin.sym} 2160 -170 0 0 {name=l253 lab=run_a}
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l254 lab=vss}
T {low threshold} 2120 -132 0 0 0.2 0.2 {}
T {side b drivers} 2580 -860 0 0 0.4 0.4 {}
T {run_b waits for rst_a, so it rises last at every phase change.
run_off_b is slow and has a low threshold, so pu_b_n falls
at least 150 ps after run_b is off.} 2580 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -650 0 0 {name=M60 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -620 0 1 {name=l255 lab=stop_b}
C {devices/lab_pin.sym} 2660 -680 0 1 {name=l256 lab=vdd}
C {devices/lab_pin.sym} 2620 -650 0 0 {name=l257 lab=phase_b}
C {devices/lab_pin.sym} 2660 -650 0 1 {name=l258 lab=vdd}
T {off the critical path} 2580 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -490 0 0 {name=M61 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -460 0 1 {name=l259 lab=stop_b}
C {devices/lab_pin.sym} 2660 -520 0 1 {name=l260 lab=vdd}
C {devices/lab_pin.sym} 2620 -490 0 0 {name=l261 lab=ready}
C {devices/lab_pin.sym} 2660 -490 0 1 {name=l262 lab=vdd}
T {off the critical path} 2580 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -330 0 0 {name=M62 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -360 0 1 {name=l263 lab=stop_b}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l264 lab=stop_b_1}
C {devices/lab_pin.sym} 2620 -330 0 0 {name=l265 lab=phase_b}
C {devices/lab_pin.sym} 2660 -330 0 1 {name=l266 lab=vss}
T {off the critical path} 2580 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -170 0 0 {name=M63 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 -200 0 1 {name=l267 lab=stop_b_1}
C {devices/lab_pin.sym} 2660 -140 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l269 lab=ready}
C {devices/lab_pin.sym} 2660 -170 0 1 {name=l270 lab=vss}
T {off the critical path} 2580 -132 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -10 0 0 {name=M64 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 20 0 1 {name=l271 lab=pu_b_n}
C {devices/lab_pin.sym} 2660 -40 0 1 {name=l272 lab=vdd}
C {devices/lab_pin.sym} 2620 -10 0 0 {name=l273 lab=run_off_b}
C {devices/lab_pin.sym} 2660 -10 0 1 {name=l274 lab=vdd}
T {25 fF pull-up gate} 2580 28 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 150 0 0 {name=M65 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 180 0 1 {name=l275 lab=pu_b_n}
C {devices/lab_pin.sym} 2660 120 0 1 {name=l276 lab=vdd}
C {devices/lab_pin.sym} 2620 150 0 0 {name=l277 lab=stop_b}
C {devices/lab_pin.sym} 2660 150 0 1 {name=l278 lab=vdd}
T {25 fF pull-up gate} 2580 188 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 310 0 0 {name=M66 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 280 0 1 {name=l279 lab=pu_b_n}
C {devices/lab_pin.sym} 2660 340 0 1 {name=l280 lab=pu_b_n_1}
C {devices/lab_pin.sym} 2620 310 0 0 {name=l281 lab=run_off_b}
C {devices/lab_pin.sym} 2660 310 0 1 {name=l282 lab=vss}
T {fast pull-up turn-on} 2580 348 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 470 0 0 {name=M67 W=4.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 440 0 1 {name=l283 lab=pu_b_n_1}
C {devices/lab_pin.sym} 2660 500 0 1 {name=l284 lab=vss}
C {devices/lab_pin.sym} 2620 470 0 0 {name=l285 lab=stop_b}
C {devices/lab_pin.sym} 2660 470 0 1 {name=l286 lab=vss}
T {fast pull-up turn-on} 2580 508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 630 0 0 {name=M68 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 660 0 1 {name=l287 lab=rst_b}
C {devices/lab_pin.sym} 2660 600 0 1 {name=l288 lab=vdd}
C {devices/lab_pin.sym} 2620 630 0 0 {name=l289 lab=pu_b_n}
C {devices/lab_pin.sym} 2660 630 0 1 {name=l290 lab=vdd}
T {fast reset close} 2580 668 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 790 0 0 {name=M69 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 760 0 1 {name=l291 lab=rst_b}
C {devices/lab_pin.sym} 2660 820 0 1 {name=l292 lab=vss}
C {devices/lab_pin.sym} 2620 790 0 0 {name=l293 lab=pu_b_n}
C {devices/lab_pin.sym} 2660 790 0 1 {name=l294 lab=vss}
T {slower reset release} 2580 828 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 950 0 0 {name=M70 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 980 0 1 {name=l295 lab=pu_on_b}
C {devices/lab_pin.sym} 2660 920 0 1 {name=l296 lab=vdd}
C {devices/lab_pin.sym} 2620 950 0 0 {name=l297 lab=rst_b}
C {devices/lab_pin.sym} 2660 950 0 1 {name=l298 lab=vdd}
T {minimum} 2580 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1110 0 0 {name=M71 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1080 0 1 {name=l299 lab=pu_on_b}
C {devices/lab_pin.sym} 2660 1140 0 1 {name=l300 lab=vss}
C {devices/lab_pin.sym} 2620 1110 0 0 {name=l301 lab=rst_b}
C {devices/lab_pin.sym} 2660 1110 0 1 {name=l302 lab=vss}
T {minimum} 2580 1148 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1270 0 0 {name=M72 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1300 0 1 {name=l303 lab=on_b_n}
C {devices/lab_pin.sym} 2660 1240 0 1 {name=l304 lab=vdd}
C {devices/lab_pin.sym} 2620 1270 0 0 {name=l305 lab=rst_a}
C {devices/lab_pin.sym} 2660 1270 0 1 {name=l306 lab=vdd}
T {minimum} 2580 1308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1430 0 0 {name=M73 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1460 0 1 {name=l307 lab=on_b_n}
C {devices/lab_pin.sym} 2660 1400 0 1 {name=l308 lab=vdd}
C {devices/lab_pin.sym} 2620 1430 0 0 {name=l309 lab=pu_on_b}
C {devices/lab_pin.sym} 2660 1430 0 1 {name=l310 lab=vdd}
T {minimum} 2580 1468 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1590 0 0 {name=M74 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1620 0 1 {name=l311 lab=on_b_n}
C {devices/lab_pin.sym} 2660 1560 0 1 {name=l312 lab=vdd}
C {devices/lab_pin.sym} 2620 1590 0 0 {name=l313 lab=ready}
C {devices/lab_pin.sym} 2660 1590 0 1 {name=l314 lab=vdd}
T {minimum} 2580 1628 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1750 0 0 {name=M75 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1720 0 1 {name=l315 lab=on_b_n}
C {devices/lab_pin.sym} 2660 1780 0 1 {name=l316 lab=on_b_n_1}
C {devices/lab_pin.sym} 2620 1750 0 0 {name=l317 lab=rst_a}
C {devices/lab_pin.sym} 2660 1750 0 1 {name=l318 lab=vss}
T {three in series} 2580 1788 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 1910 0 0 {name=M76 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1880 0 1 {name=l319 lab=on_b_n_1}
C {devices/lab_pin.sym} 2660 1940 0 1 {name=l320 lab=on_b_n_2}
C {devices/lab_pin.sym} 2620 1910 0 0 {name=l321 lab=pu_on_b}
C {devices/lab_pin.sym} 2660 1910 0 1 {name=l322 lab=vss}
T {three in series} 2580 1948 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2070 0 0 {name=M77 W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 2040 0 1 {name=l323 lab=on_b_n_2}
C {devices/lab_pin.sym} 2660 2100 0 1 {name=l324 lab=vss}
C {devices/lab_pin.sym} 2620 2070 0 0 {name=l325 lab=ready}
C {devices/lab_pin.sym} 2660 2070 0 1 {name=l326 lab=vss}
T {three in series} 2580 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 2230 0 0 {name=M78 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 2260 0 1 {name=l327 lab=run_b_1}
C {devices/lab_pin.sym} 2660 2200 0 1 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 2620 2230 0 0 {name=l329 lab=latch_a}
C {devices/lab_pin.sym} 2660 2230 0 1 {name=l330 lab=vdd}
T {two in series, 25 fF} 2580 2268 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 2390 0 0 {name=M79 W=5.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 2420 0 1 {name=l331 lab=run_b}
C {devices/lab_pin.sym} 2660 2360 0 1 {name=l332 lab=run_b_1}
C {devices/lab_pin.sym} 2620 2390 0 0 {name=l333 lab=on_b_n}
C {devices/lab_pin.sym} 2660 2390 0 1 {name=l334 lab=vdd}
T {two in series, 25 fF} 2580 2428 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -650 0 0 {name=M80 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -680 0 1 {name=l335 lab=run_b}
C {devices/lab_pin.sym} 3000 -620 0 1 {name=l336 lab=vss}
C {devices/lab_pin.sym} 2960 -650 0 0 {name=l337 lab=latch_a}
C {devices/lab_pin.sym} 3000 -650 0 1 {name=l338 lab=vss}
T {fast turn-off} 2920 -612 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -490 0 0 {name=M81 W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -520 0 1 {name=l339 lab=run_b}
C {devices/lab_pin.sym} 3000 -460 0 1 {name=l340 lab=vss}
C {devices/lab_pin.sym} 2960 -490 0 0 {name=l341 lab=on_b_n}
C {devices/lab_pin.sym} 3000 -490 0 1 {name=l342 lab=vss}
T {fast turn-off} 2920 -452 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2980 -330 0 0 {name=M82 W=0.42 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -300 0 1 {name=l343 lab=run_off_b}
C {devices/lab_pin.sym} 3000 -360 0 1 {name=l344 lab=vdd}
C {devices/lab_pin.sym} 2960 -330 0 0 {name=l345 lab=run_b}
C {devices/lab_pin.sym} 3000 -330 0 1 {name=l346 lab=vdd}
T {weak: sets the gap} 2920 -292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -170 0 0 {name=M83 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -200 0 1 {name=l347 lab=run_off_b}
C {devices/lab_pin.sym} 3000 -140 0 1 {name=l348 lab=vss}
C {devices/lab_pin.sym} 2960 -170 0 0 {name=l349 lab=run_b}
C {devices/lab_pin.sym} 3000 -170 0 1 {name=l350 lab=vss}
T {low threshold} 2920 -132 0 0 0.2 0.2 {}
T {wire estimates} 3380 -860 0 0 0.4 0.4 {}
C {devices/capa.sym} 3440 -650 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 3440 -680 0 1 {name=l351 lab=bias_ok}
C {devices/lab_pin.sym} 3440 -620 0 1 {name=l352 lab=vss}
T {wire estimate} 3470 -655 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 -550 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 3440 -580 0 1 {name=l353 lab=clk_n}
C {devices/lab_pin.sym} 3440 -520 0 1 {name=l354 lab=vss}
T {wire estimate} 3470 -555 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 -450 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 3440 -480 0 1 {name=l355 lab=det}
C {devices/lab_pin.sym} 3440 -420 0 1 {name=l356 lab=vss}
T {wire estimate} 3470 -455 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 -350 0 0 {name=Cw4 value=2f m=1}
C {devices/lab_pin.sym} 3440 -380 0 1 {name=l357 lab=det_n}
C {devices/lab_pin.sym} 3440 -320 0 1 {name=l358 lab=vss}
T {wire estimate} 3470 -355 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 -250 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 3440 -280 0 1 {name=l359 lab=latch_a}
C {devices/lab_pin.sym} 3440 -220 0 1 {name=l360 lab=vss}
T {wire estimate} 3470 -255 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 -150 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 3440 -180 0 1 {name=l361 lab=latch_a_1}
C {devices/lab_pin.sym} 3440 -120 0 1 {name=l362 lab=vss}
T {wire estimate} 3470 -155 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 -50 0 0 {name=Cw7 value=2f m=1}
C {devices/lab_pin.sym} 3440 -80 0 1 {name=l363 lab=latch_b}
C {devices/lab_pin.sym} 3440 -20 0 1 {name=l364 lab=vss}
T {wire estimate} 3470 -55 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 50 0 0 {name=Cw8 value=2f m=1}
C {devices/lab_pin.sym} 3440 20 0 1 {name=l365 lab=on_a_n}
C {devices/lab_pin.sym} 3440 80 0 1 {name=l366 lab=vss}
T {wire estimate} 3470 45 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 150 0 0 {name=Cw9 value=2f m=1}
C {devices/lab_pin.sym} 3440 120 0 1 {name=l367 lab=on_b_n}
C {devices/lab_pin.sym} 3440 180 0 1 {name=l368 lab=vss}
T {wire estimate} 3470 145 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 250 0 0 {name=Cw10 value=2f m=1}
C {devices/lab_pin.sym} 3440 220 0 1 {name=l369 lab=phase_b}
C {devices/lab_pin.sym} 3440 280 0 1 {name=l370 lab=vss}
T {wire estimate} 3470 245 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 350 0 0 {name=Cw11 value=2f m=1}
C {devices/lab_pin.sym} 3440 320 0 1 {name=l371 lab=pu_on_a}
C {devices/lab_pin.sym} 3440 380 0 1 {name=l372 lab=vss}
T {wire estimate} 3470 345 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 450 0 0 {name=Cw12 value=2f m=1}
C {devices/lab_pin.sym} 3440 420 0 1 {name=l373 lab=pu_on_b}
C {devices/lab_pin.sym} 3440 480 0 1 {name=l374 lab=vss}
T {wire estimate} 3470 445 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 550 0 0 {name=Cw13 value=2f m=1}
C {devices/lab_pin.sym} 3440 520 0 1 {name=l375 lab=ready}
C {devices/lab_pin.sym} 3440 580 0 1 {name=l376 lab=vss}
T {wire estimate} 3470 545 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 650 0 0 {name=Cw14 value=2f m=1}
C {devices/lab_pin.sym} 3440 620 0 1 {name=l377 lab=ready_n}
C {devices/lab_pin.sym} 3440 680 0 1 {name=l378 lab=vss}
T {wire estimate} 3470 645 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 750 0 0 {name=Cw15 value=2f m=1}
C {devices/lab_pin.sym} 3440 720 0 1 {name=l379 lab=run_off_a}
C {devices/lab_pin.sym} 3440 780 0 1 {name=l380 lab=vss}
T {wire estimate} 3470 745 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 850 0 0 {name=Cw16 value=2f m=1}
C {devices/lab_pin.sym} 3440 820 0 1 {name=l381 lab=run_off_b}
C {devices/lab_pin.sym} 3440 880 0 1 {name=l382 lab=vss}
T {wire estimate} 3470 845 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 950 0 0 {name=Cw17 value=2f m=1}
C {devices/lab_pin.sym} 3440 920 0 1 {name=l383 lab=stop_a}
C {devices/lab_pin.sym} 3440 980 0 1 {name=l384 lab=vss}
T {wire estimate} 3470 945 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 1050 0 0 {name=Cw18 value=2f m=1}
C {devices/lab_pin.sym} 3440 1020 0 1 {name=l385 lab=stop_b}
C {devices/lab_pin.sym} 3440 1080 0 1 {name=l386 lab=vss}
T {wire estimate} 3470 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 3440 1150 0 0 {name=Cw19 value=2f m=1}
C {devices/lab_pin.sym} 3440 1120 0 1 {name=l387 lab=trip_b_n}
C {devices/lab_pin.sym} 3440 1180 0 1 {name=l388 lab=vss}
T {wire estimate} 3470 1145 0 0 0.2 0.2 {}
