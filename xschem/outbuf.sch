v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
outbuf.sch   tapered clock buffer into 1 pF
============================================================} -40 -520 0 0 0.3 0.3 {}
C {ipin.sym} -40 -300 0 0 {name=p1 lab=in}
C {opin.sym} -40 -260 0 0 {name=p2 lab=out}
C {iopin.sym} -40 -220 0 0 {name=p3 lab=vdd}
C {iopin.sym} -40 -180 0 0 {name=p4 lab=vss}
T {Stage 1} 180 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 180 -200 2 0 {name=l35 lab=in}
C {lab_pin.sym} 220 -170 0 0 {name=l36 lab=a1}
C {lab_pin.sym} 220 -200 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -70 0 0 {name=l38 lab=a1}
C {lab_pin.sym} 180 -40 2 0 {name=l39 lab=in}
C {lab_pin.sym} 220 -10 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 220 -40 0 0 {name=l41 lab=vss}
T {W=1/2: light load on the mux} 140 40 0 0 0.2 0.2 {}
T {Stage 2} 380 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=M3 L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 380 -200 2 0 {name=l43 lab=a1}
C {lab_pin.sym} 420 -170 0 0 {name=l44 lab=a2}
C {lab_pin.sym} 420 -200 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -70 0 0 {name=l46 lab=a2}
C {lab_pin.sym} 380 -40 2 0 {name=l47 lab=a1}
C {lab_pin.sym} 420 -10 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l49 lab=vss}
T {W=3/6: taper 3} 340 40 0 0 0.2 0.2 {}
T {Stage 3} 580 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 L=0.15 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 580 -200 2 0 {name=l51 lab=a2}
C {lab_pin.sym} 620 -170 0 0 {name=l52 lab=a3}
C {lab_pin.sym} 620 -200 0 0 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=M6 L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l54 lab=a3}
C {lab_pin.sym} 580 -40 2 0 {name=l55 lab=a2}
C {lab_pin.sym} 620 -10 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 620 -40 0 0 {name=l57 lab=vss}
T {W=14/28: taper 4.7, p trimmed so that
the chain keeps a 50% duty} 540 40 0 0 0.2 0.2 {}
C {capa.sym} 700 -40 0 0 {name=C1 m=1 value=3f}
C {lab_pin.sym} 700 -70 0 0 {name=l58 lab=a3}
C {lab_pin.sym} 700 -10 0 0 {name=l59 lab=vss}
T {wire} 720 -50 0 0 0.2 0.2 {}
T {Stage 4} 880 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M7 L=0.15 W=63 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 880 -200 2 0 {name=l61 lab=a3}
C {lab_pin.sym} 920 -170 0 0 {name=l62 lab=out}
C {lab_pin.sym} 920 -200 0 0 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M8 L=0.15 W=63 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1080 -200 2 0 {name=l65 lab=a3}
C {lab_pin.sym} 1120 -170 0 0 {name=l66 lab=out}
C {lab_pin.sym} 1120 -200 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -40 0 0 {name=M9 L=0.15 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -70 0 0 {name=l68 lab=out}
C {lab_pin.sym} 880 -40 2 0 {name=l69 lab=a3}
C {lab_pin.sym} 920 -10 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 920 -40 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -40 0 0 {name=M10 L=0.15 W=24 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 0 {name=l72 lab=out}
C {lab_pin.sym} 1080 -40 2 0 {name=l73 lab=a3}
C {lab_pin.sym} 1120 -10 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1120 -40 0 0 {name=l75 lab=vss}
T {W=2x24/2x63: 1 pF edges of 100-120 ps,
7-8 um fingers stay inside the wide-device bin,
each device under the 100 um bin limit} 840 40 0 0 0.2 0.2 {}
T {Taper: the last stage is sized for the 1 pF edges. The stages before it
step up by 3 to 5, so they add little switched charge, and the last
stage still sees an input edge close to its own output edge.} 140 160 0 0 0.2 0.2 {}
