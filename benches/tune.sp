* Resvane tune bench: frequency and swing at 4 band codes x {npts} control voltages (5 in sign-off)
* VCTRL = 0.2 + K/(npts - 1) (VDD - 0.4) for K = 0..npts-1; npts = 9 is the review run of Kvco's peak
* (design review DR19, make review-kvco9). The macro is enabled from the start; each point starts
* near its amplitude (.ic: the tank nodes 0.5 V apart about the centre tap's level) and runs 20 ns,
* so that the last 16 of its ~43 cycles, which post/tune.py --cycles 16 measures, are steady.
.include ../circuit/resvane_core.spice
.include ../circuit/resvane_vco.spice
.include ../circuit/resvane_ind.spice
.include lib/iref_sink.spice
.include lib/cml_div2.spice
.param band=0 vc=0 npts=5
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
.save v(xdut.tp) v(xdut.tn)
.control
let b = 0
while b < 4
  let k = 0
  while k < npts
    alterparam band = $&b
    let vcv = k/(npts-1)
    alterparam vc = $&vcv
    reset
    tran 4p 20n 0 4p
    let tank = v(xdut.tp)-v(xdut.tn)
    set wr_singlescale
    set wr_vecnames
    set bb = $&b
    set kk = $&k
    wrdata tune_b{$bb}_v{$kk}.dat tank
    destroy all
    let k = k + 1
  end
  let b = b + 1
end
.endc
.end
