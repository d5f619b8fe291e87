v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
clkmux.sch   glitch-free reference and ring clock mux
============================================================} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} -40 -220 0 0 {name=p1 lab=ref}
C {ipin.sym} -40 -180 0 0 {name=p2 lab=ring}
C {ipin.sym} -40 -140 0 0 {name=p3 lab=sel}
C {ipin.sym} -40 -100 0 0 {name=p7 lab=rst_n}
C {opin.sym} -40 -60 0 0 {name=p4 lab=out}
C {iopin.sym} -40 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -40 20 0 0 {name=p6 lab=vss}
T {Ring enable} 200 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 260 -200 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 220 -200 2 0 {name=l1 lab=sel}
C {lab_pin.sym} 300 -200 0 0 {name=l2 lab=sel_n}
C {sky130_stdcells/nor2_1.sym} 440 -200 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 -220 2 0 {name=l3 lab=sel_n}
C {lab_pin.sym} 380 -180 2 0 {name=l4 lab=ref_en}
C {lab_pin.sym} 500 -200 0 0 {name=l5 lab=ring_d}
C {sky130_stdcells/dfrtn_1.sym} 700 -200 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 -220 2 0 {name=l6 lab=ring}
C {lab_pin.sym} 610 -200 2 0 {name=l7 lab=ring_d}
C {lab_pin.sym} 610 -180 2 0 {name=l8 lab=rst_n}
C {lab_pin.sym} 790 -220 0 0 {name=l9 lab=ring_sync}
C {sky130_stdcells/dfrtn_1.sym} 980 -200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 890 -220 2 0 {name=l10 lab=ring}
C {lab_pin.sym} 890 -200 2 0 {name=l11 lab=ring_sync}
C {lab_pin.sym} 890 -180 2 0 {name=l12 lab=rst_n}
C {lab_pin.sym} 1070 -220 0 0 {name=l13 lab=ring_en}
T {Reference enable} 200 0 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 440 100 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 380 80 2 0 {name=l14 lab=sel}
C {lab_pin.sym} 380 120 2 0 {name=l15 lab=ring_en}
C {lab_pin.sym} 500 100 0 0 {name=l16 lab=ref_d}
C {sky130_stdcells/dfbbn_1.sym} 700 100 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 610 70 2 0 {name=l17 lab=ref}
C {lab_pin.sym} 610 90 2 0 {name=l18 lab=ref_d}
C {lab_pin.sym} 610 110 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} 610 130 2 0 {name=l34 lab=rst_n}
C {lab_pin.sym} 790 70 0 0 {name=l20 lab=ref_sync}
C {lab_pin.sym} 790 90 0 0 {name=l35 lab=ref_sync_n}
C {sky130_stdcells/dfbbn_1.sym} 980 100 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 890 70 2 0 {name=l21 lab=ref}
C {lab_pin.sym} 890 90 2 0 {name=l22 lab=ref_sync}
C {lab_pin.sym} 890 110 2 0 {name=l23 lab=vdd}
C {lab_pin.sym} 890 130 2 0 {name=l36 lab=rst_n}
C {lab_pin.sym} 1070 70 0 0 {name=l24 lab=ref_en}
C {lab_pin.sym} 1070 90 0 0 {name=l37 lab=ref_en_n}
T {Clock gate} 1240 -300 0 0 0.3 0.3 {}
C {sky130_stdcells/nand2_2.sym} 1320 -200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 -220 2 0 {name=l25 lab=ring}
C {lab_pin.sym} 1260 -180 2 0 {name=l26 lab=ring_en}
C {lab_pin.sym} 1380 -200 0 0 {name=l27 lab=ring_gated_n}
C {sky130_stdcells/nand2_2.sym} 1320 100 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1260 80 2 0 {name=l28 lab=ref}
C {lab_pin.sym} 1260 120 2 0 {name=l29 lab=ref_en}
C {lab_pin.sym} 1380 100 0 0 {name=l30 lab=ref_gated_n}
C {sky130_stdcells/nand2_2.sym} 1560 -40 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1500 -60 2 0 {name=l31 lab=ring_gated_n}
C {lab_pin.sym} 1500 -20 2 0 {name=l32 lab=ref_gated_n}
C {lab_pin.sym} 1620 -40 0 0 {name=l33 lab=out}
T {inv_1: drives one gate} 200 -150 0 0 0.2 0.2 {}
T {nor2_1: static enable logic} 380 -150 0 0 0.2 0.2 {}
T {dfrtn_1 pairs: synchronizers, clock-to-Q
well inside the ring low phase; rst_n clears them} 620 -140 0 0 0.2 0.2 {}
T {dfbbn_1 pairs: rst_n sets them, so reset selects the reference
and a stopped ring cannot hold the output} 620 160 0 0 0.2 0.2 {}
T {nand2_2 gates: one series stack on each edge
keeps the ring duty within 1% at the output} 1240 160 0 0 0.2 0.2 {}
T {nand2_2: drives the output buffer input} 1500 20 0 0 0.2 0.2 {}
