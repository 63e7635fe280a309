* Resvane model bench, transistor side: one band code, 9 control voltages (5 fit, 4 check points)
* Written into the run folder by benches/model/model_bench.py, which replaces the @NAME@ fields:
* the corner's header (models, temperature, .param vdd), the extracted core and the coil
* ($SIGNOFF_NETLIST), the project root and the band code. The set-up is benches/tune.sp's: the same
* sources and source impedances, the IREF sink and the CML divide-by-two load, each point started
* near its amplitude by .ic and run for 20 ns at 4 ps steps. VCTRL = 0.2 + K/8 (VDD - 0.4), K = 0..8:
* even K are the fit points (vc = 0, .25, .5, .75, 1), odd K the check points (.125 ... .875).
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/resvane_vco.spice
.include @ROOT@/benches/lib/iref_sink.spice
.include @ROOT@/benches/lib/cml_div2.spice
.param band=@BAND@ vc=0 npts=9
.csparam npts={npts}
VDD vddm 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
VEN enr 0 {vdd}
REN enr en 200
VB0 b0r 0 {vdd*((band==1)||(band==3))}
RB0 b0r b0 1k
VB1 b1r 0 {vdd*(band>=2)}
RB1 b1r b1 1k
VVC vcr 0 {0.2+vc*(vdd-0.4)}
RVC vcr vctrl 1k
CVC vctrl 0 2p
XSINK vddr 0 iref iref_sink
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
IDREF vddd drefin 100u
XDIV vddd 0 outp outn drefin qp qn cml_div2
.ic v(xdut.tp)=0.85 v(xdut.tn)=0.35
.save v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(iref) v(vddm)
.control
set num_threads=1
let k = 0
while k < npts
  let vcv = k/(npts-1)
  alterparam vc = $&vcv
  reset
  tran 4p 20n 0 4p
  let tank = v(xdut.tp)-v(xdut.tn)
  let out = v(outp)-v(outn)
  let ocm = vddm-(v(outp)+v(outn))/2
  let vref = vddm-v(iref)
  set wr_singlescale
  set wr_vecnames
  set kk = $&k
  wrdata tr_b@BAND@_v{$kk}.dat tank out ocm vref
  destroy all
  let k = k + 1
end
.endc
.end
