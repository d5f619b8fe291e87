v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================================
chargepump.sch   cascoded charge pump with its RC filter
============================================================================} -400 -900 0 0 0.4 0.4 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=up}
C {ipin.sym} -400 -660 0 0 {name=p2 lab=upb}
C {ipin.sym} -400 -620 0 0 {name=p3 lab=dn}
C {ipin.sym} -400 -580 0 0 {name=p4 lab=dnb}
C {ipin.sym} -400 -540 0 0 {name=p5 lab=icp_ref}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=vcm}
C {opin.sym} -400 -460 0 0 {name=p7 lab=vp}
C {iopin.sym} -400 -420 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p9 lab=vss}
T {Cascode gate bias} 0 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=Mvcp_sink L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 0 {name=l1 lab=vcp}
C {lab_pin.sym} 80 -400 0 0 {name=l2 lab=icp_ref}
C {lab_pin.sym} 120 -370 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 120 -400 0 0 {name=l4 lab=vss}
T {copy of icp_ref, accuracy not needed} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -600 0 0 {name=Mvcp L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -570 0 0 {name=l5 lab=vcp}
C {lab_pin.sym} 80 -600 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 120 -630 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 120 -600 0 0 {name=l8 lab=vdd}
T {L=1: vgs above the cascode's by the source's headroom} 140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 350 -600 0 0 {name=Mvcn_source L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -570 0 0 {name=l9 lab=vcn}
C {lab_pin.sym} 330 -600 0 0 {name=l10 lab=vcp}
C {lab_pin.sym} 370 -630 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 370 -600 0 0 {name=l12 lab=vdd}
T {same as Mvcp} 390 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 -400 0 0 {name=Mvcn L=3 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -430 0 0 {name=l13 lab=vcn}
C {lab_pin.sym} 330 -400 0 0 {name=l14 lab=vcn}
C {lab_pin.sym} 370 -370 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 370 -400 0 0 {name=l16 lab=vss}
T {L=3: vgs above the cascode's by the source's headroom} 390 -460 0 0 0.2 0.2 {}
C {capa.sym} 200 -500 0 0 {name=Cvcp m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 -530 0 0 {name=l17 lab=vcp}
C {lab_pin.sym} 200 -470 0 0 {name=l18 lab=vss}
T {wire} 240 -560 0 0 0.2 0.2 {}
C {capa.sym} 450 -500 0 0 {name=Cvcn m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 -530 0 0 {name=l19 lab=vcn}
C {lab_pin.sym} 450 -470 0 0 {name=l20 lab=vss}
T {wire} 490 -560 0 0 0.2 0.2 {}
T {NMOS reference stack (icp_ref diode)} 700 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -600 0 0 {name=Mref_switch L=0.15 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -630 0 0 {name=l21 lab=icp_ref}
C {lab_pin.sym} 780 -600 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 820 -570 0 0 {name=l23 lab=ref_mid}
C {lab_pin.sym} 820 -600 0 0 {name=l24 lab=vss}
T {replica of the DN stack, 4 of its 15 fingers, diode through the stack} 840 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -450 0 0 {name=Mref_cascode L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -480 0 0 {name=l25 lab=ref_mid}
C {lab_pin.sym} 780 -450 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 820 -420 0 0 {name=l27 lab=ref_src}
C {lab_pin.sym} 820 -450 0 0 {name=l28 lab=vss}
T {L=0.5: cascode gain at low saturation voltage} 840 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=Mref_source L=1 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l29 lab=ref_src}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=icp_ref}
C {lab_pin.sym} 820 -270 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 820 -300 0 0 {name=l32 lab=vss}
T {L=1: output resistance and matching at 10 uA} 840 -360 0 0 0.2 0.2 {}
C {capa.sym} 900 -650 0 0 {name=Cicp_ref m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -680 0 0 {name=l33 lab=icp_ref}
C {lab_pin.sym} 900 -620 0 0 {name=l34 lab=vss}
T {wire} 940 -710 0 0 0.2 0.2 {}
T {PMOS reference stack (pbias)} 1200 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=Mpref_source L=1 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -570 0 0 {name=l35 lab=pref_src}
C {lab_pin.sym} 1280 -600 0 0 {name=l36 lab=pbias}
C {lab_pin.sym} 1320 -630 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1320 -600 0 0 {name=l38 lab=vdd}
T {replica of the UP stack, 4 of its 15 fingers; 2 um fingers, since the 1.5 um bin at L=1 fails the BSIM4 check of a plain run} 1340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=Mpref_cascode L=0.5 W=6 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -420 0 0 {name=l39 lab=pref_mid}
C {lab_pin.sym} 1280 -450 0 0 {name=l40 lab=vcp}
C {lab_pin.sym} 1320 -480 0 0 {name=l41 lab=pref_src}
C {lab_pin.sym} 1320 -450 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=Mpref_switch L=0.15 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 1280 -300 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1320 -330 0 0 {name=l45 lab=pref_mid}
C {lab_pin.sym} 1320 -300 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=Mpsink_switch L=0.15 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 1280 -150 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 1320 -120 0 0 {name=l49 lab=psink_mid}
C {lab_pin.sym} 1320 -150 0 0 {name=l50 lab=vss}
T {same stack as the NMOS reference, 10 uA out of pbias} 1340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=Mpsink_cascode L=0.5 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l51 lab=psink_mid}
C {lab_pin.sym} 1280 0 0 0 {name=l52 lab=vcn}
C {lab_pin.sym} 1320 30 0 0 {name=l53 lab=psink_src}
C {lab_pin.sym} 1320 0 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=Mpsink_source L=1 W=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 120 0 0 {name=l55 lab=psink_src}
C {lab_pin.sym} 1280 150 0 0 {name=l56 lab=icp_ref}
C {lab_pin.sym} 1320 180 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1320 150 0 0 {name=l58 lab=vss}
C {capa.sym} 1400 -650 0 0 {name=Cpbias m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -680 0 0 {name=l59 lab=pbias}
C {lab_pin.sym} 1400 -620 0 0 {name=l60 lab=vss}
T {wire} 1440 -710 0 0 0.2 0.2 {}
T {Both currents are steered at the cascode drains, into vp or into vcm.
Sources and cascodes never turn off, so the current is full from the first edge
and no internal node dumps charge into vp. The idle currents go to idle, which a follower holds at vcm.} 1800 -950 0 0 0.2 0.2 {}
T {UP stack} 1800 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -600 0 0 {name=Mup_source L=1 W=30 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -570 0 0 {name=l61 lab=up_src}
C {lab_pin.sym} 1880 -600 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 1920 -630 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 1920 -600 0 0 {name=l64 lab=vdd}
T {15 fingers against 4 in the pbias stack: 37.5 uA; 2 um fingers as in Mpref_source} 1940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -450 0 0 {name=Mup_cascode L=0.5 W=22.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -420 0 0 {name=l65 lab=up_out}
C {lab_pin.sym} 1880 -450 0 0 {name=l66 lab=vcp}
C {lab_pin.sym} 1920 -480 0 0 {name=l67 lab=up_src}
C {lab_pin.sym} 1920 -450 0 0 {name=l68 lab=vdd}
T {wide: low saturation voltage for the vp swing} 1940 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=Mup_switch L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 0 {name=l69 lab=vp}
C {lab_pin.sym} 1780 -300 0 0 {name=l70 lab=upb}
C {lab_pin.sym} 1820 -330 0 0 {name=l71 lab=up_out}
C {lab_pin.sym} 1820 -300 0 0 {name=l72 lab=vdd}
T {steers to vp or idle, source and cascode stay on} 1840 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=Mup_steer L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -270 0 0 {name=l73 lab=idle}
C {lab_pin.sym} 1980 -300 0 0 {name=l74 lab=up}
C {lab_pin.sym} 2020 -330 0 0 {name=l75 lab=up_out}
C {lab_pin.sym} 2020 -300 0 0 {name=l76 lab=vdd}
T {same as the switch, idle takes the idle current} 2040 -360 0 0 0.2 0.2 {}
T {DN stack} 1800 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mdn_switch L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l77 lab=vp}
C {lab_pin.sym} 1780 0 0 0 {name=l78 lab=dn}
C {lab_pin.sym} 1820 30 0 0 {name=l79 lab=dn_out}
C {lab_pin.sym} 1820 0 0 0 {name=l80 lab=vss}
T {same size as the UP switch: equal gate loads on up and dn} 1840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=Mdn_steer L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l81 lab=idle}
C {lab_pin.sym} 1980 0 0 0 {name=l82 lab=dnb}
C {lab_pin.sym} 2020 30 0 0 {name=l83 lab=dn_out}
C {lab_pin.sym} 2020 0 0 0 {name=l84 lab=vss}
T {same as the switch} 2040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=Mdn_cascode L=0.5 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 120 0 0 {name=l85 lab=dn_out}
C {lab_pin.sym} 1880 150 0 0 {name=l86 lab=vcn}
C {lab_pin.sym} 1920 180 0 0 {name=l87 lab=dn_src}
C {lab_pin.sym} 1920 150 0 0 {name=l88 lab=vss}
T {15 fingers against 4 in the icp_ref stack: 37.5 uA} 1940 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=Mdn_source L=1 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 270 0 0 {name=l89 lab=dn_src}
C {lab_pin.sym} 1880 300 0 0 {name=l90 lab=icp_ref}
C {lab_pin.sym} 1920 330 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1920 300 0 0 {name=l92 lab=vss}
T {L=1 like the reference source} 1940 240 0 0 0.2 0.2 {}
T {Bias decoupling} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=Mvcp_decap L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 80 0 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 120 -30 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 120 0 0 0 {name=l96 lab=vdd}
T {1.7 pF: holds vcp against gate feedthrough, filters its noise} 140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=Mvcn_decap L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 -30 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 330 0 0 0 {name=l98 lab=vcn}
C {lab_pin.sym} 370 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 370 0 0 0 {name=l100 lab=vss}
T {1.7 pF: holds vcn against gate feedthrough, filters its noise} 390 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=Mpbias_decap L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 80 200 0 0 {name=l102 lab=pbias}
C {lab_pin.sym} 120 170 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 120 200 0 0 {name=l104 lab=vdd}
T {1.7 pF: holds pbias against UP switching} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 200 0 0 {name=Micp_ref_decap L=10 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 370 170 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 330 200 0 0 {name=l106 lab=icp_ref}
C {lab_pin.sym} 370 230 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 370 200 0 0 {name=l108 lab=vss}
T {1.7 pF: holds icp_ref against DN switching} 390 140 0 0 0.2 0.2 {}
T {Gate load dummies} 2300 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=Mup_dummy L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l109 lab=idle}
C {lab_pin.sym} 2380 0 0 0 {name=l110 lab=up}
C {lab_pin.sym} 2420 30 0 0 {name=l111 lab=idle}
C {lab_pin.sym} 2420 0 0 0 {name=l112 lab=vss}
T {each PFD output drives one PMOS and one NMOS gate} 2440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=Mdn_dummy L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l113 lab=idle}
C {lab_pin.sym} 2580 0 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 2620 -30 0 0 {name=l115 lab=idle}
C {lab_pin.sym} 2620 0 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=Mupb_dummy L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l117 lab=idle}
C {lab_pin.sym} 2380 150 0 0 {name=l118 lab=upb}
C {lab_pin.sym} 2420 180 0 0 {name=l119 lab=idle}
C {lab_pin.sym} 2420 150 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 150 0 0 {name=Mdnb_dummy L=0.15 W=7.5 nf=15 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 180 0 0 {name=l121 lab=idle}
C {lab_pin.sym} 2580 150 0 0 {name=l122 lab=dnb}
C {lab_pin.sym} 2620 120 0 0 {name=l123 lab=idle}
C {lab_pin.sym} 2620 150 0 0 {name=l124 lab=vdd}
T {Loop filter} 2300 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2400 -600 0 0 {name=Rfilter L=33.7 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -630 0 0 {name=l125 lab=vp}
C {lab_pin.sym} 2400 -570 0 0 {name=l126 lab=vcm}
C {lab_pin.sym} 2380 -600 0 0 {name=l127 lab=vss}
T {L=33.7: 34.5 kOhm, Icp*R 1.3 V for the measured Kp} 2440 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -400 0 0 {name=Cfilter model=cap_mim_m3_1 W=16.8 L=16.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 2600 -430 0 0 {name=l128 lab=vp}
C {lab_pin.sym} 2600 -370 0 0 {name=l129 lab=vcm}
T {16.8 x 16.8: 0.57 pF, ripple pole 8 MHz with Rfilter} 2640 -460 0 0 0.2 0.2 {}
C {capa.sym} 2200 -400 0 0 {name=Cvp m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 -430 0 0 {name=l130 lab=vp}
C {lab_pin.sym} 2200 -370 0 0 {name=l131 lab=vss}
T {wire} 2240 -460 0 0 0.2 0.2 {}
T {Idle node follower} 2900 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 -600 0 0 {name=Mbuf_diode L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -630 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 2880 -600 0 0 {name=l202 lab=buf_mirror}
C {lab_pin.sym} 2920 -570 0 0 {name=l203 lab=buf_mirror}
C {lab_pin.sym} 2920 -600 0 0 {name=l204 lab=vdd}
T {LVT keeps the input pair in saturation at 1.71 V} 2940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 -600 0 0 {name=Mbuf_load L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 -630 0 0 {name=l205 lab=vdd}
C {lab_pin.sym} 3130 -600 0 0 {name=l206 lab=buf_mirror}
C {lab_pin.sym} 3170 -570 0 0 {name=l207 lab=idle}
C {lab_pin.sym} 3170 -600 0 0 {name=l208 lab=vdd}
T {same as Mbuf_diode} 3190 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 -450 0 0 {name=Mbuf_in L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2920 -480 0 0 {name=l209 lab=buf_mirror}
C {lab_pin.sym} 2880 -450 0 0 {name=l210 lab=vcm}
C {lab_pin.sym} 2920 -420 0 0 {name=l211 lab=buf_tail}
C {lab_pin.sym} 2920 -450 0 0 {name=l212 lab=vss}
T {LVT: tail headroom below vcm at ff and -40 C} 2940 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 -450 0 0 {name=Mbuf_out L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 -480 0 0 {name=l213 lab=idle}
C {lab_pin.sym} 3130 -450 0 0 {name=l214 lab=idle}
C {lab_pin.sym} 3170 -420 0 0 {name=l215 lab=buf_tail}
C {lab_pin.sym} 3170 -450 0 0 {name=l216 lab=vss}
T {unity feedback, output at its drain} 3190 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3025 -300 0 0 {name=Mbuf_tail L=1 W=4 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3045 -330 0 0 {name=l217 lab=buf_tail}
C {lab_pin.sym} 3005 -300 0 0 {name=l218 lab=icp_ref}
C {lab_pin.sym} 3045 -270 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 3045 -300 0 0 {name=l220 lab=vss}
T {twice the icp_ref source: 20 uA, above the idle difference} 3065 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 -450 0 0 {name=Cidle model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 3400 -480 0 0 {name=l221 lab=idle}
C {lab_pin.sym} 3400 -420 0 0 {name=l222 lab=vss}
T {0.5 pF: carries the DN idle current through an UP-only pulse} 3440 -510 0 0 0.2 0.2 {}
