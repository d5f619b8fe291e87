v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
retimer.sch   arbiter giving the phase sign of UP and DN
============================================================================} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=dn}
C {opin.sym} -400 -620 0 0 {name=p3 lab=lead}
C {iopin.sym} -400 -580 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p5 lab=vss}
T {Latch half q1} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=Mq1pi L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 lab=q1}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 -630 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=vdd}
T {W=1 L=0.15: both halves equal, regeneration speed} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=Mq1pf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -570 0 0 {name=l5 lab=q1}
C {lab_pin.sym} 180 -600 0 0 {name=l6 lab=q2}
C {lab_pin.sym} 220 -630 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 -600 0 0 {name=l8 lab=vdd}
T {same as the input device} 240 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=Mq1nf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l9 lab=q1}
C {lab_pin.sym} 80 -400 0 0 {name=l10 lab=q2}
C {lab_pin.sym} 120 -370 0 0 {name=l11 lab=q1_tail}
C {lab_pin.sym} 120 -400 0 0 {name=l12 lab=vss}
T {feedback input on top for fast regeneration} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=Mq1ni L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l13 lab=q1_tail}
C {lab_pin.sym} 80 -250 0 0 {name=l14 lab=up}
C {lab_pin.sym} 120 -220 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 120 -250 0 0 {name=l16 lab=vss}
T {pulse input at the rail} 140 -310 0 0 0.2 0.2 {}
C {capa.sym} 300 -350 0 0 {name=Cq1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -380 0 0 {name=l17 lab=q1}
C {lab_pin.sym} 300 -320 0 0 {name=l18 lab=vss}
T {wire} 340 -410 0 0 0.2 0.2 {}
T {Readout of q1} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mq1rp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l19 lab=decide}
C {lab_pin.sym} 80 0 0 0 {name=l20 lab=q1}
C {lab_pin.sym} 120 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l22 lab=vdd}
T {small readout, equal on both halves} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=Mq1rn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 90 0 0 {name=l23 lab=decide}
C {lab_pin.sym} 80 120 0 0 {name=l24 lab=q1}
C {lab_pin.sym} 120 150 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 120 120 0 0 {name=l26 lab=vss}
T {W=0.5: threshold near mid-supply} 140 60 0 0 0.2 0.2 {}
T {Latch half q2} 600 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=Mq2pi L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -570 0 0 {name=l27 lab=q2}
C {lab_pin.sym} 580 -600 0 0 {name=l28 lab=dn}
C {lab_pin.sym} 620 -630 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 620 -600 0 0 {name=l30 lab=vdd}
T {W=1 L=0.15: both halves equal, regeneration speed} 640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -600 0 0 {name=Mq2pf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -570 0 0 {name=l31 lab=q2}
C {lab_pin.sym} 780 -600 0 0 {name=l32 lab=q1}
C {lab_pin.sym} 820 -630 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 820 -600 0 0 {name=l34 lab=vdd}
T {same as the input device} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -400 0 0 {name=Mq2nf L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -430 0 0 {name=l35 lab=q2}
C {lab_pin.sym} 680 -400 0 0 {name=l36 lab=q1}
C {lab_pin.sym} 720 -370 0 0 {name=l37 lab=q2_tail}
C {lab_pin.sym} 720 -400 0 0 {name=l38 lab=vss}
T {feedback input on top for fast regeneration} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=Mq2ni L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l39 lab=q2_tail}
C {lab_pin.sym} 680 -250 0 0 {name=l40 lab=dn}
C {lab_pin.sym} 720 -220 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 720 -250 0 0 {name=l42 lab=vss}
T {pulse input at the rail} 740 -310 0 0 0.2 0.2 {}
C {capa.sym} 900 -350 0 0 {name=Cq2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -380 0 0 {name=l43 lab=q2}
C {lab_pin.sym} 900 -320 0 0 {name=l44 lab=vss}
T {wire} 940 -410 0 0 0.2 0.2 {}
T {Readout of q2} 600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mq2rp L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l45 lab=decide_dummy}
C {lab_pin.sym} 680 0 0 0 {name=l46 lab=q2}
C {lab_pin.sym} 720 -30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l48 lab=vdd}
T {small readout, equal on both halves} 740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=Mq2rn L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 90 0 0 {name=l49 lab=decide_dummy}
C {lab_pin.sym} 680 120 0 0 {name=l50 lab=q2}
C {lab_pin.sym} 720 150 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 720 120 0 0 {name=l52 lab=vss}
T {W=0.5: threshold near mid-supply} 740 60 0 0 0.2 0.2 {}
T {Sample clock} 0 260 0 0 0.3 0.3 {}
C {sky130_stdcells/and2_1.sym} 100 350 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 330 0 0 {name=l53 lab=up}
C {lab_pin.sym} 40 370 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 160 350 0 0 {name=l55 lab=both}
T {fires once both pulses are high} 140 290 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 100 500 0 0 {name=xboth_dummy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 480 0 0 {name=l56 lab=dn}
C {lab_pin.sym} 40 520 0 0 {name=l57 lab=up}
C {lab_pin.sym} 160 500 0 0 {name=l58 lab=both_dummy}
T {swapped inputs balance the up and dn loads} 140 440 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 300 350 0 0 {name=xdelay1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 350 0 0 {name=l59 lab=both}
C {lab_pin.sym} 340 350 0 0 {name=l60 lab=both_d1}
T {lets the latch resolve before sampling} 340 290 0 0 0.2 0.2 {}
T {Decision flops} 700 260 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxtp_1.sym} 700 350 0 0 {name=xlead VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 340 0 0 {name=l61 lab=both_d1}
C {lab_pin.sym} 610 360 0 0 {name=l62 lab=decide}
C {lab_pin.sym} 790 340 0 0 {name=l63 lab=lead}
T {holds lead for the whole reference cycle} 740 290 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxtp_1.sym} 700 500 0 0 {name=xlead_dummy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 490 0 0 {name=l64 lab=both_d1}
C {lab_pin.sym} 610 510 0 0 {name=l65 lab=decide_dummy}
C {lab_pin.sym} 790 490 0 0 {name=l66 lab=lead_dummy}
T {dummy load keeps q2 loaded like q1} 740 440 0 0 0.2 0.2 {}
