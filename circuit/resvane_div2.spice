.subckt resvane_div2 VDDD VSSD EN IREF CKP CKN IP IN QP QN

* reference
* The pin's diode runs at low density so that IREF sits near 0.6 V and leaves a cascoded source
* its room at 1.08 V. Its current is re-mirrored through a PMOS pair into the clock bias diode.
XMDP IREF IREF VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=52.9 ps=52.9
* ^ 2.5 uA/um, lvt: 0.55 V at ff to 0.63 V at ss, 0 C
XMDR NR IREF VSSD VSSD sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=52.9 ps=52.9
* ^ matched to XMDP, 1:1
XMPD NR NR VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2
* ^ lvt at 1.25 uA/um: small V_SG and V_dsat, so XMPO stays saturated with NB at 0.81 V on 1.08 V
XMPO NB NR VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2
* ^ matched to XMPD, 100 uA into the bias diode
XMB NB NB NBS VSSD sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* ^ bias diode, two 4 um fingers of the clock devices (12.5 uA/um); lvt for the PMOS's headroom
XMBS NBS VDDD VSSD VSSD sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* ^ always on, two fingers of the enable switches, so the mirror sees their drop

* clock coupling
XCCP CKP CGP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* ^ ~390 fF against ~90 fF on the gate node: ~85 % of the pin swing reaches the gates
XCCN CKN CGN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* ^ matched to XCCP
XRBP NB CGP VSSD sky130_fd_pr__res_high_po_0p35 l=1.7
* ^ ~2 kohm: high-pass corner ~170 MHz, and the gates recover within ~1 ns from the charge
* that the clock devices take when EN turns them on
XRBN NB CGN VSSD sky130_fd_pr__res_high_po_0p35 l=1.7
* ^ matched to XRBP

* enable
XI0P ENB EN VDDD VDDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI0N ENB EN VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P ENQ ENB VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ lvt: a standard pfet at 1.08 V, 0 C took 1.5 ns to raise the 144 um of enable switches
XI1N ENQ ENB VSSD VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI2P ENP ENQ VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N ENP ENQ VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ^ weak pull-down: the preset lets go ~0.5 ns after the latches have current, so the master
* holds its preset state instead of losing it before its first hold phase

* master latch, tracks on CKP
XRMP VDDD IP sky130_fd_pr__res_generic_po w=1 l=14
* ^ ~0.7 kohm: 1 kohm with the drawn outputs' wiring (~25 fF a side) no longer divided 3 GHz
* at ss and ss_hot
XRMN VDDD IN sky130_fd_pr__res_generic_po w=1 l=14
* ^ matched to XRMP
XMT1 IN QN SMT VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ track pair, inverted feedback from the slave; 16 um keeps V_GS near 0.8 V at ss, 0 C
XMT2 IP QP SMT VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XMT1
XMH1 IN IP SMH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ hold pair, as the track pair
XMH2 IP IN SMH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XMH1
XMCT SMT CGP EMT VSSD sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
* ^ 3 times XMB, 0.3 mA at the clock crossing; 24 um for the quadrature under mismatch
XMCH SMH CGN EMH VSSD sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
* ^ 6 times XMB, twice the track current: at the crossing the hold pair wins, so the latch does not
* run free between the clock's peaks (it did at 1.5 GHz with equal currents)
XMET EMT ENQ VSSD VSSD sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
* ^ enable switch, as wide as its clock device
XMEH EMH ENQ VSSD VSSD sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
* ^ as XMET

* slave latch, tracks on CKN
XRSP VDDD QP sky130_fd_pr__res_generic_po w=1 l=14
* ^ as XRMP
XRSN VDDD QN sky130_fd_pr__res_generic_po w=1 l=14
* ^ as XRMP
XST1 QN IP SST VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ as XMT1, input from the master
XST2 QP IN SST VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XST1
XSH1 QN QP SSH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ as XMH1
XSH2 QP QN SSH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XSH1
XSCT SST CGN EST VSSD sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
* ^ as XMCT
XSCH SSH CGP ESH VSSD sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
* ^ as XMCH
XSET EST ENQ VSSD VSSD sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.7 ps=34.3
* ^ as XMET
XSEH ESH ENQ VSSD VSSD sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
* ^ as XMET

* preset
XMPS IN ENP VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ ~65 uA with EN low: IN sits ~65 mV under IP, so the master starts in one state
XMPI IP VSSD VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ idle twin of XMPS, so IP and IN carry the same capacitance
XSPN QN VSSD VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ idle twins on the slave, so I and Q see the same load
XSPP QP VSSD VSSD VSSD sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ as XSPN

.ends resvane_div2
