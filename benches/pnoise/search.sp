* Resvane pnoise bench, search run: the macro at one band code and one control voltage
* Rendered by benches/pnoise/pnoise_bench.py into the run folder. The set-up is benches/tune.sp's.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/circuit/resvane_vco.spice
.include @ROOT@/benches/lib/iref_sink.spice
.include @ROOT@/benches/lib/cml_div2.spice
.param band=@BAND@ vctrl=@VCTRL@
VDD vddm 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
VEN enr 0 {vdd}
REN enr en 200
VB0 b0r 0 {vdd*((band==1)||(band==3))}
RB0 b0r b0 1k
VB1 b1r 0 {vdd*(band>=2)}
RB1 b1r b1 1k
VVC vcr 0 {vctrl}
RVC vcr vctrl 1k
CVC vctrl 0 2p
XSINK vddr 0 iref iref_sink
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
IDREF vddd drefin 100u
XDIV vddd 0 outp outn drefin qp qn cml_div2
.ic v(xdut.tp)=0.85 v(xdut.tn)=0.35
.save v(xdut.tp) v(xdut.tn)
.control
tran 4p 20n 0 4p
let tank = v(xdut.tp)-v(xdut.tn)
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat tank
.endc
.end
