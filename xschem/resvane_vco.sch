v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {resvane_core.sym} 0 0 0 0 {name=XCORE}
C {lab_pin.sym} -80 0 0 0 {name=lc0 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 20 0 0 {name=lc1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 40 0 0 {name=lc2 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 60 0 0 {name=lc3 sig_type=std_logic lab=IREF}
C {lab_pin.sym} -80 80 0 0 {name=lc4 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} -80 100 0 0 {name=lc5 sig_type=std_logic lab=B0}
C {lab_pin.sym} -80 120 0 0 {name=lc6 sig_type=std_logic lab=B1}
C {lab_pin.sym} 80 0 0 1 {name=lr0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 80 20 0 1 {name=lr1 sig_type=std_logic lab=TN}
C {lab_pin.sym} 80 40 0 1 {name=lr2 sig_type=std_logic lab=CT}
C {lab_pin.sym} 80 60 0 1 {name=lr3 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 80 80 0 1 {name=lr4 sig_type=std_logic lab=OUTN}
C {resvane_ind.sym} 300 0 0 0 {name=XIND}
C {lab_pin.sym} 380 0 0 1 {name=li0 sig_type=std_logic lab=TP}
C {lab_pin.sym} 380 20 0 1 {name=li1 sig_type=std_logic lab=TN}
C {lab_pin.sym} 380 40 0 1 {name=li2 sig_type=std_logic lab=CT}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 40 0 0 {name=p3 lab=EN}
C {iopin.sym} -300 60 0 0 {name=p4 lab=IREF}
C {iopin.sym} -300 80 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} -300 100 0 0 {name=p6 lab=B0}
C {iopin.sym} -300 120 0 0 {name=p7 lab=B1}
C {iopin.sym} -300 140 0 0 {name=p8 lab=OUTP}
C {iopin.sym} -300 160 0 0 {name=p9 lab=OUTN}
T {Resvane: the drawn core (resvane_core) and the lumped coil (resvane_ind)} -300 -80 0 0 0.4 0.4 {}
