* Resvane pnoise bench: the ingredients of the phase-noise estimate at the centre point
* Band code 1, VCTRL = VDD/2. ngspice has no periodic noise analysis and its devices are silent in
* transient, so post/pnoise_ingredients.py reduces these runs to the inputs of a Leeson-type
* estimate and post/pnoise.py forms it:
*  - f0 and the differential tank swing, from .tran (started near amplitude by .ic);
*  - the tank's loss resistance and loaded Q, from .ac at the operating point: Y_tank = Y_macro - Y_pair
*    (the pair alone, biased alike, as in the gain bench);
*  - current-noise densities from .noise at the operating point: the pair's differential noise current
*    (i1 - i2)/2 at f0, and the tail's output noise current at 2 f0 and at 1 MHz, each from a copy of
*    the block biased alike with its drain(s) held by 0 V sensing sources;
*  - the FM terms: df/dV of the centre tap (measured by nudging the tail current by +-0.2 mA and
*    reading the shift of f and of the mean tap voltage) with the tap's noise voltage (the tail's
*    1 MHz noise current times the tap's impedance from the same nudge), and df/dV of VCTRL (+-10 mV)
*    with the noise voltage at the VCTRL pin from .noise (this includes the loop filter's 1 kohm).
.include ../circuit/resvane_core.spice
.include ../circuit/resvane_vco.spice
.include ../circuit/resvane_ind.spice
.include ../circuit/resvane_pair.spice
.include ../circuit/resvane_tail.spice
.include lib/iref_sink.spice
.include lib/cml_div2.spice
.param band=1 vc=0.5 inj=0 dvc=0
VDD vddm 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
VEN enr 0 {vdd}
REN enr en 200
VB0 b0r 0 {vdd*((band==1)||(band==3))}
RB0 b0r b0 1k
VB1 b1r 0 {vdd*(band>=2)}
RB1 b1r b1 1k
VVC vcr 0 dc {0.2+vc*(vdd-0.4)+dvc} ac 0
RVC vcr vctrl 1k
CVC vctrl 0 2p
XSINK vddr 0 iref iref_sink
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
IDREF vddd drefin 100u
XDIV vddd 0 outp outn drefin qp qn cml_div2
* Tail-current nudge for df/dV of the centre tap (0 except in the two nudged runs).
IINJ 0 xdut.ct dc {inj}
* Test current for the tank's .ac.
IAC xdut.tn xdut.tp dc 0 ac 1
* The pair alone, biased alike, for Y_pair and its noise: drains held at the macro's TP level.
* Their bias sources are set to the macro's operating point by the control section.
VPB pbias 0 dc 0.6
VSP pbias sp dc 0
VSN pbias sn dc 0
LBP sp pp 1
LBN sn pn 1
XPAIR pp pn 0 resvane_pair
IAP pn pp dc 0 ac 1
* For the pair's noise, the same pair with its drains held directly (0 V sensing sources).
VQP pbias qp2 dc 0
VQN pbias qn2 dc 0
XPAIRN qp2 qn2 0 resvane_pair
HPN npair 0 VQP 0.5
HPN2 npair2 0 VQN 0.5
EPN pairout 0 npair npair2 1
* The tail alone, biased alike, for its noise: its own sink, CT held at the macro's tap level.
VDDR2 vddr2 0 {vdd}
XSINK2 vddr2 0 iref2 iref_sink
XTAILN vddm 0 en iref2 ct2 ibuf2 resvane_tail
VCTB ctbias 0 dc 0.6
VQT ctbias ct2 dc 0
* Its buffer leg into ~5.5 kohm, about the buffer's diode at 100 uA.
RIB ibuf2 0 5.5k
HTL tailout 0 VQT 1
.ic v(xdut.tp)=0.85 v(xdut.tn)=0.35
.control
set wr_singlescale
set wr_vecnames
* 1. Steady oscillation at the centre point, then nudged runs.
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tran0.dat tank ct
destroy all
alterparam inj = 2e-4
reset
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tranp.dat tank ct
destroy all
alterparam inj = -2e-4
reset
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_trann.dat tank ct
destroy all
alterparam inj = 0
alterparam dvc = 0.01
reset
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tranvp.dat tank ct
destroy all
alterparam dvc = -0.01
reset
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tranvn.dat tank ct
destroy all
alterparam dvc = 0
reset
* 2. The fixtures' bias sources to the macro's operating point (after the last reset, which
*    would undo them), then the tank: Z of the macro and of the pair alone.
op
let vtp0 = v(xdut.tp)
let vct0 = v(xdut.ct)
alter vpb dc = $&vtp0
alter vctb dc = $&vct0
op
print v(xdut.tp) v(pp) v(xdut.ct) v(ct2) i(vqp) i(vqt)
ac lin 801 1e9 5e9
let zm_re = real(v(xdut.tp)-v(xdut.tn))
let zm_im = imag(v(xdut.tp)-v(xdut.tn))
let zp_re = real(v(pp)-v(pn))
let zp_im = imag(v(pp)-v(pn))
wrdata pn_ac.dat zm_re zm_im zp_re zp_im
* 3. Noise densities over 0.5 MHz - 10 GHz at the operating point.
noise v(pairout) IAP dec 40 5e5 1e10
setplot previous
let s_pair = onoise_spectrum^2
wrdata pn_npair.dat s_pair
noise v(tailout) IAP dec 40 5e5 1e10
setplot previous
let s_tail = onoise_spectrum^2
wrdata pn_ntail.dat s_tail
noise v(vctrl) IAP dec 40 5e5 1e10
setplot previous
let s_vctrl = onoise_spectrum^2
wrdata pn_nvctrl.dat s_vctrl
.endc
.end
