v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ring.sch   current-starved three-stage ring with band mirrors
============================================================} -600 -700 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p_iunit lab=iunit}
C {ipin.sym} -400 -480 0 0 {name=p_fast lab=fast}
C {ipin.sym} -400 -460 0 0 {name=p_band2 lab=band2}
C {ipin.sym} -400 -420 0 0 {name=p_band1 lab=band1}
C {ipin.sym} -400 -380 0 0 {name=p_band0 lab=band0}
C {iopin.sym} -400 -340 0 0 {name=p_isum lab=isum}
C {iopin.sym} -400 -300 0 0 {name=p_iprop lab=iprop}
C {iopin.sym} -400 -260 0 0 {name=p_itrack lab=itrack}
C {opin.sym} -400 -220 0 0 {name=p_out lab=out}
C {iopin.sym} -400 -180 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -140 0 0 {name=p_vss lab=vss}
T {band mirrors} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=iunit}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=iunit}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vss}
T {L=2: flicker and mismatch; iunit near 1.1 V with R1} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2 L=2 W=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l5 lab=pc}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=ub}
C {lab_pin.sym} 20 -170 0 0 {name=l7 lab=s2}
C {lab_pin.sym} 20 -200 0 0 {name=l8 lab=vss}
T {three always-on units of M1} 60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=x0}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=ub}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=s3}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vss}
T {band0 leg, one unit} 460 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -200 0 0 {name=M4 L=2 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=ub}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=s4}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=vss}
T {band1 leg, two units} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=M5 L=2 W=2 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l17 lab=x2}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 lab=ub}
C {lab_pin.sym} 1220 -170 0 0 {name=l19 lab=s5}
C {lab_pin.sym} 1220 -200 0 0 {name=l20 lab=vss}
T {band2 leg, four units} 1260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l21 lab=pc}
C {lab_pin.sym} 380 -400 0 0 {name=l22 lab=band0}
C {lab_pin.sym} 420 -370 0 0 {name=l23 lab=x0}
C {lab_pin.sym} 420 -400 0 0 {name=l24 lab=vss}
T {switch above the leg, outside the degeneration} 460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l25 lab=pc}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=band1}
C {lab_pin.sym} 820 -370 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 820 -400 0 0 {name=l28 lab=vss}
T {switch scaled with its leg} 860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M8 L=0.15 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l29 lab=pc}
C {lab_pin.sym} 1180 -400 0 0 {name=l30 lab=band2}
C {lab_pin.sym} 1220 -370 0 0 {name=l31 lab=x2}
C {lab_pin.sym} 1220 -400 0 0 {name=l32 lab=vss}
T {switch scaled with its leg} 1260 -360 0 0 0.2 0.2 {}
T {sum and copies} 0 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M11 L=2 W=1 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l41 lab=isum}
C {lab_pin.sym} -20 200 0 0 {name=l42 lab=isum}
C {lab_pin.sym} 20 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l44 lab=vss}
T {carries the DAC alone, 0 to 21 uA; 0.5 um fingers: a high overdrive cuts its gm and noise} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M12 L=2 W=60 nf=30 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l45 lab=itrack}
C {lab_pin.sym} 380 200 0 0 {name=l46 lab=tr}
C {lab_pin.sym} 420 230 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l48 lab=vss}
T {5:1 copy of M40: with M16 at four times the band current this keeps Kp within 3% at tt; 4:1 gave 13% less, as the gm pair leaves weak inversion} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M13 L=2 W=1.05 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 lab=pc}
C {lab_pin.sym} 780 200 0 0 {name=l50 lab=isum}
C {lab_pin.sym} 820 230 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l52 lab=vss}
T {1.05:1 adds the DAC current to the band legs at pc; the extra 5% keeps every band overlap above 7%} 860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=M14 L=2 W=16 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1180 200 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 1220 230 0 0 {name=l55 lab=pc}
C {lab_pin.sym} 1220 200 0 0 {name=l56 lab=vdd}
T {a third of the old width: less gm and noise at 30 to 120 uA, and less gate on pc, so pc settles faster} 1260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=M15 L=2 W=64 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1580 200 0 0 {name=l58 lab=pc}
C {lab_pin.sym} 1620 230 0 0 {name=l59 lab=iprop}
C {lab_pin.sym} 1620 200 0 0 {name=l60 lab=vdd}
T {4:1 copy of M14: four times the current in the control diodes quarters their relative noise power} 1660 240 0 0 0.2 0.2 {}
T {control diodes} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M16 L=2 W=28.8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=iprop}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=iprop}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=vss}
T {eight fingers at four times the band current; iprop joins here; L=2 and 3.6 um fingers: five times the gate area of M22 against flicker at its VGS within 15 mV} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 600 0 0 {name=M17 L=2 W=57.6 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l65 lab=pgate}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=iprop}
C {lab_pin.sym} 420 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l68 lab=vss}
T {twice M16: the PMOS gate line runs at twice the current, which halves its relative noise power again} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=M18 L=2 W=384 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l70 lab=pgate}
C {lab_pin.sym} 820 630 0 0 {name=l71 lab=pgate}
C {lab_pin.sym} 820 600 0 0 {name=l72 lab=vdd}
T {32 fingers at eight times the band current; L=2 and 12 um fingers: 25 times the gate area of M19 against flicker at its gate drop within 15 mV} 860 640 0 0 0.2 0.2 {}
T {ring stages} 0 840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1000 0 0 {name=M19 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l78 lab=pgate}
C {lab_pin.sym} 20 1030 0 0 {name=l79 lab=p1}
C {lab_pin.sym} 20 1000 0 0 {name=l80 lab=vdd}
T {16 fingers against the 32 of M18: 2.3 times the current of a seven-finger stage, against stage noise, and the top band 11% over 800 MHz at ss -40 C on the drawn ring; L=0.5, since at L=1 the ring ran faster per unit of current and its impulse sensitivity tripled} 60 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M20 L=0.15 W=56 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=p1}
C {lab_pin.sym} -20 1200 0 0 {name=l82 lab=r3}
C {lab_pin.sym} 20 1230 0 0 {name=l83 lab=r1}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vdd}
T {L=0.15 switches keep the current-independent delay under a third of the period; 2 um fingers, since a capacitance extraction does not see gate resistance} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1400 0 0 {name=M21 L=0.15 W=28 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l85 lab=r1}
C {lab_pin.sym} -20 1400 0 0 {name=l86 lab=r3}
C {lab_pin.sym} 20 1430 0 0 {name=l87 lab=n1}
C {lab_pin.sym} 20 1400 0 0 {name=l88 lab=vss}
T {LVT: switches early on the slow input ramp; half the PMOS width, in 2 um fingers} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1600 0 0 {name=M22 L=0.5 W=24 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l89 lab=n1}
C {lab_pin.sym} -20 1600 0 0 {name=l90 lab=iprop}
C {lab_pin.sym} 20 1630 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=M23 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l96 lab=pgate}
C {lab_pin.sym} 1220 1030 0 0 {name=l97 lab=p2}
C {lab_pin.sym} 1220 1000 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M24 L=0.15 W=56 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l99 lab=p2}
C {lab_pin.sym} 1180 1200 0 0 {name=l100 lab=r1}
C {lab_pin.sym} 1220 1230 0 0 {name=l101 lab=r2}
C {lab_pin.sym} 1220 1200 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1400 0 0 {name=M25 L=0.15 W=28 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l103 lab=r2}
C {lab_pin.sym} 1180 1400 0 0 {name=l104 lab=r1}
C {lab_pin.sym} 1220 1430 0 0 {name=l105 lab=n2}
C {lab_pin.sym} 1220 1400 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1600 0 0 {name=M26 L=0.5 W=24 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l107 lab=n2}
C {lab_pin.sym} 1180 1600 0 0 {name=l108 lab=iprop}
C {lab_pin.sym} 1220 1630 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1220 1600 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1000 0 0 {name=M27 L=0.5 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 2380 1000 0 0 {name=l114 lab=pgate}
C {lab_pin.sym} 2420 1030 0 0 {name=l115 lab=p3}
C {lab_pin.sym} 2420 1000 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=M28 L=0.15 W=56 nf=28 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l117 lab=p3}
C {lab_pin.sym} 2380 1200 0 0 {name=l118 lab=r2}
C {lab_pin.sym} 2420 1230 0 0 {name=l119 lab=r3}
C {lab_pin.sym} 2420 1200 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1400 0 0 {name=M29 L=0.15 W=28 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l121 lab=r3}
C {lab_pin.sym} 2380 1400 0 0 {name=l122 lab=r2}
C {lab_pin.sym} 2420 1430 0 0 {name=l123 lab=n3}
C {lab_pin.sym} 2420 1400 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1600 0 0 {name=M30 L=0.5 W=24 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1570 0 0 {name=l125 lab=n3}
C {lab_pin.sym} 2380 1600 0 0 {name=l126 lab=iprop}
C {lab_pin.sym} 2420 1630 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2420 1600 0 0 {name=l128 lab=vss}
T {output buffer} 0 1840 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M31 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l131 lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l132 lab=r3}
C {lab_pin.sym} 20 2030 0 0 {name=l133 lab=o1}
C {lab_pin.sym} 20 2000 0 0 {name=l134 lab=vdd}
T {small first inverter restores levels and barely loads r3} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l135 lab=o1}
C {lab_pin.sym} -20 2200 0 0 {name=l136 lab=r3}
C {lab_pin.sym} 20 2230 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 20 2200 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=M33 L=0.15 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 380 2000 0 0 {name=l140 lab=o1}
C {lab_pin.sym} 420 2030 0 0 {name=l141 lab=out}
C {lab_pin.sym} 420 2000 0 0 {name=l142 lab=vdd}
T {fanout of three into the 15 fF load} 460 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M34 L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2170 0 0 {name=l143 lab=out}
C {lab_pin.sym} 380 2200 0 0 {name=l144 lab=o1}
C {lab_pin.sym} 420 2230 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 420 2200 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 780 2000 0 0 {name=l148 lab=r1}
C {lab_pin.sym} 820 2030 0 0 {name=l149 lab=d1}
C {lab_pin.sym} 820 2000 0 0 {name=l150 lab=vdd}
T {dummy inverters on r1 and r2 keep the stages equally loaded} 860 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2170 0 0 {name=l151 lab=d1}
C {lab_pin.sym} 780 2200 0 0 {name=l152 lab=r1}
C {lab_pin.sym} 820 2230 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 820 2200 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2000 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 1180 2000 0 0 {name=l156 lab=r2}
C {lab_pin.sym} 1220 2030 0 0 {name=l157 lab=d2}
C {lab_pin.sym} 1220 2000 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2170 0 0 {name=l159 lab=d2}
C {lab_pin.sym} 1180 2200 0 0 {name=l160 lab=r2}
C {lab_pin.sym} 1220 2230 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 1220 2200 0 0 {name=l162 lab=vss}
T {band source resistors} 3000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3000 -800 0 0 {name=R1 L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -830 0 0 {name=l163 lab=s1}
C {lab_pin.sym} 3000 -770 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 2980 -800 0 0 {name=l165 lab=vss}
T {L=70: 0.33 V at 10 uA, above the overdrive, so the resistors rather than M1 to M5 set the band noise} 3060 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3400 -800 0 0 {name=R2A L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3400 -830 0 0 {name=l189 lab=s2}
C {lab_pin.sym} 3400 -770 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 3380 -800 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3500 -800 0 0 {name=R2B L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -830 0 0 {name=l192 lab=s2}
C {lab_pin.sym} 3500 -770 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 3480 -800 0 0 {name=l194 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3600 -800 0 0 {name=R2C L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -830 0 0 {name=l195 lab=s2}
C {lab_pin.sym} 3600 -770 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 3580 -800 0 0 {name=l197 lab=vss}
T {three unit resistors in parallel, since the kit resistor ignores m} 3460 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3800 -800 0 0 {name=R3 L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3800 -830 0 0 {name=l169 lab=s3}
C {lab_pin.sym} 3800 -770 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 3780 -800 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4200 -800 0 0 {name=R4A L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4200 -830 0 0 {name=l198 lab=s4}
C {lab_pin.sym} 4200 -770 0 0 {name=l199 lab=vss}
C {lab_pin.sym} 4180 -800 0 0 {name=l200 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4300 -800 0 0 {name=R4B L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4300 -830 0 0 {name=l201 lab=s4}
C {lab_pin.sym} 4300 -770 0 0 {name=l202 lab=vss}
C {lab_pin.sym} 4280 -800 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4600 -800 0 0 {name=R5A L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4600 -830 0 0 {name=l204 lab=s5}
C {lab_pin.sym} 4600 -770 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 4580 -800 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4700 -800 0 0 {name=R5B L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4700 -830 0 0 {name=l207 lab=s5}
C {lab_pin.sym} 4700 -770 0 0 {name=l208 lab=vss}
C {lab_pin.sym} 4680 -800 0 0 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4800 -800 0 0 {name=R5C L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4800 -830 0 0 {name=l210 lab=s5}
C {lab_pin.sym} 4800 -770 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 4780 -800 0 0 {name=l212 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 4900 -800 0 0 {name=R5D L=70 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 4900 -830 0 0 {name=l213 lab=s5}
C {lab_pin.sym} 4900 -770 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 4880 -800 0 0 {name=l215 lab=vss}
T {band gate line filter} 5000 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5000 -800 0 0 {name=RF1 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5000 -830 0 0 {name=l216 lab=iunit}
C {lab_pin.sym} 5000 -770 0 0 {name=l217 lab=uf1}
C {lab_pin.sym} 4980 -800 0 0 {name=l218 lab=vss}
T {4 x L=327: 7.5 MOhm with CF and the leg gates, a pole near 27 kHz on the bias and M1 noise} 5060 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -800 0 0 {name=RF2 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -830 0 0 {name=l219 lab=uf1}
C {lab_pin.sym} 5400 -770 0 0 {name=l220 lab=uf2}
C {lab_pin.sym} 5380 -800 0 0 {name=l221 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5000 -600 0 0 {name=RF3 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5000 -630 0 0 {name=l242 lab=uf2}
C {lab_pin.sym} 5000 -570 0 0 {name=l243 lab=uf3}
C {lab_pin.sym} 4980 -600 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 5400 -600 0 0 {name=RF4 L=327 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 5400 -630 0 0 {name=l245 lab=uf3}
C {lab_pin.sym} 5400 -570 0 0 {name=l246 lab=ub}
C {lab_pin.sym} 5380 -600 0 0 {name=l247 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5800 -800 0 0 {name=CF model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 5800 -830 0 0 {name=l222 lab=ub}
C {lab_pin.sym} 5800 -770 0 0 {name=l223 lab=vss}
T {0.45 pF beside 0.35 pF of leg gates: small, so that the line charges within the start wait at ss} 5860 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5000 -400 0 0 {name=MFN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 -430 0 0 {name=l226 lab=iunit}
C {lab_pin.sym} 4980 -400 0 0 {name=l227 lab=fast}
C {lab_pin.sym} 5020 -370 0 0 {name=l228 lab=ub}
C {lab_pin.sym} 5020 -400 0 0 {name=l229 lab=vss}
T {bypass while fast is high; small, so that opening it moves ub by well under a millivolt} 5060 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5400 -400 0 0 {name=MFP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 5420 -430 0 0 {name=l230 lab=ub}
C {lab_pin.sym} 5380 -400 0 0 {name=l231 lab=fastb}
C {lab_pin.sym} 5420 -370 0 0 {name=l232 lab=iunit}
C {lab_pin.sym} 5420 -400 0 0 {name=l233 lab=vdd}
T {low VT: the NMOS alone is weak with ub near 1 V at ss} 5460 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -400 0 0 {name=MFIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -430 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 5780 -400 0 0 {name=l235 lab=fast}
C {lab_pin.sym} 5820 -370 0 0 {name=l236 lab=fastb}
C {lab_pin.sym} 5820 -400 0 0 {name=l237 lab=vdd}
T {minimum inverter} 5860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 -400 0 0 {name=MFIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6220 -430 0 0 {name=l238 lab=fastb}
C {lab_pin.sym} 6180 -400 0 0 {name=l239 lab=fast}
C {lab_pin.sym} 6220 -370 0 0 {name=l240 lab=vss}
C {lab_pin.sym} 6220 -400 0 0 {name=l241 lab=vss}
T {tail copy} 3000 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -200 0 0 {name=M39 L=2 W=16 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l181 lab=pc}
C {lab_pin.sym} 3020 -170 0 0 {name=l182 lab=tr}
C {lab_pin.sym} 3020 -200 0 0 {name=l183 lab=vdd}
T {1:1 copy of M14 for the tail reference} 3060 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -200 0 0 {name=M40 L=2 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l184 lab=tr}
C {lab_pin.sym} 3380 -200 0 0 {name=l185 lab=tr}
C {lab_pin.sym} 3420 -170 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 3420 -200 0 0 {name=l187 lab=vss}
T {matched to M12} 3460 -160 0 0 0.2 0.2 {}
