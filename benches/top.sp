* Resvane top bench: the whole macro from its enable edge, clocking the CML divide-by-two
* Point: band code {band} (0-3), VCTRL = 0.2 + {vc} (VDD - 0.4). Defaults: the centre code 1, VDD/2.
* EN rises at 5 ns (100 ps edge through 200 ohm); the only asymmetry is a 1 uA, 1 ns differential
* kick into the tank 10 ns after the enable edge. The divider and the IREF sink each have their own
* supply, so i(VDD) is the macro's own pin. Figures come from post/top.py on top.dat.
* Enable conditions (design review DR15, DR23), all at their defaults in the sign-off rows:
*   kick  multiple of the 1 uA kick (0: none, 10: ten times); tkick its delay after the edge;
*   tref  time the reference starts its 10 ns rise (negative: on from the start, the default);
*   toff  time EN falls again after its first rise (0: never), EN then stays low for tlow and rises
*         again; the kick and t90 follow the last enable edge. The run lasts 145 ns past that edge.
.include ../circuit/resvane_core.spice
.include ../circuit/resvane_vco.spice
.include ../circuit/resvane_ind.spice
.include lib/iref_sink.spice
.include lib/cml_div2.spice
.param band=1 vc=0.5
.param ten=5n kick=1 tkick=10n tref=-1 toff=0 tlow=1u
.param tlast={toff > 0 ? toff+tlow : ten}
.csparam tstop={tlast+145n}
* Supplies: the macro's VDD, the IREF sink's and the divider's own.
VDD vddm 0 {vdd}
VDDR vddr 0 {vdd}
VDDD vddd 0 {vdd}
* Control pins through a real source impedance: EN with a 100 ps edge, band bits as 1.2 V CMOS
* levels, VCTRL through the loop filter's 1 kohm and its 2 pF shunt capacitor.
VEN enr 0 pwl(0 0 {ten} 0 {ten+100p} {vdd} {toff > 0 ? toff : 1} {vdd} {toff > 0 ? toff+100p : 1.1}
+ {toff > 0 ? 0 : vdd} {toff > 0 ? toff+tlow : 1.2} {toff > 0 ? 0 : vdd} {toff > 0 ? toff+tlow+100p : 1.3} {vdd})
REN enr en 200
VB0 b0r 0 {vdd*((band==1)||(band==3))}
RB0 b0r b0 1k
VB1 b1r 0 {vdd*(band>=2)}
RB1 b1r b1 1k
VVC vcr 0 {0.2+vc*(vdd-0.4)}
RVC vcr vctrl 1k
CVC vctrl 0 2p
XSINK vddr 0 iref iref_sink ton={tref}
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
* The divide-by-two on its own supply, with its own 100 uA reference. It is not seeded: once biased
* and clocked it leaves its symmetric state by itself (numerical rounding), and that first imbalance
* reaches the tank back through the buffer. Its reference therefore rises 20 ns after the enable
* edge (10 ns after the kick), so that the kick alone seeds the tank.
IDREF vddd drefin pwl(0 0 {ten+20n} 0 {ten+21n} 100u)
XDIV vddd 0 outp outn drefin qp qn cml_div2

* The kick: 1 uA for 1 ns, 10 ns (tkick) after the (last) enable edge.
IKICK xdut.tn xdut.tp pwl(0 0 {tlast+tkick} 0 {tlast+tkick+50p} {kick*1u} {tlast+tkick+1.05n} {kick*1u}
+ {tlast+tkick+1.1n} 0)
* The tail's current is read in the coil's centre-tap lead (CT into the coil).
.save v(en) v(iref) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(qp) v(qn) i(vdd) v(vddm)
.save @r.xdut.xind.rlc[i]
.control
* The operating point before the enable edge (EN low): the IREF node must sit at the diode's
* level, held by the conducting reference diode, not float (design review DR8).
op
let iref_off_v = v(iref)
print iref_off_v
tran 2p $&tstop 0 2p
let tank = v(xdut.tp)-v(xdut.tn)
let divin = v(outp)-v(outn)
let divout = v(qp)-v(qn)
let ivdd = -i(vdd)
let vdd = v(vddm)
let en = v(en)
let itail = @r.xdut.xind.rlc[i]
set wr_singlescale
set wr_vecnames
wrdata top.dat en tank divin divout ivdd vdd itail
.endc
.end
