Resvane plane bench: pfet_01v8 tail at I_T and V_SD = 0.4 V, its gm and drain noise
* Run by design/plane.py at tt; it rewrites the three corner lines below (.param vdd, .temp, .lib).
* Output: "TAIL_OP vsg gm id" and "TAIL_NOISE n1 n2", n1 and n2 the drain noise current density (A/sqrt(Hz))
* at f0 = 2.14 GHz and at 2*f0 (the tail noise the pair folds into the tank).
.param vdd=1.2
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param itail=5.9m   $ I_T, the tail's current at tt in the top bench
.param vsd=0.4    $ the headroom the tank common mode leaves the tail

* The circuit's tail device (circuit/resvane_tail.spice): pfet_01v8_lvt, 72 fingers of 6.6 um, L = 0.35 um.
xmt d g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=475.2 l=0.35 nf=72 ad=137.8 as=137.8 pd=1044 ps=1044
vdd vdd 0 {vdd}
* Drain held at VDD - V_SD; its current is sensed as v(s) = 1 ohm * i(vd).
vd d 0 dc {vdd-vsd} ac 1
hs s 0 vd 1
* Gate servo: 1e5 V/A of current error moves the gate; ideal 1 kH / 1 F ground the gate at RF.
eservo e 0 vol='0.6 - 1e5*(itail - v(s))'
lg e g 1e3
cg g 0 1
* Noise read-out: v(n) = 1 ohm * i(vd), the drain's short-circuit noise current (H is noiseless).
hn n 0 vd 1

.control
op
let vsg = v(vdd) - v(g)
let gmt = @m.xmt.msky130_fd_pr__pfet_01v8_lvt[gm]
let idt = v(s)
echo "TAIL_OP $&vsg $&gmt $&idt"
noise v(n) vd lin 2 2.14e9 4.28e9
setplot previous
let n1 = onoise_spectrum[0]
let n2 = onoise_spectrum[1]
echo "TAIL_NOISE $&n1 $&n2"
.endc
.end
