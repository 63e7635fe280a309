* cml_div2: transistor-level CML divide-by-two, bench load for resvane_buf.
*
* Ports: VDDD VSSD CKP CKN IREF QP QN
*   VDDD  divider supply, held by the bench at the corner's VDD (separate from the buffer)
*   VSSD  ground
*   CKP/CKN clock input (the buffer's OUTP/OUTN). AC-coupled inside through MIM caps;
*         the clock gates are biased from the divider's own reference. The coupling
*         and bias belong to this load, so any DC level at CKP/CKN is accepted.
*   IREF  reference input: the bench sources 100 uA from VDDD into this pin (an ideal
*         current source as a bench fixture); it feeds the NMOS diode XMREF.
*   QP/QN divided output (slave latch), loaded inside by a replica of the next stage's
*         input pair (XMLP/XMLN with its own mirrored tail).
*
* Latch: track pair + cross-coupled hold pair, each pair switched at its common source
* by one clock device; no separate tail. Reason: nfet_01v8 needs V_GS ~0.8 V at ss/0 C,
* so three stacked levels (tail, clock, data) do not fit under 1.08 V. The clock devices
* are 4x mirrors of XMREF at the clock crossing (gate DC = V(XMREF) through the bias
* resistors), so each latch draws about 0.4 mA on average, tracking the reference.
* Master tracks while CKP is high, slave while CKN is high; slave output fed back
* inverted to the master input.
*
* Start-up: the circuit is exactly symmetric. Without a seed it left the symmetric
* state on its own within 1.3-5.5 ns in benches/dev/buf_div.sp (five corners,
* +-0.15 and +-0.6 V drive); for a start time that does not depend on rounding,
* benches seed it with
*   .ic v(X.qmn)=0.6   (X = the instance name; any level well below VDD)
* which gives a dividing output within 0.3 ns.
* Supply current (with the replica load and IREF): 1.37-1.94 mA over the corners.

.subckt cml_div2 VDDD VSSD CKP CKN IREF QP QN

* --- reference and clock bias ---
XMREF IREF IREF VSSD VSSD sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ diode, one 4 um finger; clock devices (4 of these fingers) mirror 4x = 0.4 mA at the crossing
XCCP CKP CGP sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* ^ ~103 fF: ~3x the clock gate cap so ~75 % of the buffer swing reaches the gate
XCCN CKN CGN sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* ^ matched to XCCP
XRBP IREF CGP VSSD sky130_fd_pr__res_high_po_0p35 l=20
* ^ ~21 kohm: clock gate DC = V(XMREF); high-pass corner ~60 MHz
XRBN IREF CGN VSSD sky130_fd_pr__res_high_po_0p35 l=20
* ^ matched to XRBP

* --- master latch (tracks on CKP) ---
XRMP VDDD QMP sky130_fd_pr__res_generic_po w=1 l=20
* ^ ~1 kohm: 0.4 mA gives ~0.4 V single-ended swing, enough to steer the 16 um pairs
XRMN VDDD QMN sky130_fd_pr__res_generic_po w=1 l=20
* ^ matched to XRMP
XMT1 QMN QN SMT VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ track pair, input D+ = QN (inverting feedback); 16 um keeps V_GS ~0.8 V at ss/0 C
XMT2 QMP QP SMT VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XMT1
XMH1 QMN QMP SMH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ hold pair, same size as the track pair: loop gain gm*R ~2 at 0.4 mA
XMH2 QMP QMN SMH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XMH1
XMCT SMT CGP VSSD VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ clock switch, 4 fingers of XMREF = 0.4 mA at the crossing
XMCH SMH CGN VSSD VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XMCT

* --- slave latch (tracks on CKN) ---
XRSP VDDD QP sky130_fd_pr__res_generic_po w=1 l=20
* ^ as XRMP
XRSN VDDD QN sky130_fd_pr__res_generic_po w=1 l=20
* ^ as XRMP
XST1 QN QMP SST VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ track pair, input = master output
XST2 QP QMN SST VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XST1
XSH1 QN QP SSH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ hold pair as in the master
XSH2 QP QN SSH VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XSH1
XSCT SST CGN VSSD VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ clock switch, tracks on CKN
XSCH SSH CGP VSSD VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XSCT

* --- output: the slave nodes QP/QN, loaded by a replica of the next stage's input pair ---
XMLP VDDD QP SL VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ replica of the next divider's track-pair input (same 16 um gate)
XMLN VDDD QN SL VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ matched to XMLP
XMLT SL IREF VSSD VSSD sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7
* ^ replica tail, 4x XMREF = 0.4 mA like the next stage's clock switch

.ends cml_div2
