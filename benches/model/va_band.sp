* Resvane model bench, model side: the Verilog-A model at one band code and the same 9 control
* voltages as tr_band.sp, with the same sources, source impedances, IREF sink and divider load.
* Written into the run folder by benches/model/model_bench.py, which replaces the @NAME@ fields:
* the corner's header, the compiled model, the fitted .model card (resvane_vco_fit), the project
* root and the band code. The model starts at its operating point (enabled, phase 0) and runs
* 20 ns at 4 ps steps; its frequency is measured on OUTP - OUTN.
.include @HEADER@
.include @CARD@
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
NDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco_fit
IDREF vddd drefin 100u
XDIV vddd 0 outp outn drefin qp qn cml_div2
.save v(outp) v(outn) v(iref) v(vddm)
.control
pre_osdi @OSDI@
set num_threads=1
let k = 0
while k < npts
  let vcv = k/(npts-1)
  alterparam vc = $&vcv
  reset
  tran 4p 20n 0 4p
  let out = v(outp)-v(outn)
  let ocm = vddm-(v(outp)+v(outn))/2
  let vref = vddm-v(iref)
  set wr_singlescale
  set wr_vecnames
  set kk = $&k
  wrdata va_b@BAND@_v{$kk}.dat out ocm vref
  destroy all
  let k = k + 1
end
.endc
.end
