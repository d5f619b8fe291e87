v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch   bias currents, vcm and cascode gates
============================================================} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p0 lab=en}
C {ipin.sym} -400 -360 0 0 {name=p1 lab=fast}
C {opin.sym} -400 -320 0 0 {name=p2 lab=iunit}
C {opin.sym} -400 -280 0 0 {name=p3 lab=icp_ref}
C {opin.sym} -400 -240 0 0 {name=p4 lab=idac_ref}
C {opin.sym} -400 -200 0 0 {name=p5 lab=vcm}
C {opin.sym} -400 -160 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -120 0 0 {name=p7 lab=vbp}
C {iopin.sym} -400 -80 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p9 lab=vss}
T {enable inverter} -80 -120 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum inverter} 60 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MENN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 500 0 0 1 {name=l6 lab=en}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MFSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l10 lab=fast}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=fastb}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
T {minimum inverter} 1100 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MFSN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=fastb}
C {lab_pin.sym} 1540 0 0 1 {name=l14 lab=fast}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MFEP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 2060 0 0 1 {name=l18 lab=en}
C {lab_pin.sym} 2100 30 0 0 {name=l19 lab=fastenb}
C {lab_pin.sym} 2100 0 0 0 {name=l20 lab=vdd}
T {minimum NAND gate} 2140 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MFEP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2580 0 0 1 {name=l22 lab=fast}
C {lab_pin.sym} 2620 30 0 0 {name=l23 lab=fastenb}
C {lab_pin.sym} 2620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3120 0 0 0 {name=MFEN1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 -30 0 0 {name=l25 lab=fastenb}
C {lab_pin.sym} 3100 0 0 1 {name=l26 lab=en}
C {lab_pin.sym} 3140 30 0 0 {name=l27 lab=vfe}
C {lab_pin.sym} 3140 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3640 0 0 0 {name=MFEN2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 -30 0 0 {name=l29 lab=vfe}
C {lab_pin.sym} 3620 0 0 1 {name=l30 lab=fast}
C {lab_pin.sym} 3660 30 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 3660 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MFIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -20 300 0 1 {name=l34 lab=fastenb}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=fasten}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=vdd}
T {minimum inverter} 60 340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 300 0 0 {name=MFIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 0 {name=l37 lab=fasten}
C {lab_pin.sym} 500 300 0 1 {name=l38 lab=fastenb}
C {lab_pin.sym} 540 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 540 300 0 0 {name=l40 lab=vss}
T {PTAT core} -80 480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 600 0 1 {name=l42 lab=vgp}
C {lab_pin.sym} 20 630 0 0 {name=l43 lab=vgn}
C {lab_pin.sym} 20 600 0 0 {name=l44 lab=vdd}
T {low VT keeps vgp up for MN2 at ss, -40 C; L=2: matching; W=4: 0.3 V overdrive at 5 uA} 60 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 600 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 500 600 0 1 {name=l46 lab=vgp}
C {lab_pin.sym} 540 630 0 0 {name=l47 lab=vgp}
C {lab_pin.sym} 540 600 0 0 {name=l48 lab=vdd}
T {matched to MP1} 580 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 600 0 0 {name=MN1 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 570 0 0 {name=l49 lab=vgn}
C {lab_pin.sym} 1020 600 0 1 {name=l50 lab=vgn}
C {lab_pin.sym} 1060 630 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1060 600 0 0 {name=l52 lab=vss}
T {W/L=40: weak inversion at 5 uA} 1100 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 600 0 0 {name=MN2 L=1 W=40 nf=8 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 570 0 0 {name=l53 lab=vgp}
C {lab_pin.sym} 1540 600 0 1 {name=l54 lab=vgn}
C {lab_pin.sym} 1580 630 0 0 {name=l55 lab=vrb}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=vss}
T {K=8 copies of MN1 for dVGS = n UT ln 8} 1620 640 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 600 0 0 {name=RB L=31.0 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 570 0 0 {name=l57 lab=vrb}
C {lab_pin.sym} 2080 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 2060 600 0 1 {name=l59 lab=vss}
T {L=31.0: 5 uA from dVGS; same film as the pump R} 2140 640 0 0 0.18 0.18 {}
T {PTAT start-up and disable} -80 780 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MSP1 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} -20 900 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 20 930 0 0 {name=l62 lab=sp}
C {lab_pin.sym} 20 900 0 0 {name=l63 lab=vdd}
T {L=8: pull-up of 1.4 uA, under the 4 uA the detector sinks} 60 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 900 0 0 {name=MSD1 L=1 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 870 0 0 {name=l64 lab=sp}
C {lab_pin.sym} 500 900 0 1 {name=l65 lab=vgn}
C {lab_pin.sym} 540 930 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 540 900 0 0 {name=l67 lab=vss}
T {copy of MN1: sinks 5 uA once the core runs} 580 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 900 0 0 {name=MSI1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 870 0 0 {name=l68 lab=vgp}
C {lab_pin.sym} 1020 900 0 1 {name=l69 lab=sp}
C {lab_pin.sym} 1060 930 0 0 {name=l70 lab=vgn}
C {lab_pin.sym} 1060 900 0 0 {name=l71 lab=vss}
T {small injector into both core nodes} 1100 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 900 0 0 {name=MSO1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 870 0 0 {name=l72 lab=sp}
C {lab_pin.sym} 1540 900 0 1 {name=l73 lab=enb}
C {lab_pin.sym} 1580 930 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1580 900 0 0 {name=l75 lab=vss}
T {minimum switch} 1620 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 900 0 0 {name=MOF1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 870 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 2060 900 0 1 {name=l77 lab=en}
C {lab_pin.sym} 2100 930 0 0 {name=l78 lab=vgp}
C {lab_pin.sym} 2100 900 0 0 {name=l79 lab=vdd}
T {minimum switch} 2140 940 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 900 0 0 {name=MOF2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=l80 lab=vgn}
C {lab_pin.sym} 2580 900 0 1 {name=l81 lab=enb}
C {lab_pin.sym} 2620 930 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 2620 900 0 0 {name=l83 lab=vss}
T {minimum switch} 2660 940 0 0 0.18 0.18 {}
T {VGS core} -80 1080 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1200 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} -20 1200 0 1 {name=l85 lab=va}
C {lab_pin.sym} 20 1230 0 0 {name=l86 lab=va}
C {lab_pin.sym} 20 1200 0 0 {name=l87 lab=vdd}
T {low VT leaves headroom for MN3 above VGS of MN4; W=4 L=2 at 5 uA} 60 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1200 0 0 {name=MP4 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1170 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 500 1200 0 1 {name=l89 lab=va}
C {lab_pin.sym} 540 1230 0 0 {name=l90 lab=vb}
C {lab_pin.sym} 540 1200 0 0 {name=l91 lab=vdd}
T {matched to MP3} 580 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1200 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1170 0 0 {name=l92 lab=va}
C {lab_pin.sym} 1020 1200 0 1 {name=l93 lab=vb}
C {lab_pin.sym} 1060 1230 0 0 {name=l94 lab=vr}
C {lab_pin.sym} 1060 1200 0 0 {name=l95 lab=vss}
T {follower; W=4 keeps its VGS small} 1100 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=MN4 L=1.0 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1170 0 0 {name=l96 lab=vb}
C {lab_pin.sym} 1540 1200 0 1 {name=l97 lab=vr}
C {lab_pin.sym} 1580 1230 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1580 1200 0 0 {name=l99 lab=vss}
T {W/L=40/1.0: VGS slope sets the TC balance} 1620 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2080 1200 0 0 {name=RV L=219.8 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2080 1170 0 0 {name=l100 lab=vr}
C {lab_pin.sym} 2080 1230 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 2060 1200 0 1 {name=l102 lab=vss}
T {L=219.8: 5 uA from VGS of MN4} 2140 1240 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 1200 0 0 {name=CCV model=cap_mim_m3_1 W=30 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 2600 1170 0 0 {name=l103 lab=vb}
C {lab_pin.sym} 2600 1230 0 0 {name=l104 lab=vss}
T {3 pF: dominant pole at vb, loop crosses near 8 MHz} 2660 1240 0 0 0.18 0.18 {}
T {VGS start-up and disable} -80 1380 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MSP2 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} -20 1500 0 1 {name=l106 lab=enb}
C {lab_pin.sym} 20 1530 0 0 {name=l107 lab=sv}
C {lab_pin.sym} 20 1500 0 0 {name=l108 lab=vdd}
T {L=8: pull-up of 1.4 uA, under the 4 uA the detector sinks} 60 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MSD2 L=1.0 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1470 0 0 {name=l109 lab=sv}
C {lab_pin.sym} 500 1500 0 1 {name=l110 lab=vr}
C {lab_pin.sym} 540 1530 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 540 1500 0 0 {name=l112 lab=vss}
T {copy of MN4: sinks 5 uA once the core runs} 580 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 1500 0 0 {name=MSI2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1060 1470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1020 1500 0 1 {name=l114 lab=sv}
C {lab_pin.sym} 1060 1530 0 0 {name=l115 lab=vb}
C {lab_pin.sym} 1060 1500 0 0 {name=l116 lab=vss}
T {low VT follower lifts vb and CCV near their final 1.3 V; more current only strengthens MSD2} 1100 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1500 0 0 {name=MSO2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1470 0 0 {name=l117 lab=sv}
C {lab_pin.sym} 1540 1500 0 1 {name=l118 lab=enb}
C {lab_pin.sym} 1580 1530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 1580 1500 0 0 {name=l120 lab=vss}
T {minimum switch} 1620 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1500 0 0 {name=MOF3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 2060 1500 0 1 {name=l122 lab=en}
C {lab_pin.sym} 2100 1530 0 0 {name=l123 lab=va}
C {lab_pin.sym} 2100 1500 0 0 {name=l124 lab=vdd}
T {minimum switch} 2140 1540 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1500 0 0 {name=MOF4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 0 {name=l125 lab=vb}
C {lab_pin.sym} 2580 1500 0 1 {name=l126 lab=enb}
C {lab_pin.sym} 2620 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2620 1500 0 0 {name=l128 lab=vss}
T {minimum switch} 2660 1540 0 0 0.18 0.18 {}
T {sum and iunit line} -80 1680 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MCP1 L=2 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -20 1800 0 1 {name=l130 lab=vgp}
C {lab_pin.sym} 20 1830 0 0 {name=l131 lab=vns}
C {lab_pin.sym} 20 1800 0 0 {name=l132 lab=vdd}
T {W=3.8: 0.95 of MP1 sets iunit at 10 uA} 60 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 1800 0 0 {name=MCV1 L=2 W=3.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 1770 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 500 1800 0 1 {name=l134 lab=va}
C {lab_pin.sym} 540 1830 0 0 {name=l135 lab=vns}
C {lab_pin.sym} 540 1800 0 0 {name=l136 lab=vdd}
T {0.95 of MP3 as MCP1; RV sets the VGS share at 1.16 x PTAT} 580 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1800 0 0 {name=MNS L=4 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 1770 0 0 {name=l137 lab=vns}
C {lab_pin.sym} 1020 1800 0 1 {name=l138 lab=vns}
C {lab_pin.sym} 1060 1830 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 1060 1800 0 0 {name=l140 lab=vss}
T {L=4: matching; W=4: 0.25 V overdrive at 5 uA} 1100 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1800 0 0 {name=MNU L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 1770 0 0 {name=l141 lab=vpu}
C {lab_pin.sym} 1540 1800 0 1 {name=l142 lab=vns}
C {lab_pin.sym} 1580 1830 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 1580 1800 0 0 {name=l144 lab=vss}
T {x4 of MNS: 40 uA charges the filter fast} 1620 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 1800 0 0 {name=MPU L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2060 1800 0 1 {name=l146 lab=vpu}
C {lab_pin.sym} 2100 1830 0 0 {name=l147 lab=vpu}
C {lab_pin.sym} 2100 1800 0 0 {name=l148 lab=vdd}
T {matched to MP1, 40 uA} 2140 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1800 0 0 {name=MOFU L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1770 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 2580 1800 0 1 {name=l150 lab=en}
C {lab_pin.sym} 2620 1830 0 0 {name=l151 lab=vpu}
C {lab_pin.sym} 2620 1800 0 0 {name=l152 lab=vdd}
T {minimum switch} 2660 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1800 0 0 {name=MOFS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 1770 0 0 {name=l153 lab=vns}
C {lab_pin.sym} 3100 1800 0 1 {name=l154 lab=enb}
C {lab_pin.sym} 3140 1830 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3140 1800 0 0 {name=l156 lab=vss}
T {minimum switch} 3180 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3640 1800 0 0 {name=RFU1 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 1770 0 0 {name=l157 lab=vpu}
C {lab_pin.sym} 3640 1830 0 0 {name=l158 lab=vru1}
C {lab_pin.sym} 3620 1800 0 1 {name=l159 lab=vss}
T {4 x L=327: 8 MOhm with CFU, corner near 4 kHz} 3700 1840 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2100 0 0 {name=RFU2 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l160 lab=vru1}
C {lab_pin.sym} 0 2130 0 0 {name=l161 lab=vru2}
C {lab_pin.sym} -20 2100 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 2100 0 0 {name=RFU3 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2070 0 0 {name=l163 lab=vru2}
C {lab_pin.sym} 520 2130 0 0 {name=l164 lab=vru3}
C {lab_pin.sym} 500 2100 0 1 {name=l165 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1040 2100 0 0 {name=RFU4 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 2070 0 0 {name=l166 lab=vru3}
C {lab_pin.sym} 1040 2130 0 0 {name=l167 lab=vlu}
C {lab_pin.sym} 1020 2100 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 2100 0 0 {name=MFU L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 2070 0 0 {name=l169 lab=vpu}
C {lab_pin.sym} 1540 2100 0 1 {name=l170 lab=fast}
C {lab_pin.sym} 1580 2130 0 0 {name=l171 lab=vlu}
C {lab_pin.sym} 1580 2100 0 0 {name=l172 lab=vss}
T {transmission gate, W=4 and low VT: line runs from vdd to 1.0 V} 1620 2140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 2100 0 0 {name=MFUP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2100 2070 0 0 {name=l173 lab=vlu}
C {lab_pin.sym} 2060 2100 0 1 {name=l174 lab=fastb}
C {lab_pin.sym} 2100 2130 0 0 {name=l175 lab=vpu}
C {lab_pin.sym} 2100 2100 0 0 {name=l176 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2100 0 0 {name=CFU model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 2600 2070 0 0 {name=l177 lab=vlu}
C {lab_pin.sym} 2600 2130 0 0 {name=l178 lab=vdd}
T {3 x 1.8 pF to vdd, the mirror source} 2660 2140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 2100 0 0 {name=MLU L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3140 2070 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 3100 2100 0 1 {name=l180 lab=en}
C {lab_pin.sym} 3140 2130 0 0 {name=l181 lab=vlu}
C {lab_pin.sym} 3140 2100 0 0 {name=l182 lab=vdd}
T {L=1: low leakage into the 4 MOhm line} 3180 2140 0 0 0.18 0.18 {}
C {capa.sym} 3640 2100 0 0 {name=CWU value=5f m=1}
C {lab_pin.sym} 3640 2070 0 0 {name=l183 lab=vlu}
C {lab_pin.sym} 3640 2130 0 0 {name=l184 lab=vss}
T {wire} 3700 2140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2400 0 0 {name=MOI L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} -20 2400 0 1 {name=l186 lab=vlu}
C {lab_pin.sym} 20 2430 0 0 {name=l187 lab=iunit}
C {lab_pin.sym} 20 2400 0 0 {name=l188 lab=vdd}
T {matched to MPU, 10 uA} 60 2440 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 2400 0 0 {name=MOD L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2370 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 500 2400 0 1 {name=l190 lab=vlu}
C {lab_pin.sym} 540 2430 0 0 {name=l191 lab=idac_ref}
C {lab_pin.sym} 540 2400 0 0 {name=l192 lab=vdd}
T {matched to MPU, 10 uA} 580 2440 0 0 0.18 0.18 {}
T {icp_ref line} -80 2580 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2700 0 0 {name=MCP2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} -20 2700 0 1 {name=l194 lab=vgp}
C {lab_pin.sym} 20 2730 0 0 {name=l195 lab=vnc}
C {lab_pin.sym} 20 2700 0 0 {name=l196 lab=vdd}
T {matched to MP1, the PTAT share} 60 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2700 0 0 {name=MNC L=4 W=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2670 0 0 {name=l197 lab=vnc}
C {lab_pin.sym} 500 2700 0 1 {name=l198 lab=vnc}
C {lab_pin.sym} 540 2730 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 540 2700 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4160 2700 0 0 {name=MCV2 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4180 2670 0 0 {name=l1001 lab=vdd}
C {lab_pin.sym} 4140 2700 0 1 {name=l1002 lab=va}
C {lab_pin.sym} 4180 2730 0 0 {name=l1003 lab=vnc}
C {lab_pin.sym} 4180 2700 0 0 {name=l1004 lab=vdd}
T {2 x MP3: this VGS share keeps Icp R flat over temperature against the film} 4220 2740 0 0 0.18 0.18 {}
T {3 units take 15 uA, the density of MNS} 580 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 2700 0 0 {name=MNCC L=4 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2670 0 0 {name=l201 lab=vpc}
C {lab_pin.sym} 1020 2700 0 1 {name=l202 lab=vnc}
C {lab_pin.sym} 1060 2730 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 1060 2700 0 0 {name=l204 lab=vss}
T {8/3 of MNC: 40 uA} 1100 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 2700 0 0 {name=MPC L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2670 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 1540 2700 0 1 {name=l206 lab=vpc}
C {lab_pin.sym} 1580 2730 0 0 {name=l207 lab=vpc}
C {lab_pin.sym} 1580 2700 0 0 {name=l208 lab=vdd}
T {matched to MP1, 40 uA} 1620 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2700 0 0 {name=MOFC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 2060 2700 0 1 {name=l210 lab=en}
C {lab_pin.sym} 2100 2730 0 0 {name=l211 lab=vpc}
C {lab_pin.sym} 2100 2700 0 0 {name=l212 lab=vdd}
T {minimum switch} 2140 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 2700 0 0 {name=MOFN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2670 0 0 {name=l213 lab=vnc}
C {lab_pin.sym} 2580 2700 0 1 {name=l214 lab=enb}
C {lab_pin.sym} 2620 2730 0 0 {name=l215 lab=vss}
C {lab_pin.sym} 2620 2700 0 0 {name=l216 lab=vss}
T {minimum switch} 2660 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3120 2700 0 0 {name=RFC1 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 2670 0 0 {name=l217 lab=vpc}
C {lab_pin.sym} 3120 2730 0 0 {name=l218 lab=vrc1}
C {lab_pin.sym} 3100 2700 0 1 {name=l219 lab=vss}
T {as RFU} 3180 2740 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3640 2700 0 0 {name=RFC2 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 2670 0 0 {name=l220 lab=vrc1}
C {lab_pin.sym} 3640 2730 0 0 {name=l221 lab=vrc2}
C {lab_pin.sym} 3620 2700 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 3000 0 0 {name=RFC3 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l223 lab=vrc2}
C {lab_pin.sym} 0 3030 0 0 {name=l224 lab=vrc3}
C {lab_pin.sym} -20 3000 0 1 {name=l225 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 3000 0 0 {name=RFC4 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 2970 0 0 {name=l226 lab=vrc3}
C {lab_pin.sym} 520 3030 0 0 {name=l227 lab=vlc}
C {lab_pin.sym} 500 3000 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3000 0 0 {name=MFC L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 2970 0 0 {name=l229 lab=vpc}
C {lab_pin.sym} 1020 3000 0 1 {name=l230 lab=fast}
C {lab_pin.sym} 1060 3030 0 0 {name=l231 lab=vlc}
C {lab_pin.sym} 1060 3000 0 0 {name=l232 lab=vss}
T {as MFU} 1100 3040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 3000 0 0 {name=MFCP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 2970 0 0 {name=l233 lab=vlc}
C {lab_pin.sym} 1540 3000 0 1 {name=l234 lab=fastb}
C {lab_pin.sym} 1580 3030 0 0 {name=l235 lab=vpc}
C {lab_pin.sym} 1580 3000 0 0 {name=l236 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 3000 0 0 {name=CFC model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 2080 2970 0 0 {name=l237 lab=vlc}
C {lab_pin.sym} 2080 3030 0 0 {name=l238 lab=vdd}
T {as CFU} 2140 3040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 3000 0 0 {name=MLC L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 2970 0 0 {name=l239 lab=vdd}
C {lab_pin.sym} 2580 3000 0 1 {name=l240 lab=en}
C {lab_pin.sym} 2620 3030 0 0 {name=l241 lab=vlc}
C {lab_pin.sym} 2620 3000 0 0 {name=l242 lab=vdd}
T {as MLU} 2660 3040 0 0 0.18 0.18 {}
C {capa.sym} 3120 3000 0 0 {name=CWC value=5f m=1}
C {lab_pin.sym} 3120 2970 0 0 {name=l243 lab=vlc}
C {lab_pin.sym} 3120 3030 0 0 {name=l244 lab=vss}
T {wire} 3180 3040 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3640 3000 0 0 {name=MOC L=2 W=3.4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3660 2970 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 3620 3000 0 1 {name=l246 lab=vlc}
C {lab_pin.sym} 3660 3030 0 0 {name=l247 lab=icp_ref}
C {lab_pin.sym} 3660 3000 0 0 {name=l248 lab=vdd}
T {17/80 of MPC: 9.1 uA sets Icp R at 1.18 V} 3700 3040 0 0 0.18 0.18 {}
T {cascode gates} -80 3180 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3300 0 0 {name=MBN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3270 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} -20 3300 0 1 {name=l250 lab=vpu}
C {lab_pin.sym} 20 3330 0 0 {name=l251 lab=vbn}
C {lab_pin.sym} 20 3300 0 0 {name=l252 lab=vdd}
T {matched to MPU, 5 uA} 60 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3300 0 0 {name=MBN2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3270 0 0 {name=l253 lab=vbn}
C {lab_pin.sym} 500 3300 0 1 {name=l254 lab=vbn}
C {lab_pin.sym} 540 3330 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 540 3300 0 0 {name=l256 lab=vss}
T {W/L=1: 0.75 V at 5 uA} 580 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 3300 0 0 {name=MBP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 3270 0 0 {name=l257 lab=vbp}
C {lab_pin.sym} 1020 3300 0 1 {name=l258 lab=vns}
C {lab_pin.sym} 1060 3330 0 0 {name=l259 lab=vss}
C {lab_pin.sym} 1060 3300 0 0 {name=l260 lab=vss}
T {matched to MNS, 5 uA} 1100 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 3300 0 0 {name=MBP2 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 3270 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 1540 3300 0 1 {name=l262 lab=vbp}
C {lab_pin.sym} 1580 3330 0 0 {name=l263 lab=vbp}
C {lab_pin.sym} 1580 3300 0 0 {name=l264 lab=vdd}
T {low VT as the cascodes it biases; 0.75 V at 5 uA} 1620 3340 0 0 0.18 0.18 {}
T {vcm divider} -80 3480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MVT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l265 lab=vdd}
C {lab_pin.sym} -20 3600 0 1 {name=l266 lab=enb}
C {lab_pin.sym} 20 3630 0 0 {name=l267 lab=vct}
C {lab_pin.sym} 20 3600 0 0 {name=l268 lab=vdd}
T {W=4: 200 Ohm, balanced with MVB} 60 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 520 3600 0 0 {name=RCT L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 520 3570 0 0 {name=l269 lab=vct}
C {lab_pin.sym} 520 3630 0 0 {name=l270 lab=vcm}
C {lab_pin.sym} 500 3600 0 1 {name=l271 lab=vss}
T {L=100: 50 kOhm, 18 uA} 580 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1040 3600 0 0 {name=RCB L=100 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 3570 0 0 {name=l272 lab=vcm}
C {lab_pin.sym} 1040 3630 0 0 {name=l273 lab=vcb}
C {lab_pin.sym} 1020 3600 0 1 {name=l274 lab=vss}
T {matched to RCT} 1100 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 3600 0 0 {name=MVB L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1580 3570 0 0 {name=l275 lab=vcb}
C {lab_pin.sym} 1540 3600 0 1 {name=l276 lab=en}
C {lab_pin.sym} 1580 3630 0 0 {name=l277 lab=vss}
C {lab_pin.sym} 1580 3600 0 0 {name=l278 lab=vss}
T {W=1.5: 200 Ohm} 1620 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 3600 0 0 {name=MVFT L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 3570 0 0 {name=l279 lab=vdd}
C {lab_pin.sym} 2060 3600 0 1 {name=l280 lab=fastenb}
C {lab_pin.sym} 2100 3630 0 0 {name=l281 lab=vft}
C {lab_pin.sym} 2100 3600 0 0 {name=l282 lab=vdd}
T {W=20 against W=6 of MVFB: both near 60 Ohm at full drive} 2140 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2600 3600 0 0 {name=RFT L=9.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2600 3570 0 0 {name=l283 lab=vft}
C {lab_pin.sym} 2600 3630 0 0 {name=l284 lab=vcm}
C {lab_pin.sym} 2580 3600 0 1 {name=l285 lab=vss}
T {L=9.4: 5 kOhm, settles vcm in 0.3 us while fast} 2660 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3120 3600 0 0 {name=RFB L=9.4 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3120 3570 0 0 {name=l286 lab=vcm}
C {lab_pin.sym} 3120 3630 0 0 {name=l287 lab=vfb}
C {lab_pin.sym} 3100 3600 0 1 {name=l288 lab=vss}
T {matched to RFT} 3180 3640 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 3600 0 0 {name=MVFB L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3660 3570 0 0 {name=l289 lab=vfb}
C {lab_pin.sym} 3620 3600 0 1 {name=l290 lab=fasten}
C {lab_pin.sym} 3660 3630 0 0 {name=l291 lab=vss}
C {lab_pin.sym} 3660 3600 0 0 {name=l292 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3900 0 0 {name=CVC model=cap_mim_m3_1 W=30 L=30 MF=11 spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l293 lab=vcm}
C {lab_pin.sym} 0 3930 0 0 {name=l294 lab=vss}
T {11 x 1.8 pF: pump ripple under 1 mV} 60 3940 0 0 0.18 0.18 {}
