v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------
jujrc_vtoi.sch  voltage-to-current converter and bias lines
------------------------------------------------------------------} -500 -800 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -500 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -500 -540 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -500 -510 0 0 {name=p4 lab=range}
C {devices/ipin.sym} -500 -480 0 0 {name=p5 lab=vref}
C {devices/ipin.sym} -500 -450 0 0 {name=p6 lab=gate}
C {devices/opin.sym} -500 -420 0 0 {name=p7 lab=fb}
C {devices/opin.sym} -500 -390 0 0 {name=p8 lab=vdiv}
C {devices/ipin.sym} -500 -360 0 0 {name=p9 lab=trim4}
C {devices/ipin.sym} -500 -330 0 0 {name=p10 lab=trim3}
C {devices/ipin.sym} -500 -300 0 0 {name=p11 lab=trim2}
C {devices/ipin.sym} -500 -270 0 0 {name=p12 lab=trim1}
C {devices/ipin.sym} -500 -240 0 0 {name=p13 lab=trim0}
C {devices/opin.sym} -500 -210 0 0 {name=p14 lab=vbp}
C {devices/opin.sym} -500 -180 0 0 {name=p15 lab=vbc}
C {devices/opin.sym} -500 -150 0 0 {name=p16 lab=vbpsw}
C {devices/opin.sym} -500 -120 0 0 {name=p17 lab=vbpsw_high}

T {Enable and power-down} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mie_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1a lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1b lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1c lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1d lab=vdd}
T {minimum inverter} 60 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mie_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l2a lab=enb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l2b lab=en}
C {devices/lab_pin.sym} 20 180 0 1 {name=l2c lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l2d lab=vss}
T {minimum inverter} 60 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 350 0 0 {name=Mpd1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 380 0 1 {name=l3a lab=vbp}
C {devices/lab_pin.sym} -20 350 0 0 {name=l3b lab=en}
C {devices/lab_pin.sym} 20 320 0 1 {name=l3c lab=vdd}
C {devices/lab_pin.sym} 20 350 0 1 {name=l3d lab=vdd}
T {vbp off: every copy dark} 60 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mpd2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l4a lab=vbpsw}
C {devices/lab_pin.sym} -20 500 0 0 {name=l4b lab=en}
C {devices/lab_pin.sym} 20 470 0 1 {name=l4c lab=vdd}
C {devices/lab_pin.sym} 20 500 0 1 {name=l4d lab=vdd}
T {vbpsw off} 60 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 500 0 0 {name=Mpd5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 530 0 1 {name=l4e lab=vbpsw_high}
C {devices/lab_pin.sym} -320 500 0 0 {name=l4f lab=en}
C {devices/lab_pin.sym} -280 470 0 1 {name=l4g lab=vdd}
C {devices/lab_pin.sym} -280 500 0 1 {name=l4h lab=vdd}
T {vbpsw_high off} -240 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 650 0 0 {name=Mpd3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 620 0 1 {name=l5a lab=vbc}
C {devices/lab_pin.sym} -20 650 0 0 {name=l5b lab=enb}
C {devices/lab_pin.sym} 20 680 0 1 {name=l5c lab=vss}
C {devices/lab_pin.sym} 20 650 0 1 {name=l5d lab=vss}
T {cascodes parked on, near their 0.27 V bias} 60 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mpd4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l6a lab=vbn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l6b lab=enb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l6c lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l6d lab=vss}
T {sinks off} 60 755 0 0 0.2 0.2 {}

T {Reference divider and filter} 500 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=Rt[23:0] W=0.69 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l7a lab=vref,dt[22:0]}
C {devices/lab_pin.sym} 500 30 0 1 {name=l7b lab=dt[22:0],vdiv}
C {devices/lab_pin.sym} 480 0 0 0 {name=l7c lab=vss}
T {string unit: heads halve the TC} 560 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 500 150 0 0 {name=Rb[3:0] W=0.5 L=62.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 120 0 1 {name=l8a lab=vdiv,db[2:0]}
C {devices/lab_pin.sym} 500 180 0 1 {name=l8b lab=db[2:0],dsw}
T {27 kOhm: alpha near 1/2, TC of alpha offsets the string} 560 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=Cf W=31.4 L=31.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 1 {name=l9a lab=vdiv}
C {devices/lab_pin.sym} 500 330 0 1 {name=l9b lab=vss}
T {2 pF: divider noise corner near 6 MHz} 560 255 0 0 0.2 0.2 {}

T {Follower and trimmed string} 1000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mf[3:0] W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l10a lab=vbp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l10b lab=gate}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l10c lab=fb}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l10d lab=vss}
T {weak inversion: saturated with 0.18 V at ss_cold} 1060 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1000 150 0 0 {name=Rg W=0.5 L=27.1 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l11a lab=fb}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l11b lab=sf}
T {2.9 kOhm generic: trims the string TC} 1060 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=Rf[30:0] W=0.69 L=1.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 270 0 1 {name=l12a lab=sf,f[29:0]}
C {devices/lab_pin.sym} 1000 330 0 1 {name=l12b lab=f[29:0],t4}
C {devices/lab_pin.sym} 980 300 0 0 {name=l12c lab=vss}
T {fixed part, 31 units: with Rg, 33.7 trim units} 1060 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=R4[15:0] W=0.69 L=1.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l13a lab=t4,b4[14:0]}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l13b lab=b4[14:0],t3}
C {devices/lab_pin.sym} 980 450 0 0 {name=l13c lab=vss}
T {bit 4, 16 trim units} 1060 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R3[7:0] W=0.69 L=1.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l14a lab=t3,b3[6:0]}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l14b lab=b3[6:0],t2}
C {devices/lab_pin.sym} 980 600 0 0 {name=l14c lab=vss}
T {bit 3, 8 trim units} 1060 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 750 0 0 {name=R2[3:0] W=0.69 L=1.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l15a lab=t2,b2[2:0]}
C {devices/lab_pin.sym} 1000 780 0 1 {name=l15b lab=b2[2:0],t1}
C {devices/lab_pin.sym} 980 750 0 0 {name=l15c lab=vss}
T {bit 2, 4 trim units} 1060 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 900 0 0 {name=R1[1:0] W=0.69 L=1.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 870 0 1 {name=l16a lab=t1,b1}
C {devices/lab_pin.sym} 1000 930 0 1 {name=l16b lab=b1,t0}
C {devices/lab_pin.sym} 980 900 0 0 {name=l16c lab=vss}
T {bit 1, 2 trim units} 1060 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 1050 0 0 {name=R0 W=0.69 L=1.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1020 0 1 {name=l17a lab=t0}
C {devices/lab_pin.sym} 1000 1080 0 1 {name=l17b lab=vss}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l17c lab=vss}
T {bit 0, one trim unit, 1.20 kOhm: 1.10 fixed units widen the span for mismatch} 1060 1005 0 0 0.2 0.2 {}

T {Trim switches} 1500 330 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=S4 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l18a lab=t4}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l18b lab=trim4}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l18c lab=t3}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l18d lab=vss}
T {40 Ohm: under 4 % of a unit} 1560 405 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=S3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l19a lab=t3}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l19b lab=trim3}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l19c lab=t2}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l19d lab=vss}
T {as S4} 1560 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=S2 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l20a lab=t2}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l20b lab=trim2}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l20c lab=t1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l20d lab=vss}
T {as S4} 1560 705 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=S1 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=l21a lab=t1}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l21b lab=trim1}
C {devices/lab_pin.sym} 1520 930 0 1 {name=l21c lab=t0}
C {devices/lab_pin.sym} 1520 900 0 1 {name=l21d lab=vss}
T {as S4} 1560 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1050 0 0 {name=S0 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1020 0 1 {name=l22a lab=t0}
C {devices/lab_pin.sym} 1480 1050 0 0 {name=l22b lab=trim0}
C {devices/lab_pin.sym} 1520 1080 0 1 {name=l22c lab=vss}
C {devices/lab_pin.sym} 1520 1050 0 1 {name=l22d lab=vss}
T {as S4} 1560 1005 0 0 0.2 0.2 {}

T {Mirror master, nfet reference, cascode bias} 2000 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=Mm[1:0] W=6 L=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l23a lab=xm}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l23b lab=vbp}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l23c lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l23d lab=vdd}
T {unit 6/1.2: 0.42 uA/um keeps vbp at 0.48 V, ss_cold} 2060 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=Mmc W=12 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l24a lab=vbp}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l24b lab=vbc}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l24c lab=xm}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l24d lab=vdd}
T {low-voltage cascode: master gate on its drain} 2060 105 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 350 0 0 {name=Mr[1:0] W=6 L=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 380 0 1 {name=l25a lab=vbr}
C {devices/lab_pin.sym} 1980 350 0 0 {name=l25b lab=vbp}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l25c lab=vdd}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l25d lab=vdd}
T {two units, 5 uA: halves the copy error} 2060 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 500 0 0 {name=Mrn[1:0] W=3 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 470 0 1 {name=l26a lab=vbr}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l26b lab=vbr}
C {devices/lab_pin.sym} 2020 530 0 1 {name=l26c lab=vss}
C {devices/lab_pin.sym} 2020 500 0 1 {name=l26d lab=vss}
T {nfet unit 3/12: strong inversion, 36 um2 for low flicker; every sink repeats it} 2060 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=Mb W=1 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l27a lab=vbc}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l27b lab=vbc}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l27c lab=vbc_top}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l27d lab=vdd}
T {10 uA/sq: vbc one Vsg plus 0.3 V below vdd} 2060 655 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 850 0 0 {name=Mbn W=3 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 820 0 1 {name=l28a lab=vbc}
C {devices/lab_pin.sym} 1980 850 0 0 {name=l28b lab=vbr}
C {devices/lab_pin.sym} 2020 880 0 1 {name=l28c lab=vss}
C {devices/lab_pin.sym} 2020 850 0 1 {name=l28d lab=vss}
T {one nfet unit on the unfiltered copy: vbc follows the master at once} 2060 805 0 0 0.2 0.2 {}

T {Reference filter} 2000 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1050 0 0 {name=Rn[4:0] W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 1020 0 1 {name=l50a lab=vbr,fr[3:0]}
C {devices/lab_pin.sym} 2000 1080 0 1 {name=l50b lab=fr[3:0],vbn}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l50c lab=vss}
T {54 kOhm into the 8 pF of sink gates: 350 kHz at tt} 2060 1005 0 0 0.2 0.2 {}
T {The sinks see the master through this filter, so the noise of the OTA, the
master and the reference copy is cut above about 350 kHz before it reaches vbpsw.
The sink gates are the filter capacitor. A lower corner would slow the bias start-up.} 2000 1300 0 0 0.2 0.2 {}

T {Gate-bias sinks} 2500 -120 0 0 0.3 0.3 {}
T {The diodes that these sinks feed sit in jujrc_ramp beside the legs that copy them.} 2500 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 500 0 0 {name=Ms[7:0] W=3 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 470 0 1 {name=l32a lab=vbpsw}
C {devices/lab_pin.sym} 2480 500 0 0 {name=l32b lab=vbn}
C {devices/lab_pin.sym} 2520 530 0 1 {name=l32c lab=vss}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l32d lab=vss}
T {20 uA into the low-range diode} 2560 455 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 650 0 0 {name=Msh[16:0] W=3 L=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 620 0 1 {name=l33a lab=sh}
C {devices/lab_pin.sym} 2480 650 0 0 {name=l33b lab=vbn}
C {devices/lab_pin.sym} 2520 680 0 1 {name=l33c lab=vss}
C {devices/lab_pin.sym} 2520 650 0 1 {name=l33d lab=vss}
T {42.5 uA into the 16-unit high-range diode, ratio 9.5} 2560 605 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=Mssw W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 770 0 1 {name=l34a lab=vbpsw_high}
C {devices/lab_pin.sym} 2480 800 0 0 {name=l34b lab=range}
C {devices/lab_pin.sym} 2520 830 0 1 {name=l34c lab=sh}
C {devices/lab_pin.sym} 2520 800 0 1 {name=l34d lab=vss}
T {drain side: no degeneration} 2560 755 0 0 0.2 0.2 {}

T {Wire estimates} 3000 -120 0 0 0.3 0.3 {}
C {devices/capa.sym} 3000 0 0 0 {name=Cw1 value=2f m=1}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l40a lab=enb}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l40b lab=vss}
C {devices/capa.sym} 3000 100 0 0 {name=Cw2 value=2f m=1}
C {devices/lab_pin.sym} 3000 70 0 1 {name=l41a lab=xm}
C {devices/lab_pin.sym} 3000 130 0 1 {name=l41b lab=vss}
C {devices/capa.sym} 3000 200 0 0 {name=Cw3 value=2f m=1}
C {devices/lab_pin.sym} 3000 170 0 1 {name=l42a lab=vbn}
C {devices/lab_pin.sym} 3000 230 0 1 {name=l42b lab=vss}
C {devices/capa.sym} 3000 400 0 0 {name=Cw5 value=2f m=1}
C {devices/lab_pin.sym} 3000 370 0 1 {name=l44a lab=sh}
C {devices/lab_pin.sym} 3000 430 0 1 {name=l44b lab=vss}
C {devices/capa.sym} 3000 500 0 0 {name=Cw6 value=2f m=1}
C {devices/lab_pin.sym} 3000 470 0 1 {name=l45a lab=t4}
C {devices/lab_pin.sym} 3000 530 0 1 {name=l45b lab=vss}
C {devices/capa.sym} 3000 600 0 0 {name=Cw7 value=2f m=1}
C {devices/lab_pin.sym} 3000 570 0 1 {name=l46a lab=t3}
C {devices/lab_pin.sym} 3000 630 0 1 {name=l46b lab=vss}
C {devices/capa.sym} 3000 700 0 0 {name=Cw8 value=2f m=1}
C {devices/lab_pin.sym} 3000 670 0 1 {name=l47a lab=t2}
C {devices/lab_pin.sym} 3000 730 0 1 {name=l47b lab=vss}
C {devices/capa.sym} 3000 800 0 0 {name=Cw9 value=2f m=1}
C {devices/lab_pin.sym} 3000 770 0 1 {name=l48a lab=t1}
C {devices/lab_pin.sym} 3000 830 0 1 {name=l48b lab=vss}
C {devices/capa.sym} 3000 1000 0 0 {name=Cw11 value=2f m=1}
C {devices/lab_pin.sym} 3000 970 0 1 {name=l52a lab=vbr}
C {devices/lab_pin.sym} 3000 1030 0 1 {name=l52b lab=vss}
C {devices/capa.sym} 3000 900 0 0 {name=Cw10 value=2f m=1}
C {devices/lab_pin.sym} 3000 870 0 1 {name=l49a lab=t0}
C {devices/lab_pin.sym} 3000 930 0 1 {name=l49b lab=vss}
T {Divider switch and range dummy} 3340 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=Mdsw W=20 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -30 0 1 {name=lq1 lab=dsw}
C {devices/lab_pin.sym} 3420 30 0 1 {name=lq2 lab=vss}
C {devices/lab_pin.sym} 3380 0 0 0 {name=lq3 lab=en}
C {devices/lab_pin.sym} 3420 0 0 1 {name=lq4 lab=vss}
T {opens the divider while en is low: about 30 Ohm, 0.1 % of its lower half} 3460 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 160 0 0 {name=Mri_p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 190 0 1 {name=lq5 lab=range_b}
C {devices/lab_pin.sym} 3420 130 0 1 {name=lq6 lab=vdd}
C {devices/lab_pin.sym} 3380 160 0 0 {name=lq7 lab=range}
C {devices/lab_pin.sym} 3420 160 0 1 {name=lq8 lab=vdd}
T {minimum inverter} 3460 155 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 320 0 0 {name=Mri_n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 290 0 1 {name=lq9 lab=range_b}
C {devices/lab_pin.sym} 3420 350 0 1 {name=lq10 lab=vss}
C {devices/lab_pin.sym} 3380 320 0 0 {name=lq11 lab=range}
C {devices/lab_pin.sym} 3420 320 0 1 {name=lq12 lab=vss}
T {minimum inverter} 3460 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 480 0 0 {name=Msswd W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 450 0 1 {name=lq13 lab=dummy}
C {devices/lab_pin.sym} 3420 510 0 1 {name=lq14 lab=sh}
C {devices/lab_pin.sym} 3380 480 0 0 {name=lq15 lab=range_b}
C {devices/lab_pin.sym} 3420 480 0 1 {name=lq16 lab=vss}
T {as Mssw: high-range sinks into the dummy in the low range} 3460 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 640 0 0 {name=Mdd W=15.2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 670 0 1 {name=lq17 lab=dummy}
C {devices/lab_pin.sym} 3420 610 0 1 {name=lq18 lab=vdd}
C {devices/lab_pin.sym} 3380 640 0 0 {name=lq19 lab=dummy}
C {devices/lab_pin.sym} 3420 640 0 1 {name=lq20 lab=vdd}
T {the 16 high-range diode units in one: sh stays at its running level} 3460 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 1280 0 0 {name=Mbs W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 1310 0 1 {name=lq101 lab=vbc_top}
C {devices/lab_pin.sym} 3420 1250 0 1 {name=lq102 lab=vdd}
C {devices/lab_pin.sym} 3380 1280 0 0 {name=lq103 lab=enb}
C {devices/lab_pin.sym} 3420 1280 0 1 {name=lq104 lab=vdd}
T {opens the vbc diode while en is low, so the park at vss draws no current} 3460 1275 0 0 0.2 0.2 {}
