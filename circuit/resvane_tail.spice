* resvane_tail: the PMOS tail of Resvane, mirrored from the bench's 100 uA reference, with a
* low-pass filter on its gate that does not slow the enable.
* Ports: VDD VSS EN IREF CT IBUF.
* IREF: the reference diode's drain and gate; the bench's transistor mirror sinks 100 uA from it.
* CT: the tail's drain, to the coil's centre tap. IBUF: a 100 uA bias leg for the buffer.
*
* Why a filter: the 1:78 mirror multiplies the reference's noise current (the sink's and the
* diode's flicker and thermal noise) by ~6100 in power; at 1 MHz that noise moves the centre tap and,
* through the varactors and the pair, the frequency (the centre-tap FM term of the phase-noise
* estimate). The filter F is RF (646 kohm) with CF (~15 pF): a ~16 kHz pole, first order ~36 dB at
* 1 MHz. What remains is RF's own noise at the gate, 4kT/(R w^2 C^2), S2's channel noise and the tail
* device's. At the tail's output at 1 MHz (benches/tail_noise.sp, the tail alone, schematic) that is
* 4.9e-21 A^2/Hz at tt and 7.1e-21 at ff: RF 2.1e-21 and 2.4e-21, the tail device 1.7e-21 and
* 1.8e-21, S2 0.7e-21 and 2.4e-21. The first tail (1:60, no filter) gave 5.6e-19.
* Why it does not slow the enable: CF is never discharged. While EN is low the diode keeps
* conducting (the IREF node stays defined) and F sits at the bias; only the tail gate TG is pulled
* to VDD. When EN rises, TG is first tied straight to the diode (fast path S1; the sink's 100 uA
* charges the ~1.8 pF gate, the tail at half current ~10 ns after EN at tt). S2, which ties TG to
* the filtered node F, closes while S1 still holds TG, and S1 opens 30 to 56 ns after EN (ff to ss,
* extracted), when TG is at the bias; the charge TG brings is small against CF.
* The handover must not step the tail current. S2's gate draws ~0.2 pC of channel charge; a fast
* edge would put it on TG and IREF (~2.5 pF) as a ~16 mV step and drop the tank's amplitude by 6 to
* 9 % for several ns. Its gate therefore rises slowly, from rd4, four segments down the delay
* resistor RD (~50 kohm into the gate's ~0.3 pF), while S1 still ties TG to the diode, which takes
* that charge up; S1 opens only later, when D crosses DN's threshold.
* Devices: pfet_01v8_lvt at L = 0.35 um for the mirror. pfet_01v8 carries about 4 uA/um at
* L = 0.5 um and |V_GS| = 1.2 V (tt), too little for ~6 mA within the ~0.35 V of V_SD left above the
* tank's common mode at 1.08 V; the low-threshold device carries ~15 uA/um at |V_GS| ~ 0.72 V (tt).
.subckt resvane_tail VDD VSS EN IREF CT IBUF
* Reference diode: one 6.1 um finger at 100 uA, ~16 uA/um: the tail's 72 fingers of 6.6 um mirror it
* 1:78 (475.2 / 6.1 = 77.9), 6.67 mA at tt (mean in oscillation, top bench). 72 fingers over a 6.6 um
* diode (1:72) left the excess gain at ss_hot at 1.73 on the extracted core against the 1.8 budget
* (docs/failures.md); a narrower diode finger at the same L keeps the tail's layout and its unit.
XMD IREF IREF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.35 nf=1 ad=1.77 as=1.77 pd=12.78 ps=12.78
* Tail: 72 fingers of 6.6 um: 1:78 over the diode, 6.67 mA at tt (60 fingers over a 6.6 um diode gave
* 4.9 mA: the tail's V_SD is ~0.45 V against the diode's 0.72 V). The power plan's tail line is
* <= 6.5 mA: 0.17 mA over, within the 10 mW total (9.09 mW at tt).
XMT CT TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=475.2 l=0.35 nf=72 ad=137.8 as=137.8 pd=1044 ps=1044
* Buffer bias leg: one finger of the diode's 6.1 um, 100 uA into the buffer's NMOS diode.
XMB IBUF TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.1 l=0.35 nf=1 ad=1.77 as=1.77 pd=12.78 ps=12.78
* Gate filter: RF as drawn, 51 segments of res_high_po_0p35 (0.35 um x 11.76 um) in series, 646 kohm
* at tt in ngspice (each segment's end resistance included) ...
* typed out by: python3 circuit/res_chain.py RF IREF F VSS 51 11.76
XRF1 IREF rf1 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF2 rf1 rf2 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF3 rf2 rf3 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF4 rf3 rf4 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF5 rf4 rf5 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF6 rf5 rf6 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF7 rf6 rf7 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF8 rf7 rf8 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF9 rf8 rf9 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF10 rf9 rf10 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF11 rf10 rf11 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF12 rf11 rf12 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF13 rf12 rf13 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF14 rf13 rf14 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF15 rf14 rf15 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF16 rf15 rf16 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF17 rf16 rf17 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF18 rf17 rf18 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF19 rf18 rf19 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF20 rf19 rf20 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF21 rf20 rf21 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF22 rf21 rf22 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF23 rf22 rf23 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF24 rf23 rf24 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF25 rf24 rf25 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF26 rf25 rf26 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF27 rf26 rf27 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF28 rf27 rf28 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF29 rf28 rf29 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF30 rf29 rf30 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF31 rf30 rf31 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF32 rf31 rf32 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF33 rf32 rf33 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF34 rf33 rf34 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF35 rf34 rf35 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF36 rf35 rf36 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF37 rf36 rf37 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF38 rf37 rf38 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF39 rf38 rf39 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF40 rf39 rf40 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF41 rf40 rf41 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF42 rf41 rf42 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF43 rf42 rf43 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF44 rf43 rf44 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF45 rf44 rf45 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF46 rf45 rf46 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF47 rf46 rf47 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF48 rf47 rf48 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF49 rf48 rf49 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF50 rf49 rf50 VSS sky130_fd_pr__res_high_po_0p35 l=11.76
XRF51 rf50 F VSS sky130_fd_pr__res_high_po_0p35 l=11.76
* ... and ~15 pF of low-threshold MOS capacitance to VDD (48 gates of 10 um x 5 um, inverted at the
* bias, |V_GS| ~ 0.7 V > |V_T| ~ 0.4 V; 15.1 pF at tt in ngspice): 2400 um2, the largest area of the core.
XCF VDD F VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=48
* Enable pull-up: on when EN is low; 2 um holds TG at VDD.
XMP TG EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S1, the fast path IREF-TG, a transmission gate on while A = EN and DN (the first 30 to 56 ns).
* TG moves between VDD and the bias (0.24 V at ss to 0.70 V at ff), where a minimum switch is off:
* a 10 um nfet (V_GS ~ 0.75 V over IREF) and a low-threshold pfet (|V_GS| = V(TG) > |V_T| ~ 0.4 V).
XS1N IREF A TG VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=16.16 ps=16.16
XS1P IREF AN TG VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* S2, the filtered path F-TG, an nfet switch on while EN is high, its gate on rd4 (V_GS = VDD - V(F)
* once settled: 0.87 V at ss, 0.65 V at ff). It carries no DC current, but its channel's thermal noise
* lands on the tail gate unfiltered
* (4kT R_on): 120 um at L = 0.25 um. A low-threshold nfet, because at ff the bias F sits at 0.67 V
* and the standard device's threshold with its body effect left it barely on: 88 % of the tail's
* 1 MHz noise, 3.9e-20 A^2/Hz in all, against 7.1e-21 with this one (docs/failures.md). A pfet
* beside it leaked ~1 uA at ff, 70 C from the pulled-up TG into F while disabled. When off, the gate
* sits 0.67 V or more below both sides, so the low threshold adds no leakage.
XS2N F rd4 TG VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.25 nf=12 ad=34.8 as=34.8 pd=151 ps=151
* S3 re-ties F to the diode while EN is low: a reference that rose while the macro was disabled then
* charges CF through S3 (~1 kohm) rather than through RF (646 kohm, tau ~10 us), so F is at the bias
* when S2 later ties the tail gate to it. The sink's 100 uA alone has to move CF by up to ~0.8 V, so
* the reference must lead EN by a few hundred ns (the least lead is measured in docs/enable.md).
* A transmission gate: the nfet alone (body effect, source at the bias) left F 0.3 V high 200 ns
* after the reference rose (docs/failures.md); 40 um each keeps R_on + 1/gm_diode near 1 kohm as F
* nears the bias. Off while EN is high (F = IREF then: no DC across it), so it adds no noise; open
* during the fast path too, so the charge the tail gate brings at enable stays off CF.
XS3N F ENB IREF VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=48 ps=48
XS3P F EN IREF VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=11.6 as=11.6 pd=48 ps=48
* The delayed enable: EN charges D through RD (173 kohm) into CD (~0.25 pF of nfet gate), and S2's
* gate on rd4. When EN falls, XDD empties D and XDS empties rd4 at once, so S2 opens with EN and
* never ties F to a gate being pulled up.
* RD as drawn, 14 segments of res_high_po_0p35 (0.35 um x 11.43 um), 173 kohm at tt in ngspice;
* typed out by: python3 circuit/res_chain.py RD EN D VSS 14 11.43
XRD1 EN rd1 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD2 rd1 rd2 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD3 rd2 rd3 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD4 rd3 rd4 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD5 rd4 rd5 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD6 rd5 rd6 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD7 rd6 rd7 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD8 rd7 rd8 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD9 rd8 rd9 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD10 rd9 rd10 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD11 rd10 rd11 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD12 rd11 rd12 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD13 rd12 rd13 VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XRD14 rd13 D VSS sky130_fd_pr__res_high_po_0p35 l=11.43
XCD VSS D VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDD D ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDS rd4 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Logic, minimum inverters (n 0.5 um, p 1 um, L = 0.15 um): ENB = not EN, DN = not D,
* AN = not (EN and DN), A = not AN.
XI0P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P DN D VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N DN D VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* NAND(EN, DN): two series nfets of 1 um (twice the inverter's 0.5 um), two parallel pfets of 1 um.
XNAP1 AN EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAP2 AN DN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN1 AN EN NX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNAN2 NX DN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3P A AN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N A AN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends resvane_tail
