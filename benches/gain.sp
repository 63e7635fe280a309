* Resvane gain bench: excess gain at the enabled symmetric operating point, small signal
* For each band code (0-3) and VCTRL in {0.2, VDD/2, VDD - 0.2}: the differential impedance of the
* whole macro across its tank (Z_m) and of a second pair alone, biased alike (its drains held at the
* macro's tank DC level above the core's own VSS node through ideal chokes, so it carries the same
* current), over 1-5 GHz.
* post/gain.py takes Y = 1/Z, finds the resonance (Im Y_m = 0) and there
* excess gain = -Re(Y_pair) / (Re(Y_m) - Re(Y_pair)).
.include ../circuit/resvane_core.spice
.include ../circuit/resvane_vco.spice
.include ../circuit/resvane_ind.spice
.include ../circuit/resvane_pair.spice
.include lib/iref_sink.spice
.include lib/cml_div2.spice
.param band=0 vcsel=0
VDD vddm 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
* Enabled: EN high through its source resistance.
VEN enr 0 {vdd}
REN enr en 200
VB0 b0r 0 {vdd*((band==1)||(band==3))}
RB0 b0r b0 1k
VB1 b1r 0 {vdd*(band>=2)}
RB1 b1r b1 1k
* VCTRL = 0.2 V, VDD/2, VDD - 0.2 V for vcsel = 0, 1, 2.
VVC vcr 0 {0.2+vcsel*(vdd/2-0.2)}
RVC vcr vctrl 1k
CVC vctrl 0 2p
XSINK vddr 0 iref iref_sink
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
IDREF vddd drefin 100u
XDIV vddd 0 outp outn drefin qp qn cml_div2
* The test current: 1 A (ac) into TP, out of TN.
IAC xdut.tn xdut.tp dc 0 ac 1
* The pair alone, biased alike: its drains held through 1 H chokes at the macro's TP level above
* the core's own VSS node, which the macro's VSS lead lifts off ground.
EBIAS pbias 0 xdut.tp xdut.vssc 1
LBP pbias pp 1
LBN pbias pn 1
XPAIR pp pn 0 resvane_pair
IAP pn pp dc 0 ac 1
.control
let b = 0
while b < 4
  let k = 0
  while k < 3
    alterparam band = $&b
    alterparam vcsel = $&k
    reset
    ac lin 801 1e9 5e9
    let zm_re = real(v(xdut.tp)-v(xdut.tn))
    let zm_im = imag(v(xdut.tp)-v(xdut.tn))
    let zp_re = real(v(pp)-v(pn))
    let zp_im = imag(v(pp)-v(pn))
    set wr_singlescale
    set wr_vecnames
    set bb = $&b
    set kk = $&k
    wrdata gain_b{$bb}_v{$kk}.dat zm_re zm_im zp_re zp_im
    let k = k + 1
  end
  let b = b + 1
end
.endc
.end
