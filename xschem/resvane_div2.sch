v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {resvane_div2.sym} 0 0 0 0 {name=XDIV}
C {lab_pin.sym} -80 0 0 0 {name=ll0 sig_type=std_logic lab=VDDD}
C {lab_pin.sym} -80 20 0 0 {name=ll1 sig_type=std_logic lab=VSSD}
C {lab_pin.sym} -80 40 0 0 {name=ll2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 60 0 0 {name=ll3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 80 0 0 {name=ll4 sig_type=std_logic lab=CKP}
C {lab_pin.sym} -80 100 0 0 {name=ll5 sig_type=std_logic lab=CKN}
C {lab_pin.sym} 80 0 0 1 {name=lr0 sig_type=std_logic lab=IP}
C {lab_pin.sym} 80 20 0 1 {name=lr1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 80 40 0 1 {name=lr2 sig_type=std_logic lab=QP}
C {lab_pin.sym} 80 60 0 1 {name=lr3 sig_type=std_logic lab=QN}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSSD}
C {iopin.sym} -300 40 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 60 0 0 {name=p4 lab=IREF}
C {iopin.sym} -300 80 0 0 {name=p5 lab=CKP}
C {iopin.sym} -300 100 0 0 {name=p6 lab=CKN}
C {iopin.sym} -300 120 0 0 {name=p7 lab=IP}
C {iopin.sym} -300 140 0 0 {name=p8 lab=IN}
C {iopin.sym} -300 160 0 0 {name=p9 lab=QP}
C {iopin.sym} -300 180 0 0 {name=p10 lab=QN}
T {resvane_div2: CML divide-by-two (circuit/resvane_div2.spice)} -300 -80 0 0 0.4 0.4 {}
