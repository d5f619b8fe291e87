v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
pfd.sch   three-state phase-frequency detector
============================================================================} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=div}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=en}
C {opin.sym} -400 -580 0 0 {name=p4 lab=up}
C {opin.sym} -400 -540 0 0 {name=p5 lab=upb}
C {opin.sym} -400 -500 0 0 {name=p6 lab=dn}
C {opin.sym} -400 -460 0 0 {name=p7 lab=dnb}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=vss}
T {Detector flops} 0 -760 0 0 0.3 0.3 {}
C {sky130_stdcells/dfrtp_1.sym} 100 -600 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -620 0 0 {name=l1 lab=ref}
C {lab_pin.sym} 10 -600 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 10 -580 0 0 {name=l3 lab=rstb}
C {lab_pin.sym} 190 -620 0 0 {name=l4 lab=qup}
T {kit flop, D tied high} 140 -660 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} 100 -300 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 10 -320 0 0 {name=l5 lab=div}
C {lab_pin.sym} 10 -300 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 10 -280 0 0 {name=l7 lab=rstb}
C {lab_pin.sym} 190 -320 0 0 {name=l8 lab=qdn}
T {same cell as xup} 140 -360 0 0 0.2 0.2 {}
T {Reset path} 0 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 100 200 0 0 {name=xenb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 200 0 0 {name=l9 lab=en}
C {lab_pin.sym} 140 200 0 0 {name=l10 lab=enb}
T {static, smallest cell} 140 140 0 0 0.2 0.2 {}
C {sky130_stdcells/a21oi_1.sym} 300 50 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 10 0 0 {name=l11 lab=qup}
C {lab_pin.sym} 220 50 0 0 {name=l12 lab=qdn}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 380 50 0 0 {name=l14 lab=rst_fast}
T {en low holds both flops reset} 340 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/dlygate4sd1_1.sym} 700 50 0 0 {name=xreset_delay VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 50 2 0 {name=l50 lab=rst_fast}
C {lab_pin.sym} 740 50 0 0 {name=l51 lab=rstb}
T {about 0.11 ns at ff: UP and DN stay above 0.25 ns there, so the pump
switches settle and the retimer's flop gets a full clock pulse at 50 ps skew} 740 -10 0 0 0.2 0.2 {}
C {capa.sym} 500 120 0 0 {name=Crstb m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 90 0 0 {name=l15 lab=rstb}
C {lab_pin.sym} 500 150 0 0 {name=l16 lab=vss}
T {wire} 540 60 0 0 0.2 0.2 {}
T {up and upb drivers} 500 -760 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 600 -640 0 0 {name=xup1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -640 0 0 {name=l17 lab=qup}
C {lab_pin.sym} 640 -640 0 0 {name=l18 lab=qupn}
T {inv_1: light load on the flop} 640 -700 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 -640 0 0 {name=xup2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -640 0 0 {name=l19 lab=qupn}
C {lab_pin.sym} 840 -640 0 0 {name=l20 lab=up}
T {two stages give the true output} 840 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=Muptn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -530 0 0 {name=l21 lab=qupt}
C {lab_pin.sym} 580 -500 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -470 0 0 {name=l23 lab=qup}
C {lab_pin.sym} 620 -500 0 0 {name=l24 lab=vss}
T {always-on gate stands in for the first inverter} 640 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=Muptp L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l25 lab=qupt}
C {lab_pin.sym} 580 -400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 620 -430 0 0 {name=l27 lab=qup}
C {lab_pin.sym} 620 -400 0 0 {name=l28 lab=vdd}
T {W=0.6: delay matched to inv_1 by simulation} 640 -460 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 -500 0 0 {name=xupb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -500 0 0 {name=l29 lab=qupt}
C {lab_pin.sym} 840 -500 0 0 {name=l30 lab=upb}
T {same cell as the true output} 840 -560 0 0 0.2 0.2 {}
T {dn and dnb drivers} 500 -460 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 600 -340 0 0 {name=xdn1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 560 -340 0 0 {name=l31 lab=qdn}
C {lab_pin.sym} 640 -340 0 0 {name=l32 lab=qdnn}
T {inv_1: light load on the flop} 640 -400 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 -340 0 0 {name=xdn2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -340 0 0 {name=l33 lab=qdnn}
C {lab_pin.sym} 840 -340 0 0 {name=l34 lab=dn}
T {two stages give the true output} 840 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mdntn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l35 lab=qdnt}
C {lab_pin.sym} 580 -200 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l37 lab=qdn}
C {lab_pin.sym} 620 -200 0 0 {name=l38 lab=vss}
T {always-on gate; W=1 lets dnb rise before dn falls, so the DN steer
turns on before its switch turns off} 640 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mdntp L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -70 0 0 {name=l39 lab=qdnt}
C {lab_pin.sym} 580 -100 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 620 -130 0 0 {name=l41 lab=qdn}
C {lab_pin.sym} 620 -100 0 0 {name=l42 lab=vdd}
T {W=0.42 L=0.3: dnb falls after dn rises, so the DN switch turns on
before its steer turns off; the old match left a 13 ps gap and DN charge} 640 -160 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_2.sym} 800 -200 0 0 {name=xdnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 -200 0 0 {name=l43 lab=qdnt}
C {lab_pin.sym} 840 -200 0 0 {name=l44 lab=dnb}
T {same cell as the true output} 840 -260 0 0 0.2 0.2 {}
