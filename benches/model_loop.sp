* Resvane model example: a type-II PLL around the Verilog-A model, locking to a 2.14 GHz reference.
* An example of using the model (model/resvane_vco.va) in a system run, outside the IP. It is NOT a
* sign-off bench: no row reads it, and its phase detector, charge pump and loop filter are ideal
* elements (they are the PLL's, not the macro's). It includes nothing from the kit.
* Run from build/model_loop/ with the compiled model in build/model/ (`make model-loop`):
*     ngspice -b ../../benches/model_loop.sp
* It writes model_loop.dat (time, out = OUTP - OUTN, vctrl, en; ngspice wrdata) and prints the loop's
* design figures as `name = number`; post/model_loop.py measures the lock from model_loop.dat and
* docs/plot_model_loop.py draws docs/model_loop.png.
*
* The loop: reference sine VREF (2.14 GHz) -> phase detector, an ideal multiplier whose output is a
* current (a charge-pump-like VCCS), I = kmix * V(OUTP,OUTN) * V(ref) -> loop filter on VCTRL,
* a series rz-c1 to ground with c2 shunt -> the model's VCTRL. Two integrators: c1 (with c2) and the
* VCO's phase. The model runs at its defaults (the tt fit), band code 1 (B0 high, B1 low), which
* covers 2.14 GHz at tt. VCTRL starts at vstart, 25 MHz below the carrier, so the run shows the
* loop's acquisition: a multiplier detects phase, not frequency, so the loop pulls in on its beat
* note (cycle slips at the beat, the integrator creeping up), then locks in phase.
* Run here (ngspice-45, one thread, this deck as it stands): 2.5 s for the 2 us; post/model_loop.py
* gave lock 1050 ns after the enable edge (within 1 MHz), 2.140000 GHz over the last 100 ns
* (-0.15 ppm), VCTRL 0.5562 V. The loop's linear design was checked by evaluating G(j 2 pi fc)
* from the printed component values (|G| = 1.000, phase margin 60.0 deg); no .ac run of the loop.

* --- the model at code 1, from its default coefficients (model/resvane_vco.va) ---
.param vdd=1.2 pi=3.141592653589793
.param fref=2.14e9 vmid=0.6
.param a0=0.992488 a1=-0.169785 a2=0.0399591 a3=0.0877312
* Lock point: s(x) = a0 + a1 x + a2 x^2 + a3 x^3 = (fref/f)^2 = 1, to first order x0 = (1 - a0)/a1
* (the cubic's root is -0.0438 V; the first order is within 0.5 mV of it).
.param x0={(1-a0)/a1}
.param vlock={vmid+x0}
* Kvco at the lock point: f = fref/sqrt(s) gives df/dV = -(fref/2) s^(-3/2) ds/dx with s = 1 there,
* ds/dx = a1 + 2 a2 x0 + 3 a3 x0^2. Equation: 184.9 MHz/V. Measured with the model (free-running at
* VCTRL 0.506 and 0.606 V, 100 cycles each): 2.13072 and 2.14919 GHz, 184.6 MHz/V.
.param kvco={-fref/2*(a1+2*a2*x0+3*a3*x0*x0)}
.param kv={2*pi*kvco}
* Phase detector. OUTP - OUTN is e (vpp_out/2) tanh(k_out sin(phi))/tanh(k_out); its fundamental
* has amplitude av1 = (vpp_out/2) h1, h1 = (2/pi) int_0^pi tanh(k sin u) sin u du / tanh(k)
* = 1.1168 at k_out = 1.5 (numerical integral). The reference is aref cos(wt + theta), so the mean
* current is I = kmix av1 aref/2 sin(phase error): Kd = kmix av1 aref/2 (A/rad) at lock.
.param vpp_out=0.831 h1=1.1168 av1={vpp_out/2*h1}
.param aref=0.5 kmix=0.2m
.param kd={kmix*av1*aref/2}
* Loop filter, for crossover fc and phase margin pm. Open loop
*     G(s) = Kd Kv Z(s)/s,  Z(s) = (1 + s tz)/(s ct (1 + s tp)),  tz = rz c1,  tp = rz c1 c2/ct,  ct = c1 + c2.
* Phase margin pm = atan(wc tz) - atan(wc tp), greatest at wc = 1/sqrt(tz tp); with sb = sqrt(tz/tp)
* = sqrt(1 + c1/c2) it is tan(pm) = (sb - 1/sb)/2, so sb = tan(pm) + sec(pm).
.param fc=8e6 pm=60
.param wc={2*pi*fc}
.param sb={tan(pm*pi/180)+1/cos(pm*pi/180)}
.param tz={sb/wc} tp={1/(sb*wc)}
* |G(j wc)| = 1: Kd Kv/(wc^2 ct) |1 + j wc tz|/|1 + j wc tp| = Kd Kv sb/(wc^2 ct) = 1.
.param ct={kd*kv*sb/(wc*wc)}
* c2/ct = tp/tz; rz = tz/c1.
.param c2={ct*tp/tz} c1={ct-c2} rz={tz/c1}
* For comparison, the second-order loop without c2: wn = sqrt(Kd Kv/ct), zeta = wn tz/2; lock-in
* range about 2 zeta wn; pull-in time from an offset df0 estimated by Gardner's high-gain
* second-order formula Tp = (pi^2/16) (2 pi df0)^2/(zeta wn^3) (sinusoidal phase detector).
.param wn={sqrt(kd*kv/ct)} zeta={wn*tz/2}
.param vstart=0.42 df0=25e6
.param tpull={pi*pi/16*(2*pi*df0)*(2*pi*df0)/(zeta*wn*wn*wn)}
.csparam p_kvco={kvco} p_vlock={vlock} p_kd={kd} p_fc={fc} p_pm={pm} p_ct={ct} p_c1={c1} p_c2={c2}
.csparam p_rz={rz} p_fn={wn/(2*pi)} p_zeta={zeta} p_lockin={2*zeta*wn/(2*pi)} p_tpull={tpull}
.csparam p_vstart={vstart} tstop=2u

* --- supplies and pins ---
VDD vdd 0 {vdd}
* EN rises at 5 ns with a 100 ps edge through 200 ohm; band code 1 through 1 kohm; ideal 100 uA
* reference sink on IREF.
VEN enr 0 pwl(0 0 5n 0 5.1n {vdd})
REN enr en 200
VB0 b0r 0 {vdd}
RB0 b0r b0 1k
VB1 b1r 0 0
RB1 b1r b1 1k
IREF iref 0 100u
* The model at its defaults (the tt fit). Its outputs are unloaded (each is behind r_out to VDD).
N1 vdd 0 en iref vctrl b0 b1 outp outn resvane_vco_tt
.model resvane_vco_tt resvane_vco

* --- the PLL (ideal, outside the IP) ---
VREF ref 0 sin(0 {aref} {fref} 0 0 90)
BPD 0 vctrl i={kmix*v(outp,outn)*v(ref)}
RZ vctrl vz {rz}
C1 vz 0 {c1}
C2 vctrl 0 {c2}
* Acquisition: the filter starts charged to vstart (held there in the operating point).
.ic v(vctrl)={vstart} v(vz)={vstart}

.save v(outp) v(outn) v(vctrl) v(en)
.control
pre_osdi ../model/resvane_vco.osdi
set num_threads=1
let kvco_mhz_v = p_kvco/1e6
let vlock_v = p_vlock
let kd_ua_rad = p_kd*1e6
let fc_mhz = p_fc/1e6
let pm_deg = p_pm
let c1_pf = p_c1*1e12
let c2_pf = p_c2*1e12
let rz_kohm = p_rz/1e3
let fn_mhz = p_fn/1e6
let zeta = p_zeta
let lockin_mhz = p_lockin/1e6
let tpull_est_us = p_tpull*1e6
let vstart_v = p_vstart
* One figure a line (`print` of one scalar prints `name = value`).
foreach v kvco_mhz_v vlock_v kd_ua_rad fc_mhz pm_deg c1_pf c2_pf rz_kohm fn_mhz zeta lockin_mhz tpull_est_us vstart_v
  print $v
end
tran 5p $&tstop 0 10p
let out = v(outp)-v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_loop.dat out vctrl en
.endc
.end
