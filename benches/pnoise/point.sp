* Resvane pnoise bench, one point: the ingredients of the phase-noise estimate at a band code and VCTRL
* Rendered by benches/pnoise/pnoise_bench.py into a folder of its own, one per carrier point, and
* reduced there by post/pnoise_ingredients.py and post/pnoise.py.
* The pair's common-mode gate offset goes in through delvto of the two pair devices of the
* extracted core (@PAIR_A@ and @PAIR_B@, drain TP gate TN and the reverse, as the bench finds them in
* the netlist), because the extracted core admits no source in series with a gate. Delvto reads
* about 3 % low against a true gate source at tt, and the 20 ns runs about 2 % high while VCTRL and
* the buffer's inputs settle. post/pnoise_ingredients.py fails the run when either device is not a
* pair device on the tank nodes or was not restored.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/resvane_vco.spice
@FIXTURES@
.include @ROOT@/benches/lib/iref_sink.spice
.include @ROOT@/benches/lib/cml_div2.spice
.param band=@BAND@ vctrl=@VCTRL@ inj=0 dvc=0 choke=1e-12
VDD vddm 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
VEN enr 0 {vdd}
REN enr en 200
VB0 b0r 0 {vdd*((band==1)||(band==3))}
RB0 b0r b0 1k
VB1 b1r 0 {vdd*(band>=2)}
RB1 b1r b1 1k
VVC vcr 0 dc {vctrl+dvc} ac 0
RVC vcr vctrl 1k
CVC vctrl 0 2p
XSINK vddr 0 iref iref_sink
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
IDREF vddd drefin 100u
XDIV vddd 0 outp outn drefin qp qn cml_div2
* tail-current nudge for df/dV of the centre tap
IINJ 0 xdut.ct dc {inj}
* test current for the tank's .ac
IAC xdut.tn xdut.tp dc 0 ac 1
* pair copy for Y_pair, drains held at the macro's TP level
* The copies sit on the bench's ground and supply, so their held nodes are set from the core's own
* supply nodes behind the supply leads by the control section. The chokes are shorts during the
* transients and 1 H for .ac: with 1 H and only device capacitance on its drains, the copy is a
* latch that regenerates in picoseconds at the fast, cold corners and stops the transient at its
* first step.
VPB pbias 0 dc 0.6
VSP pbias sp dc 0
VSN pbias sn dc 0
LBP sp pp {choke}
LBN sn pn {choke}
XPAIR pp pn 0 resvane_pair
IAP pn pp dc 0 ac 1
* pair copy for its noise, drains held by 0 V sensing sources
VQP pbias qp2 dc 0
VQN pbias qn2 dc 0
XPAIRN qp2 qn2 0 resvane_pair
HPN npair 0 VQP 0.5
HPN2 npair2 0 VQN 0.5
EPN pairout 0 npair npair2 1
HCA ncma 0 VQP 1
HCB paircm ncma VQN 1
* tail copy for its noise, CT held at the macro's tap level
VDDR2 vddr2 0 {vdd}
XSINK2 vddr2 0 iref2 iref_sink
XTAILN vddm 0 en iref2 ct2 ibuf2 resvane_tail
VCTB ctbias 0 dc 0.6
VQT ctbias ct2 dc 0
* buffer leg into about the buffer's diode at 100 uA
RIB ibuf2 0 5.5k
HTL tailout 0 VQT 1
.ic v(xdut.tp)=0.85 v(xdut.tn)=0.35
.control
set wr_singlescale
set wr_vecnames
* steady oscillation, then the nudged runs
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tran0.dat tank ct
destroy all
alterparam inj = 2e-4
reset
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tranp.dat tank ct
destroy all
alterparam inj = -2e-4
reset
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_trann.dat tank ct
destroy all
alterparam inj = 0
alterparam dvc = 0.01
reset
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_tranvp.dat tank ct
destroy all
alterparam dvc = -0.01
reset
tran 4p 20n 0 4p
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
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
let vdd = v(vddm)
wrdata pn_trandp.dat tank ct vdd
destroy all
reset
alter vdd dc = vdd_n
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
let vdd = v(vddm)
wrdata pn_trandn.dat tank ct vdd
destroy all
* The pair's common-mode gate offset +-10 mV through delvto (see the header). The values go to
* pn_paircm.txt as 'name = value' lines: a_ for @PAIR_A@, b_ for @PAIR_B@; dvt0 as netlisted,
* p_ after the +dV run, n_ after the -dV run, r_ after the reset; vds, vgs, tp and tn at the end
* of the run.
let a_w = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[w]
let a_l = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[l]
let a_m = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[m]
let a_dvt0 = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[delvto]
let b_w = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[w]
let b_l = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[l]
let b_m = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[m]
let b_dvt0 = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[delvto]
print a_w a_l a_m a_dvt0 b_w b_l b_m b_dvt0 > pn_paircm.txt
let a_dvtp = a_dvt0 - 0.01
let b_dvtp = b_dvt0 - 0.01
let a_dvtn = a_dvt0 + 0.01
let b_dvtn = b_dvt0 + 0.01
reset
alter @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[delvto] = a_dvtp
alter @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[delvto] = b_dvtp
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_trancp.dat tank ct
let p_a_dvt = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[delvto]
let p_b_dvt = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[delvto]
let p_a_vds = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[vds]
let p_a_vgs = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[vgs]
let p_b_vds = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[vds]
let p_b_vgs = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[vgs]
let p_tp = v(xdut.tp)[length(v(xdut.tp)) - 1]
let p_tn = v(xdut.tn)[length(v(xdut.tn)) - 1]
print p_a_dvt p_b_dvt p_a_vds p_a_vgs p_b_vds p_b_vgs p_tp p_tn >> pn_paircm.txt
destroy all
reset
alter @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[delvto] = a_dvtn
alter @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[delvto] = b_dvtn
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
let ct = v(xdut.ct)
wrdata pn_trancn.dat tank ct
let n_a_dvt = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[delvto]
let n_b_dvt = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[delvto]
let n_a_vds = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[vds]
let n_a_vgs = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[vgs]
let n_b_vds = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[vds]
let n_b_vgs = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[vgs]
let n_tp = v(xdut.tp)[length(v(xdut.tp)) - 1]
let n_tn = v(xdut.tn)[length(v(xdut.tn)) - 1]
print n_a_dvt n_b_dvt n_a_vds n_a_vgs n_b_vds n_b_vgs n_tp n_tn >> pn_paircm.txt
destroy all
* everything back as netlisted (delvto too), chokes to 1 H
alterparam choke = 1
reset
let r_a_dvt = @m.xdut.xcore.@PAIR_A@.msky130_fd_pr__nfet_01v8[delvto]
let r_b_dvt = @m.xdut.xcore.@PAIR_B@.msky130_fd_pr__nfet_01v8[delvto]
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
