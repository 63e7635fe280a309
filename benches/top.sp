* Resvane top bench: the whole macro from its enable edge, clocking the CML divide-by-two
* Point: band code {band} (0-3), VCTRL = 0.2 + {vc} (VDD - 0.4). Defaults: the centre code 1, VDD/2.
* EN rises at 5 ns (100 ps edge through 200 ohm); the only asymmetry is a 1 uA, 1 ns differential
* kick into the tank 10 ns after the enable edge. The divider and the IREF sink each have their own
* supply, so i(VDD) is the macro's own pin. Figures come from post/top.py on top.dat (the whole run)
* and topv.dat (the voltages of the core's MOS devices' nets over the last 32 ns, design review DR17).
* Enable conditions (design review DR15, DR23), all at their defaults in the sign-off rows:
*   kick  multiple of the 1 uA kick (0: none, 10: ten times); tkick its delay after the edge;
*   tref  time the reference starts its 10 ns rise (negative: on from the start, the default);
*   toff  time EN falls again after its first rise (0: never), EN then stays low for tlow and rises
*         again; the kick and t90 follow the last enable edge. The run lasts 145 ns past that edge.
*         With toff > 0 the post also prints the turn-off (design review DR21): toff_ns, and the
*         settled disabled current idd_dis_ua from 400 ns after EN falls (tlow of 451 ns or more).
* The reference sink (design review DR24): sink = 0 (the default) is the bench's NMOS mirror
* lib/iref_sink.spice; sink = 1 the wide-swing cascoded sink lib/iref_sink_cascode.spice, the kind a
* PLL's reference has. The sink reaches the pin through a 0 V source that reads the pin's current
* (VIREF).
* Band-bit drive: bdrive = 0 (the default) drives B0 and B1 through 1 kohm; bdrive = 1 through a
* minimum standard-cell buffer (sky130_fd_sc_hd__buf_1) on a supply that follows the macro's VDD.
* Power-up (tramp > 0): the deck first runs the steady reference, the macro from its DC operating
* point with EN already high (the kick seeds it 15 ns in), and writes its tank to topref.dat. It then
* runs the power-up itself: every supply, the reference current, the band-bit levels and VCTRL rise
* from zero over tramp, EN rises 300 ns after the ramp's end, and the kick follows 10 ns after that
* edge. Both runs let ngspice choose steps of up to 20 ps: against 4 ps steps (ss, band 3, VCTRL
* 0.2 V) t90 moves by under 0.1 ns and the amplitude by 0.2 %, but the frequency reads 0.5 % low, so
* post/top.py prints only the start-up figures of a power-up.
.include ../circuit/resvane_core.spice
.include ../circuit/resvane_vco.spice
.include ../circuit/resvane_ind.spice
.include lib/iref_sink.spice
.include lib/iref_sink_cascode.spice
.include lib/cml_div2.spice
.param band=1 vc=0.5
.param ten=5n kick=1 tkick=10n tref=-1 toff=0 tlow=1u sink=0 bdrive=0 tramp=0
* run: 0 the start from EN alone, 1 the steady reference and 2 the power-up (set by .control)
.param run=0
.param tedge={run == 2 ? tramp+300n : ten}
.param tlast={toff > 0 ? toff+tlow : tedge}
.param tup={run == 2 ? tramp : 1p}
.param vb0={vdd*((band==1)||(band==3))} vb1={vdd*(band>=2)} vvc={0.2+vc*(vdd-0.4)}
.csparam tstop={tlast+145n}
.csparam tmaxstep={tramp > 0 ? 20p : 4p}
.csparam powerup={tramp > 0}
* Supplies: the macro's VDD, the IREF sink's, the divider's own and the band-bit buffers'.
VDD vddm 0 pwl(0 {run == 2 ? 0 : vdd} {tup} {vdd})
VDDR vddr 0 pwl(0 {run == 2 ? 0 : vdd} {tup} {vdd})
VDDD vddd 0 pwl(0 {run == 2 ? 0 : vdd} {tup} {vdd})
VDDB vddb 0 pwl(0 {run == 2 ? 0 : vdd} {tup} {vdd})
* Control pins through a real source impedance: EN with a 100 ps edge, band bits as 1.2 V CMOS
* levels, VCTRL through the loop filter's 1 kohm and its 2 pF shunt capacitor.
VEN enr 0 pwl(0 {run == 1 ? vdd : 0} {tedge} {run == 1 ? vdd : 0} {tedge+100p} {vdd} {toff > 0 ? toff : 1} {vdd}
+ {toff > 0 ? toff+100p : 1.1} {toff > 0 ? 0 : vdd} {toff > 0 ? toff+tlow : 1.2} {toff > 0 ? 0 : vdd}
+ {toff > 0 ? toff+tlow+100p : 1.3} {vdd})
REN enr en 200
VB0 b0r 0 pwl(0 {run == 2 ? 0 : vb0} {tup} {vb0})
VB1 b1r 0 pwl(0 {run == 2 ? 0 : vb1} {tup} {vb1})
* bit drive selected by bdrive: 1 kohm, or the buffer through 1 mohm (the other path through 1 Tohm)
RB0 b0r b0 {bdrive == 1 ? 1e12 : 1k}
RB1 b1r b1 {bdrive == 1 ? 1e12 : 1k}
XBB0 b0r 0 0 vddb vddb b0b sky130_fd_sc_hd__buf_1
XBB1 b1r 0 0 vddb vddb b1b sky130_fd_sc_hd__buf_1
RBB0 b0b b0 {bdrive == 1 ? 1m : 1e12}
RBB1 b1b b1 {bdrive == 1 ? 1m : 1e12}
VVC vcr 0 pwl(0 {run == 2 ? 0 : vvc} {tup} {vvc})
RVC vcr vctrl 1k
CVC vctrl 0 2p
* The pin's current sensor, then the sink that the parameter sink selects: the selected one through
* 1 mohm with its reference as tref says; the other through 1 Tohm with its reference off (rising
* only at 1 s). ngspice's .if does not go with the kit's parameter files, hence this. The cascoded
* sink is the last instance of the deck (below), so that the mismatch draws of the others stay.
VIREF iref irefs 0
RSEL0 irefs isink0 {sink == 1 ? 1e12 : 1m}
* The two ton expressions are written without spaces: signoff's check that a deck uses each
* parameter set with --at missed tref inside a spaced expression and refused the run.
XSINK vddr 0 isink0 iref_sink ton={sink==1?1:tref} ramp={run==2?tramp:0}
XDUT vddm 0 en iref vctrl b0 b1 outp outn resvane_vco
* The divide-by-two on its own supply, with its own 100 uA reference. It is not seeded: once biased
* and clocked it leaves its symmetric state by itself (numerical rounding), and that first imbalance
* reaches the tank back through the buffer. Its reference therefore rises 20 ns after the enable
* edge (10 ns after the kick), so that the kick alone seeds the tank. In a power-up it rises with its
* supply, as the PLL's does, and has settled long before EN.
IDREF vddd drefin pwl(0 0 {run == 2 ? tramp/2 : tedge+20n} {run == 2 ? 50u : 0} {run == 2 ? tramp : tedge+21n} 100u)
XDIV vddd 0 outp outn drefin qp qn cml_div2

* The kick: 1 uA for 1 ns, 10 ns (tkick) after the (last) enable edge.
IKICK xdut.tn xdut.tp pwl(0 0 {tlast+tkick} 0 {tlast+tkick+50p} {kick*1u} {tlast+tkick+1.05n} {kick*1u}
+ {tlast+tkick+1.1n} 0)
* The cascoded reference sink, selected by sink = 1 (see the sensor above).
RSEL1 irefs isink1 {sink == 1 ? 1m : 1e12}
XSINKC vddr 0 isink1 iref_sink_cascode ton={sink==1?tref:1} ramp={run==2?tramp:0}
* The tail's current is read in the coil's centre-tap lead (CT into the coil).
.save v(en) v(iref) v(xdut.tp) v(xdut.tn) v(outp) v(outn) v(qp) v(qn) i(vdd) v(vddm)
* the core's own supply nodes, behind the macro's supply leads
.save v(xdut.vddc) v(xdut.vssc)
.save @r.xdut.xind.rlc[i] i(viref)
* Device voltages (design review DR17): the other nets of the core's MOS devices. The extracted core
* is flat: its inner nets are x<block>_<net> (the schematic's path with '_'), reached as
* xdut.xcore.<net>; signoff sim does not map schematic paths such as xdut.xcore.xtail.tg onto them.
.save v(vctrl) v(b0) v(b1) v(xdut.ct) v(xdut.xcore.ibuf)
.save v(xdut.xcore.xtail_tg) v(xdut.xcore.xtail_f) v(xdut.xcore.xtail_a) v(xdut.xcore.xtail_an)
.save v(xdut.xcore.xtail_enb) v(xdut.xcore.xtail_rd4) v(xdut.xcore.xtail_d) v(xdut.xcore.xtail_dn)
.save v(xdut.xcore.xtail_nx) v(xdut.xcore.xbank_b0n) v(xdut.xcore.xbank_b1n) v(xdut.xcore.xbank_a0p)
.save v(xdut.xcore.xbank_a0n) v(xdut.xcore.xbank_a1p) v(xdut.xcore.xbank_a1n) v(xdut.xcore.xbuf_enb)
.save v(xdut.xcore.xbuf_cs) v(xdut.xcore.xbuf_gp) v(xdut.xcore.xbuf_gn)
.control
* The operating point before the enable edge (EN low): the IREF node must sit at the diode's
* level, held by the conducting reference diode, not float (design review DR8).
op
let iref_off_v = v(iref)
print iref_off_v
if powerup
  alterparam run=1
  reset
  tran 4p $&tstop 0 $&tmaxstep
  let tank = v(xdut.tp)-v(xdut.tn)
  set wr_singlescale
  set wr_vecnames
  wrdata topref.dat tank
  alterparam run=2
  reset
end
* 4 ps steps, ~120 a cycle at 2.14 GHz: the trapezoidal rule's frequency error is ~0.02 %, and
* the run takes half the time of 2 ps steps
tran 4p $&tstop 0 $&tmaxstep
let tank = v(xdut.tp)-v(xdut.tn)
let divin = v(outp)-v(outn)
let divout = v(qp)-v(qn)
let ivdd = -i(vdd)
let vdd = v(vddm)
let en = v(en)
let itail = @r.xdut.xind.rlc[i]
* The IREF pin's current, out of the pin into the sink.
let iiref = i(viref)
let vddc = v(xdut.vddc)
let vssc = v(xdut.vssc)
set wr_singlescale
set wr_vecnames
wrdata top.dat en tank divin divout ivdd vdd itail iiref vddc vssc
* topv.dat: the voltage of every net of the core's MOS devices over the last 32 ns (post/top.py's
* 30 ns window and 2 ns), each under its net's name in the extracted core; vdd and vss are the
* core's own nodes behind the supply leads. post/top.py takes the devices from circuit/ and fails
* when a net it needs is not here.
let vdd = v(xdut.vddc)
let vss = v(xdut.vssc)
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let ct = v(xdut.ct)
set portnets = ( vdd vss en iref vctrl b0 b1 tp tn ct outp outn )
set tailnets = ( ibuf xtail_tg xtail_f xtail_a xtail_an xtail_enb xtail_rd4 xtail_d xtail_dn xtail_nx )
set banknets = ( xbank_b0n xbank_b1n xbank_a0p xbank_a0n xbank_a1p xbank_a1n )
set bufnets = ( xbuf_enb xbuf_cs xbuf_gp xbuf_gn )
set corenets = ( $tailnets $banknets $bufnets )
foreach n $corenets
  let $n = v(xdut.xcore.$n)
end
set trplot = $curplot
let nt = length(time)
let iw0 = nt - floor(mean(time ge ($&tstop - 32n))*nt + 0.5)
let iw1 = nt - 1
let w_time = time[iw0, iw1]
foreach n $portnets $corenets
  let w_$n = {$n}[iw0, iw1]
end
setplot new
let time = {$trplot}.w_time
foreach n $portnets $corenets
  let $n = {$trplot}.w_$n
end
setscale time
wrdata topv.dat $portnets $corenets
.endc
.end
