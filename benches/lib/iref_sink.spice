* iref_sink: the bench's 100 uA reference sink for Resvane's IREF pin (bench load, not the macro).
* Ports: VDDR VSS IOUT. An NMOS mirror on its own supply VDDR: the ideal 100 uA source feeds only the
* bench's own diode, so the macro's IREF pin meets a transistor with real compliance, and none of the
* reference's current is drawn from the macro's supply pin.
* Parameter ton: negative (the default) for a reference that is on from the start; otherwise the time
* at which its current starts a 10 ns rise from zero (enable-condition runs, design review DR23).
.subckt iref_sink VDDR VSS IOUT ton=-1
IREF0 VDDR ND pwl(0 {ton < 0 ? 100u : 0} {ton < 0 ? 1 : ton+1p} {ton < 0 ? 100u : 0} {ton < 0 ? 1.01 : ton+10n} 100u)
* Diode and output: 4 fingers of 5 um at L = 1 um, V_dsat ~ 0.1 V, so the sink holds 100 uA down to
* ~0.15 V at IOUT (the macro's IREF node sits 0.3 V and more above VSS at every corner).
XMD ND ND VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=24.64 ps=24.64
XMO IOUT ND VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=24.64 ps=24.64
.ends iref_sink
