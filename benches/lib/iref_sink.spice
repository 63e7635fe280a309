* iref_sink: the bench's 100 uA reference sink for Resvane's IREF pin (bench load, not the macro).
* Ports: VDDR VSS IOUT. An NMOS mirror on its own supply VDDR: the ideal 100 uA source feeds only the
* bench's own diode, so the macro's IREF pin meets a transistor with real compliance, and none of the
* reference's current is drawn from the macro's supply pin.
* Parameter ton: negative (the default) for a reference that is on from the start; otherwise the time
* at which its current starts a 10 ns rise from zero (enable-condition runs, design review DR23).
* Parameter ramp: when positive, the current rises with a supply ramp instead, from zero at t = 0 to
* 100 uA at t = ramp (power-up runs); ton is then not used.
.subckt iref_sink VDDR VSS IOUT ton=-1 ramp=0
IREF0 VDDR ND pwl(0 {ramp > 0 ? 0 : ton < 0 ? 100u : 0} {ramp > 0 ? ramp : ton < 0 ? 1 : ton+1p}
+ {ramp > 0 ? 100u : ton < 0 ? 100u : 0} {ramp > 0 ? ramp+1p : ton < 0 ? 1.01 : ton+10n} 100u)
* Diode and output: 4 fingers of 5 um at L = 1 um. From a DC sweep of IOUT (signoff sim, the five
* corners): 98.5-98.9 uA at 0.6 V, 98 % of that only from 0.39-0.40 V up, 94.2-94.5 uA at 0.27 V.
* The macro's enabled IREF pin sits 0.215 V above VSS at ss and ss_lowrc (0 C), 0.275 V at ss_hot,
* 0.436 V at tt and 0.670 V at ff (top bench, iref_on_v; within 1 mV of the disabled level), where
* this sink passes 92.4, 94.4, 97.2 and 99.4 uA (i_ref_ma): short of 100 uA by up to 7.6 % at the
* cold slow corners, and the tail current with it (6.9 % under a run with an ideal 100 uA sink at
* ss, where the pin then sits at 0.199 V). lib/iref_sink_cascode.spice keeps 98 % down to
* 0.20-0.24 V (benches/top.sp, sink = 1).
XMD ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=24.64 ps=24.64
XMO IOUT ND VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=24.64 ps=24.64
.ends iref_sink
