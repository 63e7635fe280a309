resvane_buf driving the cml_div2 bench load from a tank-like source (dev deck)
* Two 180-degree sinusoids (DC VCM = 0.65 V, AMP each side) through 50 ohm into TP/TN,
* IBUF from an ideal 100 uA source (stands in for the macro's tail mirror leg),
* EN high through 1 kohm, the divider on its own supply VDDD.
* Measures: buffer output diff Vpp at the divider clock pins, divider output
* frequency, buffer and divider supply currents, buffer input capacitance at TP.
* Corner: change the .lib line, VDDV, VEN and .temp (tt: 1.2 V, 27 C). The project's
* ss/ss_hot/ss_lowrc/ff corners use a copy of the kit's ss or ff section with the
* res/cap parameter and rescap files switched to high or low.
* Needs a .spiceinit with: set ngbehavior=hsa, set ng_nomodcheck, set num_threads=1

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuit/resvane_buf.spice
.include ../lib/cml_div2.spice

.param VDDV=1.2
.param FIN=2.14e9
.param AMP=0.3
.param VCM=0.65
.temp 27
.csparam FINC={FIN}

* supplies: buffer, IBUF leg, divider, EN driver (separate so each current is seen)
VDDB vddb 0 {VDDV}
VDDI vddi 0 {VDDV}
VDDD vddd 0 {VDDV}
VEN  en_s 0 1.2
REN  en_s en 1k

* tank-like drive
VTP tps 0 dc {VCM} ac 1 sin({VCM} {AMP} {FIN} 0 0 0)
VTN tns 0 dc {VCM} ac 0 sin({VCM} {AMP} {FIN} 0 0 180)
RTP tps tp 50
RTN tns tn 50

IBUF vddi ibuf 100u
XBUF vddb 0 en tp tn ibuf outp outn resvane_buf

IREF vddd iref 100u
XDIV vddd 0 outp outn iref qp qn cml_div2

* seed for the symmetric divider (see cml_div2 header)
.ic v(xdiv.qmn)=0.6

.control
set noaskquit
* --- small-signal input capacitance at TP at the operating point ---
op
print v(xbuf.gp) v(xbuf.cs) v(outp) v(outn) v(ibuf) -i(vddb)
ac lin 3 1e9 3e9
* TP driven, TN held (ac 0 through its 50 ohm)
let itp = (v(tps)-v(tp))/50
let cin_se = imag(itp/v(tp))/(2*pi*frequency)
print frequency cin_se
let cse = cin_se[1]*1e15
echo "CIN single-ended at 2 GHz (fF) $&cse" 
* both sides driven in antiphase: per-side capacitance of a differential drive
alter @vtn[acphase]=180
alter @vtn[acmag]=1
ac lin 3 1e9 3e9
let itp = (v(tps)-v(tp))/50
let cin_diff = imag(itp/v(tp))/(2*pi*frequency)
print frequency cin_diff
let cdf = cin_diff[1]*1e15
echo "CIN differential at 2 GHz (fF) $&cdf" 

* --- transient ---
tran 1p 40n 0 1p
let vod = v(outp)-v(outn)
let vq = v(qp)-v(qn)
let vqa = abs(vq)
meas tran tstart when vqa=0.3 cross=1
meas tran vod_max max vod from=20n to=40n
meas tran vod_min min vod from=20n to=40n
let vod_pp = vod_max - vod_min
print vod_pp
let vck = v(xdiv.cgp)-v(xdiv.cgn)
meas tran vck_max max vck from=20n to=40n
meas tran vck_min min vck from=20n to=40n
let vck_pp = vck_max - vck_min
meas tran vq_max max vq from=20n to=40n
meas tran vq_min min vq from=20n to=40n
let vq_pp = vq_max - vq_min
print vq_pp
meas tran tq0 when vq=0 rise=1 td=15n
meas tran tq20 when vq=0 rise=21 td=15n
let fout = 20/(tq20-tq0)
let fratio = fout/(FINC/2)
meas tran ibuf_avg avg i(vddb) from=20n to=40n
meas tran idiv_avg avg i(vddd) from=20n to=40n
meas tran cs_min min v(xbuf.cs) from=20n to=40n
meas tran gp_max max v(xbuf.gp) from=20n to=40n
let ibuf_ma = -ibuf_avg*1e3
let idiv_ma = -idiv_avg*1e3
echo "RESULT vod_pp=$&vod_pp vck_pp=$&vck_pp vq_pp=$&vq_pp fout=$&fout fratio=$&fratio ibuf_mA=$&ibuf_ma idiv_mA=$&idiv_ma cs_min=$&cs_min tstart=$&tstart gp_max=$&gp_max"
* --- EN low: buffer supply current and node levels ---
alter @ven[dc]=0
op
let ioff_ua = -i(vddb)*1e6
echo "ENLOW ibuf_uA=$&ioff_ua outp=$&v(outp) outn=$&v(outn) gp=$&v(xbuf.gp) cs=$&v(xbuf.cs) ibuf=$&v(ibuf)"
.endc
.end
