v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
div23_tspc.sch   TSPC 2/3 divider cell for the first two stages
============================================================================} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} -300 0 0 0 {name=p_fin lab=fin}
C {ipin.sym} -300 40 0 0 {name=p_modin lab=modin}
C {ipin.sym} -300 80 0 0 {name=p_p lab=p}
C {opin.sym} -300 120 0 0 {name=p_fout lab=fout}
C {opin.sym} -300 160 0 0 {name=p_modout lab=modout}
C {iopin.sym} -300 200 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p_vss lab=vss}
T {prescaler stage 1, x = not(q or modout and p)} -60 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 80 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 1 {name=l1 lab=u2}
C {lab_pin.sym} -20 80 0 0 {name=l2 lab=fin}
C {lab_pin.sym} 20 110 0 1 {name=l3 lab=x}
C {lab_pin.sym} 20 80 0 1 {name=l4 lab=vdd}
T {W=2.0: clocked device, x rises in half a cycle} 90 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 190 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} -20 190 0 0 {name=l6 lab=q}
C {lab_pin.sym} 20 220 0 1 {name=l7 lab=u1}
C {lab_pin.sym} 20 190 0 1 {name=l8 lab=vdd}
T {W=2.0: three-high stack, matched to the clocked device} 90 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=u1}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=modout}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=u2}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vdd}
T {W=2.0: swallow pair of the stack} 90 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 410 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 380 0 1 {name=l13 lab=u1}
C {lab_pin.sym} -20 410 0 0 {name=l14 lab=p}
C {lab_pin.sym} 20 440 0 1 {name=l15 lab=u2}
C {lab_pin.sym} 20 410 0 1 {name=l16 lab=vdd}
T {W=2.0: swallow pair of the stack} 90 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l17 lab=x}
C {lab_pin.sym} -20 520 0 0 {name=l18 lab=q}
C {lab_pin.sym} 20 550 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l20 lab=vss}
T {W=0.84: pulls x low early in the high phase} 90 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 630 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 600 0 1 {name=l21 lab=x}
C {lab_pin.sym} -20 630 0 0 {name=l22 lab=modout}
C {lab_pin.sym} 20 660 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 20 630 0 1 {name=l24 lab=vss}
T {W=0.84: series swallow pair} 90 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 740 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 710 0 1 {name=l25 lab=n1}
C {lab_pin.sym} -20 740 0 0 {name=l26 lab=p}
C {lab_pin.sym} 20 770 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 740 0 1 {name=l28 lab=vss}
T {W=0.84: series swallow pair} 90 730 0 0 0.2 0.2 {}
T {end-of-cycle stage 2} -60 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 910 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -20 940 0 0 {name=l30 lab=fin}
C {lab_pin.sym} 20 970 0 1 {name=l31 lab=ye}
C {lab_pin.sym} 20 940 0 1 {name=l32 lab=vdd}
T {W=1.0: precharges ye within the low phase} 90 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M9 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l33 lab=ye}
C {lab_pin.sym} -20 1050 0 0 {name=l34 lab=xe}
C {lab_pin.sym} 20 1080 0 1 {name=l35 lab=n5}
C {lab_pin.sym} 20 1050 0 1 {name=l36 lab=vss}
T {W=1.0: discharges ye just after the rising edge} 90 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1160 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l37 lab=n5}
C {lab_pin.sym} -20 1160 0 0 {name=l38 lab=fin}
C {lab_pin.sym} 20 1190 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 1160 0 1 {name=l40 lab=vss}
T {W=1.0: series with the xe device} 90 1150 0 0 0.2 0.2 {}
T {prescaler stage 2} 640 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 80 0 0 {name=M11 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 50 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 680 80 0 0 {name=l42 lab=fin}
C {lab_pin.sym} 720 110 0 1 {name=l43 lab=y}
C {lab_pin.sym} 720 80 0 1 {name=l44 lab=vdd}
T {W=1.5: precharges y within the low phase} 790 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 190 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 160 0 1 {name=l45 lab=y}
C {lab_pin.sym} 680 190 0 0 {name=l46 lab=x}
C {lab_pin.sym} 720 220 0 1 {name=l47 lab=n2}
C {lab_pin.sym} 720 190 0 1 {name=l48 lab=vss}
T {W=1.5: discharges y just after the rising edge} 790 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 680 300 0 0 {name=l50 lab=fin}
C {lab_pin.sym} 720 330 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 720 300 0 1 {name=l52 lab=vss}
T {W=1.5: series with the x device, same width} 790 290 0 0 0.2 0.2 {}
T {output buffer} 640 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l53 lab=qb}
C {lab_pin.sym} 680 500 0 0 {name=l54 lab=q}
C {lab_pin.sym} 720 530 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l56 lab=vss}
T {W=0.65: keeps the fout load off the dynamic node} 790 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 610 0 0 {name=M15 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 580 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 680 610 0 0 {name=l58 lab=q}
C {lab_pin.sym} 720 640 0 1 {name=l59 lab=qb}
C {lab_pin.sym} 720 610 0 1 {name=l60 lab=vdd}
T {W=1.3: twice the nfet for equal edges} 790 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=M16 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 690 0 1 {name=l61 lab=fout}
C {lab_pin.sym} 680 720 0 0 {name=l62 lab=qb}
C {lab_pin.sym} 720 750 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 720 720 0 1 {name=l64 lab=vss}
T {W=2.0: drives about 20 fF of next-cell clock} 790 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 830 0 0 {name=M17 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 800 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 680 830 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 720 860 0 1 {name=l67 lab=fout}
C {lab_pin.sym} 720 830 0 1 {name=l68 lab=vdd}
T {W=4.0: twice the nfet for equal edges} 790 820 0 0 0.2 0.2 {}
T {end-of-cycle stage 3} 640 930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1030 0 0 {name=M18 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1000 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 680 1030 0 0 {name=l70 lab=ye}
C {lab_pin.sym} 720 1060 0 1 {name=l71 lab=mb}
C {lab_pin.sym} 720 1030 0 1 {name=l72 lab=vdd}
T {W=1.0: mb rise starts the modout fall} 790 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1140 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1110 0 1 {name=l73 lab=mb}
C {lab_pin.sym} 680 1140 0 0 {name=l74 lab=fin}
C {lab_pin.sym} 720 1170 0 1 {name=l75 lab=n6}
C {lab_pin.sym} 720 1140 0 1 {name=l76 lab=vss}
T {W=0.84: mb fall starts the modout rise} 790 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1250 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1220 0 1 {name=l77 lab=n6}
C {lab_pin.sym} 680 1250 0 0 {name=l78 lab=ye}
C {lab_pin.sym} 720 1280 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 1250 0 1 {name=l80 lab=vss}
T {W=0.84: series with the clocked device} 790 1240 0 0 0.2 0.2 {}
T {prescaler stage 3} 1340 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 80 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 50 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1380 80 0 0 {name=l82 lab=y}
C {lab_pin.sym} 1420 110 0 1 {name=l83 lab=q}
C {lab_pin.sym} 1420 80 0 1 {name=l84 lab=vdd}
T {W=1.5: q rise sets the loop delay} 1490 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 190 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 160 0 1 {name=l85 lab=q}
C {lab_pin.sym} 1380 190 0 0 {name=l86 lab=fin}
C {lab_pin.sym} 1420 220 0 1 {name=l87 lab=n3}
C {lab_pin.sym} 1420 190 0 1 {name=l88 lab=vss}
T {W=1.0: q fall is not in the loop} 1490 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M23 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l89 lab=n3}
C {lab_pin.sym} 1380 300 0 0 {name=l90 lab=y}
C {lab_pin.sym} 1420 330 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 300 0 1 {name=l92 lab=vss}
T {W=1.0: series with the clocked device} 1490 290 0 0 0.2 0.2 {}
C {capa.sym} 1420 400 0 0 {name=C1 m=1 value=1f}
C {lab_pin.sym} 1420 370 0 1 {name=l93 lab=q}
C {lab_pin.sym} 1420 430 0 1 {name=l94 lab=vss}
T {q wire} 1450 390 0 0 0.2 0.2 {}
T {end-of-cycle stage 1, xe = not(modin and q)} 1340 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 610 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 580 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 610 0 0 {name=l96 lab=modin}
C {lab_pin.sym} 1420 640 0 1 {name=l97 lab=ue}
C {lab_pin.sym} 1420 610 0 1 {name=l98 lab=vdd}
T {W=1.0: parallel pair, one input pulls up} 1490 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 720 0 0 {name=M25 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 690 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1380 720 0 0 {name=l100 lab=q}
C {lab_pin.sym} 1420 750 0 1 {name=l101 lab=ue}
C {lab_pin.sym} 1420 720 0 1 {name=l102 lab=vdd}
T {W=1.0: parallel pair, one input pulls up} 1490 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 830 0 0 {name=M26 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 800 0 1 {name=l103 lab=ue}
C {lab_pin.sym} 1380 830 0 0 {name=l104 lab=fin}
C {lab_pin.sym} 1420 860 0 1 {name=l105 lab=xe}
C {lab_pin.sym} 1420 830 0 1 {name=l106 lab=vdd}
T {W=1.0: clocked device, xe rises in half a cycle} 1490 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 940 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 910 0 1 {name=l107 lab=xe}
C {lab_pin.sym} 1380 940 0 0 {name=l108 lab=modin}
C {lab_pin.sym} 1420 970 0 1 {name=l109 lab=n4}
C {lab_pin.sym} 1420 940 0 1 {name=l110 lab=vss}
T {W=0.84: series pair, modin arrives late} 1490 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1050 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1020 0 1 {name=l111 lab=n4}
C {lab_pin.sym} 1380 1050 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1420 1080 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1420 1050 0 1 {name=l114 lab=vss}
T {W=0.84: series pair, modin arrives late} 1490 1040 0 0 0.2 0.2 {}
T {modout driver} 1340 1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1250 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1220 0 1 {name=l115 lab=modout}
C {lab_pin.sym} 1380 1250 0 0 {name=l116 lab=mb}
C {lab_pin.sym} 1420 1280 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1420 1250 0 1 {name=l118 lab=vss}
T {W=1.0: drives div_clk buffer or previous modin} 1490 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1360 0 0 {name=M30 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1330 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1380 1360 0 0 {name=l120 lab=mb}
C {lab_pin.sym} 1420 1390 0 1 {name=l121 lab=modout}
C {lab_pin.sym} 1420 1360 0 1 {name=l122 lab=vdd}
T {W=2.0: fast rise, this edge is div_clk} 1490 1350 0 0 0.2 0.2 {}
C {capa.sym} 1420 1460 0 0 {name=C2 m=1 value=1f}
C {lab_pin.sym} 1420 1430 0 1 {name=l123 lab=modout}
C {lab_pin.sym} 1420 1490 0 1 {name=l124 lab=vss}
T {modout wire} 1450 1450 0 0 0.2 0.2 {}
C {capa.sym} 1420 1570 0 0 {name=C3 m=1 value=2f}
C {lab_pin.sym} 1420 1540 0 1 {name=l125 lab=fin}
C {lab_pin.sym} 1420 1600 0 1 {name=l126 lab=vss}
T {fin wire} 1450 1560 0 0 0.2 0.2 {}
