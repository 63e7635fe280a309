* iref_sink_cascode: a wide-swing cascoded 100 uA reference sink for Resvane's IREF pin (bench load,
* not the macro), the kind of sink a PLL's reference may have. It answers whether such a sink keeps
* its current at the IREF pin's level (design review DR24); benches/top.sp selects it with sink = 1.
* Ports and parameters as lib/iref_sink.spice: VDDR VSS IOUT, on its own supply VDDR; ton negative
* (the default) for a reference on from the start, else the time its current starts a 10 ns rise;
* ramp positive for a current that rises with the supply over that time.
* Topology: an NMOS mirror M1:M2 under cascodes M3 and M4. The one reference current flows through RB
* into the input cascode; M3 and M4 take their gates from RB's top (NB), M1 and M2 from its foot (NG),
* so the mirror devices sit at V_DS ~ I*RB - (V_GS3 - V_GS1) and the output keeps its current down to
* about V_DS(M2) + V_dsat(M4) at IOUT (the low-voltage cascode biased by a series resistor).
* Compliance, from a DC sweep of IOUT with signoff sim at the five corners (the sizes below): 98 % of
* its current at 0.6 V is reached at 0.20-0.24 V (highest at ss_hot) and 99 % at 0.23-0.27 V; at
* 0.27 V it sinks 99.0-99.5 uA. lib/iref_sink.spice reaches 98 % only at 0.39 V (94.2-94.5 uA at
* 0.27 V).
.subckt iref_sink_cascode VDDR VSS IOUT ton=-1 ramp=0
IREF0 VDDR NB pwl(0 {ramp > 0 ? 0 : ton < 0 ? 100u : 0} {ramp > 0 ? ramp : ton < 0 ? 1 : ton+1p}
+ {ramp > 0 ? 100u : ton < 0 ? 100u : 0} {ramp > 0 ? ramp+1p : ton < 0 ? 1.01 : ton+10n} 100u)
* RB: ~1.8 kohm of poly (res_generic_po, 1 um x 36 um): 0.18 V at 100 uA, plus the cascode's lower
* V_GS, is the mirror devices' V_DS (0.18-0.24 V over the five corners). 1.3 kohm (with 40 um
* cascodes) put the mirror near triode and lost output resistance: 98 % of the current needed
* 0.25-0.26 V at ss_hot and ff.
XRB NB NG sky130_fd_pr__res_generic_po w=1 l=36
* Mirror M1 (input) and M2 (output): 8 fingers of 5 um at L = 1 um, 2.5 uA/um, near weak inversion:
* V_dsat ~ 0.1 V; L = 1 um as in lib/iref_sink.spice for matching and output resistance.
XM1 NX NG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=52.9 ps=52.9
XM2 NY NG VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=52.9 ps=52.9
* Cascodes M3 (input) and M4 (output): 16 fingers of 5 um at L = 0.5 um, 1.25 uA/um, in weak
* inversion: a small V_dsat and a V_GS below the mirror's. Half as wide (40 um) needed 0.21-0.25 V
* for 98 % of the current (ss, ss_hot, ff); 80 um, 0.21-0.24 V there.
XM3 NG NB NX VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2
XM4 IOUT NB NY VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=16 ad=23.2 as=23.2 pd=95.2 ps=95.2
.ends iref_sink_cascode
