v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gm.sch   weak-inversion transconductor of the proportional path} -400 -600 0 0 0.4 0.4 {}
C {ipin.sym} -400 -500 0 0 {name=p_vp lab=vp}
C {ipin.sym} -400 -460 0 0 {name=p_vcm lab=vcm}
C {iopin.sym} -400 -420 0 0 {name=p_itrack lab=itrack}
C {iopin.sym} -400 -380 0 0 {name=p_iprop lab=iprop}
C {iopin.sym} -400 -340 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p_vss lab=vss}
T {tail from the ring current} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M1 L=2 W=6 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=itrack}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=itrack}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {64 units of W=6 L=2 take itrack; 0.26 V overdrive at 495 uA, ss -40 C} 60 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=M2 L=2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l6 lab=itrack}
C {lab_pin.sym} 420 -370 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 420 -400 0 0 {name=l8 lab=vdd}
T {one unit: tail = itrack / 64; long L for matching; wide for a low VDSAT, with 0.19 V across it at ss -40 C} 460 -360 0 0 0.2 0.2 {}
C {capa.sym} 800 -400 0 0 {name=C1 m=1 value=2f footprint=1206 device="wire"}
C {lab_pin.sym} 800 -430 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 800 -370 0 0 {name=l10 lab=vss}
T {wire} 820 -360 0 0 0.2 0.2 {}
T {input pair and mirror} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=vp}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=minus}
C {lab_pin.sym} 20 0 0 0 {name=l14 lab=tail}
T {W/L=40: near weak inversion at 1 to 4 uA a side; bulk on tail, so body effect does not raise VSG into the tail's headroom at 1.71 V} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=1 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=vcm}
C {lab_pin.sym} 420 30 0 0 {name=l17 lab=iprop}
C {lab_pin.sym} 420 0 0 0 {name=l18 lab=tail}
T {matched to M3; rises with vp, so iprop flows into the ring} 460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l19 lab=minus}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=minus}
C {lab_pin.sym} 20 330 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l22 lab=vss}
T {L=4: low output conductance, the control node sits 0.2 to 0.4 V above this diode} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l23 lab=iprop}
C {lab_pin.sym} 380 300 0 0 {name=l24 lab=minus}
C {lab_pin.sym} 420 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l26 lab=vss}
T {matched to M5; subtracts the vp side current} 460 340 0 0 0.2 0.2 {}
