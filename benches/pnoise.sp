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
*    with the noise voltage at the VCTRL pin from .noise (this includes the loop filter's 1 kohm);
*  - the pair's common-mode FM term (design review DR16): df/dV of a common-mode gate offset of the
*    two pair devices at constant tail current, from two transients with both gates offset by +-10 mV
*    (below), with the pair's common-mode noise referred to its gates at 1 MHz: the density of
*    i1 + i2 from .noise of the held pair copy over (gm1 + gm2)^2 from its operating point;
*  - for the datasheet, the pushing: df/dI of the current injected at the centre tap (the +-0.2 mA
*    runs, at constant mirror bias) and df/dVDD of the macro's supply pin (+-20 mV, two more
*    transients; the divider, the reference sink and every other pin keep their own sources).
*
* The common-mode gate offset. The extracted core admits no source in series with a gate, so the
* offset is applied through the BSIM4 instance parameter delvto of the two pair devices, X0 and X14
* of the extracted core (nfet_01v8, 36 x 5.14 um / 0.15 um, drain TP gate TN and drain TN gate TP):
* each device's delvto is read as netlisted, then set to that value - dV for a gate offset of +dV
* (as a +dV source in series with each gate, positive towards the device, would raise its V_GS)
* and + dV for -dV, and restored by a reset afterwards. BSIM4 adds delvto to vth0 and to the flat
* band, so the device's current and its charges follow nearly as for a gate shift, though not
* exactly: a scratch run at tt of one such device at V_GS = V_DS = 0.7 ... 1.0 V gave 2.6-3.4 % less
* drain-current change for delvto - 10 mV than for +10 mV in series with the gate, with C_gg within
* 0.01 %; so k reads about 3 % low. The 20 ns runs read it about 2 % high at tt: VCTRL (1 kohm into
* the varactors' n-well) and the buffer's AC-coupled inputs settle over ~5 ns after the tank's
* common mode moves, and a 40 ns scratch pair of runs gave -93.3 MHz/V against -95.4 MHz/V.
* post/pnoise_ingredients.py checks what the deck writes (pn_paircm.txt) before it uses the runs,
* and the run fails unless: each device's width x m and length equal the schematic pair's, its drain
* and gate sit on the tank nodes at the end of each nudged run (drain on TP and gate on TN for X0,
* the reverse for X14), both devices were moved by the same offset (read back after the alter), and
* both were restored by the reset. A name that does not exist leaves these lines out, which fails
* the run too.
.include ../circuit/resvane_core.spice
.include ../circuit/resvane_vco.spice
.include ../circuit/resvane_ind.spice
.include ../circuit/resvane_pair.spice
.include ../circuit/resvane_tail.spice
.include lib/iref_sink.spice
.include lib/cml_div2.spice
.param band=1 vc=0.5 inj=0 dvc=0
* The macro's supply pin (nudged by alter for the supply pushing); the divider and the sink have their own.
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
* The copies sit on the bench's ground and supply; their held nodes are set relative to the core's
* own supply nodes behind the macro's supply leads, so that each copy sees its block's voltages.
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
* Its common-mode noise current i1 + i2 (each held drain's own current, as above).
HCA ncma 0 VQP 1
HCB paircm ncma VQN 1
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
* The macro's supply pin +-20 mV (the supply pushing), each run writing its level. Every run
* starts from a reset: a transient run straight after another starts from a different state
* (the tap at 1.26 V instead of 0.61 V at tt) and drifts apart.
let vdd_nom = @vdd[dc]
let vdd_p = vdd_nom + 0.02
let vdd_n = vdd_nom - 0.02
alter vdd dc = vdd_p
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
let vdd = v(vddm)
wrdata pn_trandp.dat tank ct vdd
destroy all
reset
alter vdd dc = vdd_n
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
let vdd = v(vddm)
wrdata pn_trandn.dat tank ct vdd
destroy all
* The pair's common-mode gate offset +-10 mV through delvto (see the header). The values go to
* pn_paircm.txt as 'name = value' lines: a_ for X0, b_ for X14; dvt0 as netlisted, p_ after the
* +dV run, n_ after the -dV run, r_ after the reset; vds, vgs, tp and tn at the end of the run.
let a_w = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[w]
let a_l = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[l]
let a_m = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[m]
let a_dvt0 = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]
let b_w = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[w]
let b_l = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[l]
let b_m = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[m]
let b_dvt0 = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[delvto]
print a_w a_l a_m a_dvt0 b_w b_l b_m b_dvt0 > pn_paircm.txt
let a_dvtp = a_dvt0 - 0.01
let b_dvtp = b_dvt0 - 0.01
let a_dvtn = a_dvt0 + 0.01
let b_dvtn = b_dvt0 + 0.01
reset
alter @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto] = a_dvtp
alter @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[delvto] = b_dvtp
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_trancp.dat tank ct
let p_a_dvt = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]
let p_b_dvt = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[delvto]
let p_a_vds = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[vds]
let p_a_vgs = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[vgs]
let p_b_vds = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[vds]
let p_b_vgs = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[vgs]
let p_tp = v(xdut.tp)[length(v(xdut.tp)) - 1]
let p_tn = v(xdut.tn)[length(v(xdut.tn)) - 1]
print p_a_dvt p_b_dvt p_a_vds p_a_vgs p_b_vds p_b_vgs p_tp p_tn >> pn_paircm.txt
destroy all
reset
alter @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto] = a_dvtn
alter @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[delvto] = b_dvtn
tran 2p 20n 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_trancn.dat tank ct
let n_a_dvt = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]
let n_b_dvt = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[delvto]
let n_a_vds = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[vds]
let n_a_vgs = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[vgs]
let n_b_vds = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[vds]
let n_b_vgs = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[vgs]
let n_tp = v(xdut.tp)[length(v(xdut.tp)) - 1]
let n_tn = v(xdut.tn)[length(v(xdut.tn)) - 1]
print n_a_dvt n_b_dvt n_a_vds n_a_vgs n_b_vds n_b_vgs n_tp n_tn >> pn_paircm.txt
destroy all
* Everything back as netlisted (delvto too) for what follows.
reset
let r_a_dvt = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8[delvto]
let r_b_dvt = @m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8[delvto]
print r_a_dvt r_b_dvt >> pn_paircm.txt
* 2. The fixtures' bias sources to the macro's operating point (after the last reset, which
*    would undo them), then the tank: Z of the macro and of the pair alone.
op
* the pair's drains above its own VSS node, the tail's drain below its own VDD node
let vtp0 = v(xdut.tp) - v(xdut.vssc)
let vct0 = v(xdut.ct) + v(vddm) - v(xdut.vddc)
alter vpb dc = $&vtp0
alter vctb dc = $&vct0
op
print v(xdut.tp) v(pp) v(xdut.ct) v(ct2) v(xdut.vssc) v(xdut.vddc) i(vqp) i(vqt)
* The held pair copy's transconductances, width and length (against which the extracted pair
* devices are checked) at this operating point.
let c_gm1 = @m.xpairn.xm1.msky130_fd_pr__nfet_01v8[gm]
let c_gm2 = @m.xpairn.xm2.msky130_fd_pr__nfet_01v8[gm]
let c_w = @m.xpairn.xm1.msky130_fd_pr__nfet_01v8[w]
let c_l = @m.xpairn.xm1.msky130_fd_pr__nfet_01v8[l]
print c_gm1 c_gm2 c_w c_l >> pn_paircm.txt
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
noise v(paircm) IAP dec 40 5e5 1e10
setplot previous
let s_paircm = onoise_spectrum^2
wrdata pn_npaircm.dat s_paircm
.endc
.end
