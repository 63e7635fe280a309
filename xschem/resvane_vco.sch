v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {resvane_core.sym} 0 0 0 0 {name=XCORE}
C {lab_pin.sym} -80 0 0 0 {name=lc0 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -80 20 0 0 {name=lc1 sig_type=std_logic lab=VSSC}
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
C {sky130_fd_pr/res_generic_m4.sym} -300 300 0 0 {name=RVD1 W=40.6 L=82.4 model=res_generic_m4 mult=1}
C {lab_pin.sym} -300 270 0 0 {name=ll0 sig_type=std_logic lab=VD1}
C {lab_pin.sym} -300 330 0 0 {name=ll1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_generic_m5.sym} -180 300 0 0 {name=RVD1B W=40.6 L=82.4 model=res_generic_m5 mult=1}
C {lab_pin.sym} -180 270 0 0 {name=ll2 sig_type=std_logic lab=VD1}
C {lab_pin.sym} -180 330 0 0 {name=ll3 sig_type=std_logic lab=VDD}
C {res.sym} -60 300 0 0 {name=RVD2 value=mrcvia3 m=686}
C {lab_pin.sym} -60 270 0 0 {name=ll4 sig_type=std_logic lab=VD1}
C {lab_pin.sym} -60 330 0 0 {name=ll5 sig_type=std_logic lab=VD2}
C {sky130_fd_pr/res_generic_m3.sym} 60 300 0 0 {name=RVD3 W=6.8 L=7 model=res_generic_m3 mult=1}
C {lab_pin.sym} 60 270 0 0 {name=ll6 sig_type=std_logic lab=VD3}
C {lab_pin.sym} 60 330 0 0 {name=ll7 sig_type=std_logic lab=VD2}
C {res.sym} 180 300 0 0 {name=RVD4 value=mrcvia2 m=1024}
C {lab_pin.sym} 180 270 0 0 {name=ll8 sig_type=std_logic lab=VD3}
C {lab_pin.sym} 180 330 0 0 {name=ll9 sig_type=std_logic lab=VD4}
C {sky130_fd_pr/res_generic_m2.sym} 300 300 0 0 {name=RVD5 W=15.2 L=8.9 model=res_generic_m2 mult=1}
C {lab_pin.sym} 300 270 0 0 {name=ll10 sig_type=std_logic lab=VD5}
C {lab_pin.sym} 300 330 0 0 {name=ll11 sig_type=std_logic lab=VD4}
C {res.sym} 420 300 0 0 {name=RVD6 value=mrcvia m=1662}
C {lab_pin.sym} 420 270 0 0 {name=ll12 sig_type=std_logic lab=VD5}
C {lab_pin.sym} 420 330 0 0 {name=ll13 sig_type=std_logic lab=VDDC}
C {res.sym} -300 500 0 0 {name=RVS1 value=mrcvia m=138}
C {lab_pin.sym} -300 470 0 0 {name=ll14 sig_type=std_logic lab=VSSC}
C {lab_pin.sym} -300 530 0 0 {name=ll15 sig_type=std_logic lab=VS1}
C {res.sym} -180 500 0 0 {name=RVS2 value=mrcvia2 m=152}
C {lab_pin.sym} -180 470 0 0 {name=ll16 sig_type=std_logic lab=VS1}
C {lab_pin.sym} -180 530 0 0 {name=ll17 sig_type=std_logic lab=VS2}
C {res.sym} -60 500 0 0 {name=RVS3 value=mrcvia3 m=120}
C {lab_pin.sym} -60 470 0 0 {name=ll18 sig_type=std_logic lab=VS2}
C {lab_pin.sym} -60 530 0 0 {name=ll19 sig_type=std_logic lab=VS3}
C {res.sym} 60 500 0 0 {name=RVS4 value=mrcvia4 m=42}
C {lab_pin.sym} 60 470 0 0 {name=ll20 sig_type=std_logic lab=VS3}
C {lab_pin.sym} 60 530 0 0 {name=ll21 sig_type=std_logic lab=VS4}
C {sky130_fd_pr/res_generic_m5.sym} 180 500 0 0 {name=RVS5 W=15 L=131 model=res_generic_m5 mult=1}
C {lab_pin.sym} 180 470 0 0 {name=ll22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 530 0 0 {name=ll23 sig_type=std_logic lab=VS4}
T {supply leads of the drawn core (their basis: circuit/resvane_vco.spice)} -300 230 0 0 0.3 0.3 {}
