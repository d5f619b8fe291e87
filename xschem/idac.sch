v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
idac.sch   ten-bit integral current DAC
============================================================} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=idac_ref}
C {ipin.sym} -400 -440 0 0 {name=p14 lab=fast}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=code9}
C {ipin.sym} -400 -320 0 0 {name=p2 lab=code8}
C {ipin.sym} -400 -280 0 0 {name=p3 lab=code7}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=code6}
C {ipin.sym} -400 -200 0 0 {name=p5 lab=code5}
C {ipin.sym} -400 -160 0 0 {name=p6 lab=code4}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=code3}
C {ipin.sym} -400 -80 0 0 {name=p8 lab=code2}
C {ipin.sym} -400 -40 0 0 {name=p9 lab=code1}
C {ipin.sym} -400 0 0 0 {name=p10 lab=code0}
C {opin.sym} -400 40 0 0 {name=p11 lab=iout}
C {iopin.sym} -400 80 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p13 lab=vss}
T {reference mirrors} -80 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MND L=8 W=1 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=idac_ref}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=idac_ref}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {L=8: matching; 16 units of 0.625 uA at 0.25 V overdrive} 60 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNM L=8 W=1 nf=1 mult=9 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=vpm}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=idac_ref}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
T {9 of 16 units: 5.625 uA, ten main units of 562.5 nA} 580 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 0 0 0 {name=MPR L=10 W=2 nf=1 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=vpm}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=vpm}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {low VT leaves MNM in saturation at ss, -40 C; unit W=2 L=10: 0.3 V overdrive, 20 um2 for matching} 1100 40 0 0 0.18 0.18 {}
T {sub-reference for the low five bits} -80 180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPS L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 300 0 1 {name=l14 lab=vpm}
C {lab_pin.sym} 20 330 0 0 {name=l15 lab=vns}
C {lab_pin.sym} 20 300 0 0 {name=l16 lab=vdd}
T {one main unit, 562.5 nA} 60 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MNSD L=8 W=1 nf=1 mult=25 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l17 lab=vns}
C {lab_pin.sym} 500 300 0 1 {name=l18 lab=vns}
C {lab_pin.sym} 540 330 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l20 lab=vss}
T {25 units share 562.5 nA} 580 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MNSC L=8 W=0.98 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 270 0 0 {name=l21 lab=vps}
C {lab_pin.sym} 1020 300 0 1 {name=l22 lab=vns}
C {lab_pin.sym} 1060 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1060 300 0 0 {name=l24 lab=vss}
T {3 of 25 at W=0.98 rather than 1 of 8 trims the low-bit segment 6 % down to the main units} 1100 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 300 0 0 {name=MPSD L=20 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1540 300 0 1 {name=l26 lab=vps}
C {lab_pin.sym} 1580 330 0 0 {name=l27 lab=vps}
C {lab_pin.sym} 1580 300 0 0 {name=l28 lab=vdd}
T {unit W=0.5 L=20: 17.58 nA, moderate inversion} 1620 340 0 0 0.18 0.18 {}
T {weighted sources and steering} -80 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MC9 L=10 W=2 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=l30 lab=vpm}
C {lab_pin.sym} 20 630 0 0 {name=l31 lab=cell9}
C {lab_pin.sym} 20 600 0 0 {name=l32 lab=vdd}
T {16 main units, 512 LSB} 60 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=MO9 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l33 lab=cell9}
C {lab_pin.sym} 500 600 0 1 {name=l34 lab=codeb9}
C {lab_pin.sym} 540 630 0 0 {name=l35 lab=iout}
C {lab_pin.sym} 540 600 0 0 {name=l36 lab=vdd}
T {W=0.5 per main unit: equal current density holds every cell drain at one voltage} 580 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 600 0 0 {name=MD9 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l37 lab=cell9}
C {lab_pin.sym} 1020 600 0 1 {name=l38 lab=code9}
C {lab_pin.sym} 1060 630 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l40 lab=vdd}
T {matched to the iout switch} 1100 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 600 0 0 {name=MIP9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1540 600 0 1 {name=l42 lab=code9}
C {lab_pin.sym} 1580 630 0 0 {name=l43 lab=codeb9}
C {lab_pin.sym} 1580 600 0 0 {name=l44 lab=vdd}
T {minimum inverter} 1620 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 600 0 0 {name=MIN9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 570 0 0 {name=l45 lab=codeb9}
C {lab_pin.sym} 2060 600 0 1 {name=l46 lab=code9}
C {lab_pin.sym} 2100 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2100 600 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 600 0 0 {name=MC8 L=10 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 2580 600 0 1 {name=l50 lab=vpm}
C {lab_pin.sym} 2620 630 0 0 {name=l51 lab=cell8}
C {lab_pin.sym} 2620 600 0 0 {name=l52 lab=vdd}
T {8 main units, 256 LSB} 2660 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 600 0 0 {name=MO8 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 570 0 0 {name=l53 lab=cell8}
C {lab_pin.sym} 3100 600 0 1 {name=l54 lab=codeb8}
C {lab_pin.sym} 3140 630 0 0 {name=l55 lab=iout}
C {lab_pin.sym} 3140 600 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3640 600 0 0 {name=MD8 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 570 0 0 {name=l57 lab=cell8}
C {lab_pin.sym} 3620 600 0 1 {name=l58 lab=code8}
C {lab_pin.sym} 3660 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 3660 600 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 600 0 0 {name=MIP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 4140 600 0 1 {name=l62 lab=code8}
C {lab_pin.sym} 4180 630 0 0 {name=l63 lab=codeb8}
C {lab_pin.sym} 4180 600 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4680 600 0 0 {name=MIN8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 570 0 0 {name=l65 lab=codeb8}
C {lab_pin.sym} 4660 600 0 1 {name=l66 lab=code8}
C {lab_pin.sym} 4700 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 4700 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 900 0 0 {name=MC7 L=10 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} -20 900 0 1 {name=l70 lab=vpm}
C {lab_pin.sym} 20 930 0 0 {name=l71 lab=cell7}
C {lab_pin.sym} 20 900 0 0 {name=l72 lab=vdd}
T {4 main units, 128 LSB} 60 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 900 0 0 {name=MO7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l73 lab=cell7}
C {lab_pin.sym} 500 900 0 1 {name=l74 lab=codeb7}
C {lab_pin.sym} 540 930 0 0 {name=l75 lab=iout}
C {lab_pin.sym} 540 900 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 900 0 0 {name=MD7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l77 lab=cell7}
C {lab_pin.sym} 1020 900 0 1 {name=l78 lab=code7}
C {lab_pin.sym} 1060 930 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1060 900 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 900 0 0 {name=MIP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1540 900 0 1 {name=l82 lab=code7}
C {lab_pin.sym} 1580 930 0 0 {name=l83 lab=codeb7}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 900 0 0 {name=MIN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l85 lab=codeb7}
C {lab_pin.sym} 2060 900 0 1 {name=l86 lab=code7}
C {lab_pin.sym} 2100 930 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2100 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 900 0 0 {name=MC6 L=10 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2580 900 0 1 {name=l90 lab=vpm}
C {lab_pin.sym} 2620 930 0 0 {name=l91 lab=cell6}
C {lab_pin.sym} 2620 900 0 0 {name=l92 lab=vdd}
T {2 main units, 64 LSB} 2660 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 900 0 0 {name=MO6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 870 0 0 {name=l93 lab=cell6}
C {lab_pin.sym} 3100 900 0 1 {name=l94 lab=codeb6}
C {lab_pin.sym} 3140 930 0 0 {name=l95 lab=iout}
C {lab_pin.sym} 3140 900 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3640 900 0 0 {name=MD6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 870 0 0 {name=l97 lab=cell6}
C {lab_pin.sym} 3620 900 0 1 {name=l98 lab=code6}
C {lab_pin.sym} 3660 930 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3660 900 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 900 0 0 {name=MIP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 870 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 4140 900 0 1 {name=l102 lab=code6}
C {lab_pin.sym} 4180 930 0 0 {name=l103 lab=codeb6}
C {lab_pin.sym} 4180 900 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4680 900 0 0 {name=MIN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 870 0 0 {name=l105 lab=codeb6}
C {lab_pin.sym} 4660 900 0 1 {name=l106 lab=code6}
C {lab_pin.sym} 4700 930 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 4700 900 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MC5 L=10 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1200 0 1 {name=l110 lab=vpm}
C {lab_pin.sym} 20 1230 0 0 {name=l111 lab=cell5}
C {lab_pin.sym} 20 1200 0 0 {name=l112 lab=vdd}
T {1 main unit, 32 LSB} 60 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=MO5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l113 lab=cell5}
C {lab_pin.sym} 500 1200 0 1 {name=l114 lab=codeb5}
C {lab_pin.sym} 540 1230 0 0 {name=l115 lab=iout}
C {lab_pin.sym} 540 1200 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=MD5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l117 lab=cell5}
C {lab_pin.sym} 1020 1200 0 1 {name=l118 lab=code5}
C {lab_pin.sym} 1060 1230 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1060 1200 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1200 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1540 1200 0 1 {name=l122 lab=code5}
C {lab_pin.sym} 1580 1230 0 0 {name=l123 lab=codeb5}
C {lab_pin.sym} 1580 1200 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1200 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 0 {name=l125 lab=codeb5}
C {lab_pin.sym} 2060 1200 0 1 {name=l126 lab=code5}
C {lab_pin.sym} 2100 1230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2100 1200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1200 0 0 {name=MC4 L=20 W=0.5 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2580 1200 0 1 {name=l130 lab=vps}
C {lab_pin.sym} 2620 1230 0 0 {name=l131 lab=cell4}
C {lab_pin.sym} 2620 1200 0 0 {name=l132 lab=vdd}
T {16 sub units, 16 LSB} 2660 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1200 0 0 {name=MO4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1170 0 0 {name=l133 lab=cell4}
C {lab_pin.sym} 3100 1200 0 1 {name=l134 lab=codeb4}
C {lab_pin.sym} 3140 1230 0 0 {name=l135 lab=iout}
C {lab_pin.sym} 3140 1200 0 0 {name=l136 lab=vdd}
T {minimum size: the low bits carry under 0.3 uA} 3180 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1200 0 0 {name=MD4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 1170 0 0 {name=l137 lab=cell4}
C {lab_pin.sym} 3620 1200 0 1 {name=l138 lab=code4}
C {lab_pin.sym} 3660 1230 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 3660 1200 0 0 {name=l140 lab=vdd}
T {matched to the iout switch} 3700 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1200 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 1170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 4140 1200 0 1 {name=l142 lab=code4}
C {lab_pin.sym} 4180 1230 0 0 {name=l143 lab=codeb4}
C {lab_pin.sym} 4180 1200 0 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1200 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 1170 0 0 {name=l145 lab=codeb4}
C {lab_pin.sym} 4660 1200 0 1 {name=l146 lab=code4}
C {lab_pin.sym} 4700 1230 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 4700 1200 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1500 0 0 {name=MC3 L=20 W=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} -20 1500 0 1 {name=l150 lab=vps}
C {lab_pin.sym} 20 1530 0 0 {name=l151 lab=cell3}
C {lab_pin.sym} 20 1500 0 0 {name=l152 lab=vdd}
T {8 sub units, 8 LSB} 60 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MO3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l153 lab=cell3}
C {lab_pin.sym} 500 1500 0 1 {name=l154 lab=codeb3}
C {lab_pin.sym} 540 1530 0 0 {name=l155 lab=iout}
C {lab_pin.sym} 540 1500 0 0 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1500 0 0 {name=MD3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 0 {name=l157 lab=cell3}
C {lab_pin.sym} 1020 1500 0 1 {name=l158 lab=code3}
C {lab_pin.sym} 1060 1530 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1060 1500 0 0 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1500 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1540 1500 0 1 {name=l162 lab=code3}
C {lab_pin.sym} 1580 1530 0 0 {name=l163 lab=codeb3}
C {lab_pin.sym} 1580 1500 0 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1500 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l165 lab=codeb3}
C {lab_pin.sym} 2060 1500 0 1 {name=l166 lab=code3}
C {lab_pin.sym} 2100 1530 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2100 1500 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1500 0 0 {name=MC2 L=20 W=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 2580 1500 0 1 {name=l170 lab=vps}
C {lab_pin.sym} 2620 1530 0 0 {name=l171 lab=cell2}
C {lab_pin.sym} 2620 1500 0 0 {name=l172 lab=vdd}
T {4 sub units, 4 LSB} 2660 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1500 0 0 {name=MO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1470 0 0 {name=l173 lab=cell2}
C {lab_pin.sym} 3100 1500 0 1 {name=l174 lab=codeb2}
C {lab_pin.sym} 3140 1530 0 0 {name=l175 lab=iout}
C {lab_pin.sym} 3140 1500 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1500 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 1470 0 0 {name=l177 lab=cell2}
C {lab_pin.sym} 3620 1500 0 1 {name=l178 lab=code2}
C {lab_pin.sym} 3660 1530 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 3660 1500 0 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1500 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 1470 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 4140 1500 0 1 {name=l182 lab=code2}
C {lab_pin.sym} 4180 1530 0 0 {name=l183 lab=codeb2}
C {lab_pin.sym} 4180 1500 0 0 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1500 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 1470 0 0 {name=l185 lab=codeb2}
C {lab_pin.sym} 4660 1500 0 1 {name=l186 lab=code2}
C {lab_pin.sym} 4700 1530 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 4700 1500 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MC1 L=20 W=0.5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} -20 1800 0 1 {name=l190 lab=vps}
C {lab_pin.sym} 20 1830 0 0 {name=l191 lab=cell1}
C {lab_pin.sym} 20 1800 0 0 {name=l192 lab=vdd}
T {2 sub units, 2 LSB} 60 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1800 0 0 {name=MO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l193 lab=cell1}
C {lab_pin.sym} 500 1800 0 1 {name=l194 lab=codeb1}
C {lab_pin.sym} 540 1830 0 0 {name=l195 lab=iout}
C {lab_pin.sym} 540 1800 0 0 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1800 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l197 lab=cell1}
C {lab_pin.sym} 1020 1800 0 1 {name=l198 lab=code1}
C {lab_pin.sym} 1060 1830 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 1800 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 1540 1800 0 1 {name=l202 lab=code1}
C {lab_pin.sym} 1580 1830 0 0 {name=l203 lab=codeb1}
C {lab_pin.sym} 1580 1800 0 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1800 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l205 lab=codeb1}
C {lab_pin.sym} 2060 1800 0 1 {name=l206 lab=code1}
C {lab_pin.sym} 2100 1830 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2100 1800 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 1800 0 0 {name=MC0 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2580 1800 0 1 {name=l210 lab=vps}
C {lab_pin.sym} 2620 1830 0 0 {name=l211 lab=cell0}
C {lab_pin.sym} 2620 1800 0 0 {name=l212 lab=vdd}
T {1 sub unit, 1 LSB} 2660 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 1800 0 0 {name=MO0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1770 0 0 {name=l213 lab=cell0}
C {lab_pin.sym} 3100 1800 0 1 {name=l214 lab=codeb0}
C {lab_pin.sym} 3140 1830 0 0 {name=l215 lab=iout}
C {lab_pin.sym} 3140 1800 0 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3640 1800 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 1770 0 0 {name=l217 lab=cell0}
C {lab_pin.sym} 3620 1800 0 1 {name=l218 lab=code0}
C {lab_pin.sym} 3660 1830 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 3660 1800 0 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4160 1800 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 1770 0 0 {name=l221 lab=vdd}
C {lab_pin.sym} 4140 1800 0 1 {name=l222 lab=code0}
C {lab_pin.sym} 4180 1830 0 0 {name=l223 lab=codeb0}
C {lab_pin.sym} 4180 1800 0 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4680 1800 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4700 1770 0 0 {name=l225 lab=codeb0}
C {lab_pin.sym} 4660 1800 0 1 {name=l226 lab=code0}
C {lab_pin.sym} 4700 1830 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 4700 1800 0 0 {name=l228 lab=vss}
C {capa.sym} 0 2100 0 0 {name=CWO value=10f m=1}
C {lab_pin.sym} 0 2070 0 0 {name=l229 lab=iout}
C {lab_pin.sym} 0 2130 0 0 {name=l230 lab=vss}
T {wire} 60 2140 0 0 0.18 0.18 {}
T {start helper for the main line} -80 2280 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MFIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} -20 2400 0 1 {name=l302 lab=fast}
C {lab_pin.sym} 20 2430 0 0 {name=l303 lab=fastb}
C {lab_pin.sym} 20 2400 0 0 {name=l304 lab=vdd}
T {minimum inverter} 60 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2400 0 0 {name=MFIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l305 lab=fastb}
C {lab_pin.sym} 500 2400 0 1 {name=l306 lab=fast}
C {lab_pin.sym} 540 2430 0 0 {name=l307 lab=vss}
C {lab_pin.sym} 540 2400 0 0 {name=l308 lab=vss}
T {minimum inverter} 580 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 2400 0 0 {name=MPRF L=10 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 2370 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} 1020 2400 0 1 {name=l310 lab=helper}
C {lab_pin.sym} 1060 2430 0 0 {name=l311 lab=helper}
C {lab_pin.sym} 1060 2400 0 0 {name=l312 lab=vdd}
T {40 units of MPR at its density: vpm lands where MPR alone holds it, with five times the diode gm} 1100 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2400 0 0 {name=MNMF L=8 W=1 nf=1 mult=36 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2370 0 0 {name=l313 lab=helper}
C {lab_pin.sym} 1540 2400 0 1 {name=l314 lab=helper_gate}
C {lab_pin.sym} 1580 2430 0 0 {name=l315 lab=vss}
C {lab_pin.sym} 1580 2400 0 0 {name=l316 lab=vss}
T {36 MNM units, 22.5 uA, so MPRF runs at the density of MPR} 1620 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2400 0 0 {name=MTLN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2370 0 0 {name=l317 lab=helper}
C {lab_pin.sym} 2060 2400 0 1 {name=l318 lab=fast}
C {lab_pin.sym} 2100 2430 0 0 {name=l319 lab=vpm}
C {lab_pin.sym} 2100 2400 0 0 {name=l320 lab=vss}
T {W=2 keeps the line switch drop small while vpm slews; it carries only the pair mismatch when settled} 2140 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 2400 0 0 {name=MTLP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2370 0 0 {name=l321 lab=vpm}
C {lab_pin.sym} 2580 2400 0 1 {name=l322 lab=fastb}
C {lab_pin.sym} 2620 2430 0 0 {name=l323 lab=helper}
C {lab_pin.sym} 2620 2400 0 0 {name=l324 lab=vdd}
T {as MTLN} 2660 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=MTRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l325 lab=idac_ref}
C {lab_pin.sym} -20 2700 0 1 {name=l326 lab=fast}
C {lab_pin.sym} 20 2730 0 0 {name=l327 lab=helper_gate}
C {lab_pin.sym} 20 2700 0 0 {name=l328 lab=vss}
T {W=2: the gate line of MNMF follows idac_ref within a few ns} 60 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 2700 0 0 {name=MTRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2670 0 0 {name=l329 lab=helper_gate}
C {lab_pin.sym} 500 2700 0 1 {name=l330 lab=fastb}
C {lab_pin.sym} 540 2730 0 0 {name=l331 lab=idac_ref}
C {lab_pin.sym} 540 2700 0 0 {name=l332 lab=vdd}
T {as MTRN} 580 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2700 0 0 {name=MOFF L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 0 {name=l333 lab=helper_gate}
C {lab_pin.sym} 1020 2700 0 1 {name=l334 lab=fastb}
C {lab_pin.sym} 1060 2730 0 0 {name=l335 lab=vss}
C {lab_pin.sym} 1060 2700 0 0 {name=l336 lab=vss}
T {L=1: a weak pull-down draws little from idac_ref while the gate switch opens} 1100 2740 0 0 0.18 0.18 {}
