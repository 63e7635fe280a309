Resvane plane bench: unit switched-MIM bank cell (cap_mim_m3_1 - nfet_01v8 - cap_mim_m3_1), on and off
* Run by design/plane.py once per corner; it rewrites the three corner lines below (.param vdd, .temp, .lib).
* Output: bank_ac.txt rows (f, state, C, G), state 1 = switch on, 0 = off; Y across the tank port.
.param vdd=1.2
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm=0.6    $ tank common mode

* MIM 10 um x 10 um each side: about 0.2 pF each (2 fF/um2), 0.1 pF in series when on.
xc1 p x sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2 y n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* Switch: 12 fingers of 5 um (W = 60 um), L = 0.15 um: on-resistance about 15 ohm puts the cell Q
* near 35 at 2.1 GHz, while its junctions still leave the off capacitance near a tenth of the on one.
xsw x gs y 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad={0.29*60} as={0.29*60} pd={60+0.58*12} ps={60+0.58*12}
* Switch gate: VDD (on) or 0 (off). Switch terminals biased through ideal 1 H chokes to vb:
* 0 V when on, VDD when off (junctions reverse biased). The real cell uses large resistors.
vgs gs 0 {vdd}
vb b 0 0
vdd vdd 0 {vdd}
lx x b 1
ly y b 1
* Differential drive: +0.5 V on p, -0.5 V on n (AC), so Y = -i(vp) per volt across the port.
vp p 0 dc {vcm} ac 0.5
vn n 0 dc {vcm} ac -0.5

.control
set wr_singlescale
set appendwrite
op
let vddv = v(vdd)
set vddval = "$&vddv"
ac lin 36 1.75e9 2.45e9
let scol = real(frequency)*0 + 1
let cc = imag(-i(vp))/(2*pi*real(frequency))
let gg = real(-i(vp))
wrdata bank_ac.txt scol cc gg
alter vgs dc = 0
alter vb dc = $vddval
ac lin 36 1.75e9 2.45e9
let scol = real(frequency)*0
let cc = imag(-i(vp))/(2*pi*real(frequency))
let gg = real(-i(vp))
wrdata bank_ac.txt scol cc gg
echo "BANK_DONE"
.endc
.end
