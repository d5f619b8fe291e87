v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
div23_static.sch   static CMOS 2/3 divider cell with hold input
============================================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p_fin lab=fin}
C {ipin.sym} -300 40 0 0 {name=p_modin lab=modin}
C {ipin.sym} -300 80 0 0 {name=p_p lab=p}
C {ipin.sym} -300 120 0 0 {name=p_last lab=last}
C {opin.sym} -300 160 0 0 {name=p_fout lab=fout}
C {opin.sym} -300 200 0 0 {name=p_modout lab=modout}
C {iopin.sym} -300 240 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p_vss lab=vss}
T {local clock} -60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=fin}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vss}
T {W=0.65: drives eight gates at 700 MHz} 90 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 190 0 0 {name=M2 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 190 0 0 {name=l6 lab=fin}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=ckb}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=ck}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {W=0.65: drives eight gates at 700 MHz} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 410 0 0 {name=M4 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 410 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 20 440 0 1 {name=l15 lab=ck}
C {lab_pin.sym} 20 410 0 1 {name=l16 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 90 400 0 0 0.2 0.2 {}
C {capa.sym} 20 510 0 0 {name=C1 m=1 value=2f}
C {lab_pin.sym} 20 480 0 1 {name=l17 lab=ck}
C {lab_pin.sym} 20 540 0 1 {name=l18 lab=vss}
T {ck wire} 50 500 0 0 0.2 0.2 {}
C {capa.sym} 20 620 0 0 {name=C2 m=1 value=2f}
C {lab_pin.sym} 20 590 0 1 {name=l19 lab=ckb}
C {lab_pin.sym} 20 650 0 1 {name=l20 lab=vss}
T {ckb wire} 50 610 0 0 0.2 0.2 {}
T {end-of-cycle input, de = not(modin and q)} -60 730 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 830 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 800 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 830 0 0 {name=l22 lab=modin}
C {lab_pin.sym} 20 860 0 1 {name=l23 lab=de}
C {lab_pin.sym} 20 830 0 1 {name=l24 lab=vdd}
T {W=0.84: parallel pair, one input pulls up} 90 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l26 lab=q}
C {lab_pin.sym} 20 970 0 1 {name=l27 lab=de}
C {lab_pin.sym} 20 940 0 1 {name=l28 lab=vdd}
T {W=0.84: parallel pair, one input pulls up} 90 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M7 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l29 lab=de}
C {lab_pin.sym} -20 1050 0 0 {name=l30 lab=modin}
C {lab_pin.sym} 20 1080 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 20 1050 0 1 {name=l32 lab=vss}
T {W=0.65: series pair} 90 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l33 lab=n2}
C {lab_pin.sym} -20 1160 0 0 {name=l34 lab=q}
C {lab_pin.sym} 20 1190 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 1160 0 1 {name=l36 lab=vss}
T {W=0.65: series pair} 90 1150 0 0 0.2 0.2 {}
T {hold input} 640 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 80 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l37 lab=lastb}
C {lab_pin.sym} 680 80 0 0 {name=l38 lab=last}
C {lab_pin.sym} 720 110 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 720 80 0 1 {name=l40 lab=vss}
T {W=0.42: static, minimum} 790 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 190 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 160 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 190 0 0 {name=l42 lab=last}
C {lab_pin.sym} 720 220 0 1 {name=l43 lab=lastb}
C {lab_pin.sym} 720 190 0 1 {name=l44 lab=vdd}
T {W=0.42: static, minimum} 790 180 0 0 0.2 0.2 {}
T {fout buffer} 640 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 390 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 360 0 1 {name=l45 lab=qb}
C {lab_pin.sym} 680 390 0 0 {name=l46 lab=q}
C {lab_pin.sym} 720 420 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 390 0 1 {name=l48 lab=vss}
T {W=0.42: keeps the fout load off the flop} 790 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 680 500 0 0 {name=l50 lab=q}
C {lab_pin.sym} 720 530 0 1 {name=l51 lab=qb}
C {lab_pin.sym} 720 500 0 1 {name=l52 lab=vdd}
T {W=0.84: twice the nfet for equal edges} 790 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 610 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l53 lab=fout}
C {lab_pin.sym} 680 610 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 720 640 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 610 0 1 {name=l56 lab=vss}
T {W=0.65: drives the next cell's clock inverter} 790 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=M14 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 680 720 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 720 750 0 1 {name=l59 lab=fout}
C {lab_pin.sym} 720 720 0 1 {name=l60 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 790 710 0 0 0.2 0.2 {}
C {capa.sym} 720 820 0 0 {name=C3 m=1 value=1f}
C {lab_pin.sym} 720 790 0 1 {name=l61 lab=q}
C {lab_pin.sym} 720 850 0 1 {name=l62 lab=vss}
T {q wire} 750 810 0 0 0.2 0.2 {}
T {end-of-cycle flop} 640 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1030 0 0 {name=M15 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1000 0 1 {name=l63 lab=eoca}
C {lab_pin.sym} 680 1030 0 0 {name=l64 lab=ckb}
C {lab_pin.sym} 720 1060 0 1 {name=l65 lab=de}
C {lab_pin.sym} 720 1030 0 1 {name=l66 lab=vss}
T {W=0.65: master gate, open while fin is low} 790 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1140 0 0 {name=M16 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l67 lab=de}
C {lab_pin.sym} 680 1140 0 0 {name=l68 lab=ck}
C {lab_pin.sym} 720 1170 0 1 {name=l69 lab=eoca}
C {lab_pin.sym} 720 1140 0 1 {name=l70 lab=vdd}
T {W=0.65: master gate, passes the high level} 790 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=M17 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1220 0 1 {name=l71 lab=eocb}
C {lab_pin.sym} 680 1250 0 0 {name=l72 lab=eoca}
C {lab_pin.sym} 720 1280 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 720 1250 0 1 {name=l74 lab=vss}
T {W=0.65: master inverter, drives the slave gate} 790 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1360 0 0 {name=M18 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1330 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 680 1360 0 0 {name=l76 lab=eoca}
C {lab_pin.sym} 720 1390 0 1 {name=l77 lab=eocb}
C {lab_pin.sym} 720 1360 0 1 {name=l78 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 790 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1470 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1440 0 1 {name=l79 lab=eocc}
C {lab_pin.sym} 680 1470 0 0 {name=l80 lab=eocb}
C {lab_pin.sym} 720 1500 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 720 1470 0 1 {name=l82 lab=vss}
T {W=0.42: weak keeper, overdriven by the gate} 790 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1580 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1550 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 680 1580 0 0 {name=l84 lab=eocb}
C {lab_pin.sym} 720 1610 0 1 {name=l85 lab=eocc}
C {lab_pin.sym} 720 1580 0 1 {name=l86 lab=vdd}
T {W=0.42: weak keeper, overdriven by the gate} 790 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1690 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1660 0 1 {name=l87 lab=eoca}
C {lab_pin.sym} 680 1690 0 0 {name=l88 lab=ck}
C {lab_pin.sym} 720 1720 0 1 {name=l89 lab=eocc}
C {lab_pin.sym} 720 1690 0 1 {name=l90 lab=vss}
T {W=0.42: keeper gate, minimum} 790 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l91 lab=eocc}
C {lab_pin.sym} 680 1800 0 0 {name=l92 lab=ckb}
C {lab_pin.sym} 720 1830 0 1 {name=l93 lab=eoca}
C {lab_pin.sym} 720 1800 0 1 {name=l94 lab=vdd}
T {W=0.42: keeper gate, minimum} 790 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1910 0 0 {name=M23 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1880 0 1 {name=l95 lab=eocs}
C {lab_pin.sym} 680 1910 0 0 {name=l96 lab=ck}
C {lab_pin.sym} 720 1940 0 1 {name=l97 lab=eocb}
C {lab_pin.sym} 720 1910 0 1 {name=l98 lab=vss}
T {W=0.65: slave gate, open while fin is high} 790 1900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2020 0 0 {name=M24 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1990 0 1 {name=l99 lab=eocb}
C {lab_pin.sym} 680 2020 0 0 {name=l100 lab=ckb}
C {lab_pin.sym} 720 2050 0 1 {name=l101 lab=eocs}
C {lab_pin.sym} 720 2020 0 1 {name=l102 lab=vdd}
T {W=0.65: slave gate, passes the high level} 790 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2130 0 0 {name=M25 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2100 0 1 {name=l103 lab=mbar}
C {lab_pin.sym} 680 2130 0 0 {name=l104 lab=eocs}
C {lab_pin.sym} 720 2160 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 720 2130 0 1 {name=l106 lab=vss}
T {W=0.65: slave inverter, drives the cell logic} 790 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2240 0 0 {name=M26 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2210 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 680 2240 0 0 {name=l108 lab=eocs}
C {lab_pin.sym} 720 2270 0 1 {name=l109 lab=mbar}
C {lab_pin.sym} 720 2240 0 1 {name=l110 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 790 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2350 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2320 0 1 {name=l111 lab=eocf}
C {lab_pin.sym} 680 2350 0 0 {name=l112 lab=mbar}
C {lab_pin.sym} 720 2380 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 720 2350 0 1 {name=l114 lab=vss}
T {W=0.42: weak keeper, overdriven by the gate} 790 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2460 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2430 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 680 2460 0 0 {name=l116 lab=mbar}
C {lab_pin.sym} 720 2490 0 1 {name=l117 lab=eocf}
C {lab_pin.sym} 720 2460 0 1 {name=l118 lab=vdd}
T {W=0.42: weak keeper, overdriven by the gate} 790 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2570 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2540 0 1 {name=l119 lab=eocs}
C {lab_pin.sym} 680 2570 0 0 {name=l120 lab=ckb}
C {lab_pin.sym} 720 2600 0 1 {name=l121 lab=eocf}
C {lab_pin.sym} 720 2570 0 1 {name=l122 lab=vss}
T {W=0.42: keeper gate, minimum} 790 2560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2680 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 2650 0 1 {name=l123 lab=eocf}
C {lab_pin.sym} 680 2680 0 0 {name=l124 lab=ck}
C {lab_pin.sym} 720 2710 0 1 {name=l125 lab=eocs}
C {lab_pin.sym} 720 2680 0 1 {name=l126 lab=vdd}
T {W=0.42: keeper gate, minimum} 790 2670 0 0 0.2 0.2 {}
T {prescaler input, dp = not(q or last or m and p)} 1340 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 80 0 0 {name=M31 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l127 lab=dp}
C {lab_pin.sym} 1380 80 0 0 {name=l128 lab=q}
C {lab_pin.sym} 1420 110 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 1420 80 0 1 {name=l130 lab=vss}
T {W=0.65: single device pulls dp low} 1490 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 190 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 160 0 1 {name=l131 lab=dp}
C {lab_pin.sym} 1380 190 0 0 {name=l132 lab=last}
C {lab_pin.sym} 1420 220 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1420 190 0 1 {name=l134 lab=vss}
T {W=0.42: static hold, minimum} 1490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M33 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l135 lab=dp}
C {lab_pin.sym} 1380 300 0 0 {name=l136 lab=m}
C {lab_pin.sym} 1420 330 0 1 {name=l137 lab=n1}
C {lab_pin.sym} 1420 300 0 1 {name=l138 lab=vss}
T {W=0.65: series swallow pair} 1490 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 410 0 0 {name=M34 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 380 0 1 {name=l139 lab=n1}
C {lab_pin.sym} 1380 410 0 0 {name=l140 lab=p}
C {lab_pin.sym} 1420 440 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1420 410 0 1 {name=l142 lab=vss}
T {W=0.65: series swallow pair} 1490 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 520 0 0 {name=M35 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 490 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1380 520 0 0 {name=l144 lab=q}
C {lab_pin.sym} 1420 550 0 1 {name=l145 lab=u1}
C {lab_pin.sym} 1420 520 0 1 {name=l146 lab=vdd}
T {W=1.5: three-high stack, dp rises in a cycle} 1490 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 630 0 0 {name=M36 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 600 0 1 {name=l147 lab=u1}
C {lab_pin.sym} 1380 630 0 0 {name=l148 lab=last}
C {lab_pin.sym} 1420 660 0 1 {name=l149 lab=u2}
C {lab_pin.sym} 1420 630 0 1 {name=l150 lab=vdd}
T {W=1.5: three-high stack, matched} 1490 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 740 0 0 {name=M37 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 710 0 1 {name=l151 lab=u2}
C {lab_pin.sym} 1380 740 0 0 {name=l152 lab=m}
C {lab_pin.sym} 1420 770 0 1 {name=l153 lab=dp}
C {lab_pin.sym} 1420 740 0 1 {name=l154 lab=vdd}
T {W=1.5: swallow pair of the stack} 1490 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 850 0 0 {name=M38 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 820 0 1 {name=l155 lab=u2}
C {lab_pin.sym} 1380 850 0 0 {name=l156 lab=p}
C {lab_pin.sym} 1420 880 0 1 {name=l157 lab=dp}
C {lab_pin.sym} 1420 850 0 1 {name=l158 lab=vdd}
T {W=1.5: swallow pair of the stack} 1490 840 0 0 0.2 0.2 {}
T {swallow and modout} 1340 950 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l159 lab=m}
C {lab_pin.sym} 1380 1050 0 0 {name=l160 lab=mbar}
C {lab_pin.sym} 1420 1080 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1420 1050 0 1 {name=l162 lab=vss}
T {W=0.42: local swallow gate only} 1490 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1160 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1130 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 1380 1160 0 0 {name=l164 lab=mbar}
C {lab_pin.sym} 1420 1190 0 1 {name=l165 lab=m}
C {lab_pin.sym} 1420 1160 0 1 {name=l166 lab=vdd}
T {W=0.84: twice the nfet for equal edges} 1490 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1270 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1240 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 1380 1270 0 0 {name=l168 lab=mbar}
C {lab_pin.sym} 1420 1300 0 1 {name=l169 lab=modout}
C {lab_pin.sym} 1420 1270 0 1 {name=l170 lab=vdd}
T {W=1.0: parallel pair, drives the previous modin} 1490 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1380 0 0 {name=M42 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1350 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 1380 1380 0 0 {name=l172 lab=lastb}
C {lab_pin.sym} 1420 1410 0 1 {name=l173 lab=modout}
C {lab_pin.sym} 1420 1380 0 1 {name=l174 lab=vdd}
T {W=1.0: hold forces modout high} 1490 1370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1490 0 0 {name=M43 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1460 0 1 {name=l175 lab=modout}
C {lab_pin.sym} 1380 1490 0 0 {name=l176 lab=mbar}
C {lab_pin.sym} 1420 1520 0 1 {name=l177 lab=n3}
C {lab_pin.sym} 1420 1490 0 1 {name=l178 lab=vss}
T {W=1.0: series pair, same edges as the pfet} 1490 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=M44 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 1 {name=l179 lab=n3}
C {lab_pin.sym} 1380 1600 0 0 {name=l180 lab=lastb}
C {lab_pin.sym} 1420 1630 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1420 1600 0 1 {name=l182 lab=vss}
T {W=1.0: series pair, same edges as the pfet} 1490 1590 0 0 0.2 0.2 {}
T {prescaler flop} 2040 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 80 0 0 {name=M45 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 50 0 1 {name=l183 lab=prea}
C {lab_pin.sym} 2080 80 0 0 {name=l184 lab=ckb}
C {lab_pin.sym} 2120 110 0 1 {name=l185 lab=dp}
C {lab_pin.sym} 2120 80 0 1 {name=l186 lab=vss}
T {W=0.65: master gate, open while fin is low} 2190 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 190 0 0 {name=M46 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 160 0 1 {name=l187 lab=dp}
C {lab_pin.sym} 2080 190 0 0 {name=l188 lab=ck}
C {lab_pin.sym} 2120 220 0 1 {name=l189 lab=prea}
C {lab_pin.sym} 2120 190 0 1 {name=l190 lab=vdd}
T {W=0.65: master gate, passes the high level} 2190 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M47 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l191 lab=preb}
C {lab_pin.sym} 2080 300 0 0 {name=l192 lab=prea}
C {lab_pin.sym} 2120 330 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l194 lab=vss}
T {W=0.65: master inverter, drives the slave gate} 2190 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 410 0 0 {name=M48 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 380 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 2080 410 0 0 {name=l196 lab=prea}
C {lab_pin.sym} 2120 440 0 1 {name=l197 lab=preb}
C {lab_pin.sym} 2120 410 0 1 {name=l198 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 2190 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l199 lab=prec}
C {lab_pin.sym} 2080 520 0 0 {name=l200 lab=preb}
C {lab_pin.sym} 2120 550 0 1 {name=l201 lab=vss}
C {lab_pin.sym} 2120 520 0 1 {name=l202 lab=vss}
T {W=0.42: weak keeper, overdriven by the gate} 2190 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 630 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 600 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 2080 630 0 0 {name=l204 lab=preb}
C {lab_pin.sym} 2120 660 0 1 {name=l205 lab=prec}
C {lab_pin.sym} 2120 630 0 1 {name=l206 lab=vdd}
T {W=0.42: weak keeper, overdriven by the gate} 2190 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 740 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 710 0 1 {name=l207 lab=prea}
C {lab_pin.sym} 2080 740 0 0 {name=l208 lab=ck}
C {lab_pin.sym} 2120 770 0 1 {name=l209 lab=prec}
C {lab_pin.sym} 2120 740 0 1 {name=l210 lab=vss}
T {W=0.42: keeper gate, minimum} 2190 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 850 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 820 0 1 {name=l211 lab=prec}
C {lab_pin.sym} 2080 850 0 0 {name=l212 lab=ckb}
C {lab_pin.sym} 2120 880 0 1 {name=l213 lab=prea}
C {lab_pin.sym} 2120 850 0 1 {name=l214 lab=vdd}
T {W=0.42: keeper gate, minimum} 2190 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 960 0 0 {name=M53 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 1 {name=l215 lab=pres}
C {lab_pin.sym} 2080 960 0 0 {name=l216 lab=ck}
C {lab_pin.sym} 2120 990 0 1 {name=l217 lab=preb}
C {lab_pin.sym} 2120 960 0 1 {name=l218 lab=vss}
T {W=0.65: slave gate, open while fin is high} 2190 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1070 0 0 {name=M54 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1040 0 1 {name=l219 lab=preb}
C {lab_pin.sym} 2080 1070 0 0 {name=l220 lab=ckb}
C {lab_pin.sym} 2120 1100 0 1 {name=l221 lab=pres}
C {lab_pin.sym} 2120 1070 0 1 {name=l222 lab=vdd}
T {W=0.65: slave gate, passes the high level} 2190 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1180 0 0 {name=M55 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1150 0 1 {name=l223 lab=q}
C {lab_pin.sym} 2080 1180 0 0 {name=l224 lab=pres}
C {lab_pin.sym} 2120 1210 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2120 1180 0 1 {name=l226 lab=vss}
T {W=0.65: slave inverter, drives the cell logic} 2190 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1290 0 0 {name=M56 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1260 0 1 {name=l227 lab=vdd}
C {lab_pin.sym} 2080 1290 0 0 {name=l228 lab=pres}
C {lab_pin.sym} 2120 1320 0 1 {name=l229 lab=q}
C {lab_pin.sym} 2120 1290 0 1 {name=l230 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 2190 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1400 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l231 lab=pref}
C {lab_pin.sym} 2080 1400 0 0 {name=l232 lab=q}
C {lab_pin.sym} 2120 1430 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 2120 1400 0 1 {name=l234 lab=vss}
T {W=0.42: weak keeper, overdriven by the gate} 2190 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1510 0 0 {name=M58 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1480 0 1 {name=l235 lab=vdd}
C {lab_pin.sym} 2080 1510 0 0 {name=l236 lab=q}
C {lab_pin.sym} 2120 1540 0 1 {name=l237 lab=pref}
C {lab_pin.sym} 2120 1510 0 1 {name=l238 lab=vdd}
T {W=0.42: weak keeper, overdriven by the gate} 2190 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1620 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 1 {name=l239 lab=pres}
C {lab_pin.sym} 2080 1620 0 0 {name=l240 lab=ckb}
C {lab_pin.sym} 2120 1650 0 1 {name=l241 lab=pref}
C {lab_pin.sym} 2120 1620 0 1 {name=l242 lab=vss}
T {W=0.42: keeper gate, minimum} 2190 1610 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1730 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1700 0 1 {name=l243 lab=pref}
C {lab_pin.sym} 2080 1730 0 0 {name=l244 lab=ck}
C {lab_pin.sym} 2120 1760 0 1 {name=l245 lab=pres}
C {lab_pin.sym} 2120 1730 0 1 {name=l246 lab=vdd}
T {W=0.42: keeper gate, minimum} 2190 1720 0 0 0.2 0.2 {}
