Resvane plane bench: unit pfet_01v8 MOS varactor, C and loss against VCTRL
* Run by design/plane.py once per corner; it rewrites the three corner lines below (.param vdd, .temp, .lib).
* Output: var_ac.txt rows (f, VCTRL, C, G) of the unit seen from its gate, Y = G + j*2*pi*f*C.
.param vdd=1.2
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vcm=0.77   $ tank common mode on the gate (the pair's V_GS at I_T/2, W ~ 300 um, tt)

* Unit: 4 fingers of 2 um, L = 0.5 um. Short fingers keep the gate poly resistance low (the model
* has no gate resistance); L = 0.5 um keeps the gate-area share of the capacitance high, so the
* Cmax/Cmin ratio is wide, and the channel short enough for Q. Diffusion as in the pair.
xvar 0 g 0 c sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad={0.29*8} as={0.29*8} pd={8+0.58*4} ps={8+0.58*4}
* Gate on the tank node (DC vcm, 1 V AC); n-well on VCTRL, source and drain on VSS, as in
* circuit/resvane_var.spice (no inversion branch, so no fold at ff: docs/design-notes.md).
vg g 0 dc {vcm} ac 1
vc c 0 dc 0.2

.control
set wr_singlescale
set appendwrite
let vcv = 0
let k = 0
while k < 34
  let vcv = 0.04*k
  alter vc dc = vcv
  ac lin 36 1.75e9 2.45e9
  let vcol = real(frequency)*0 + vcv
  let cc = imag(-i(vg))/(2*pi*real(frequency))
  let gg = real(-i(vg))
  wrdata var_ac.txt vcol cc gg
  let k = k + 1
end
echo "VAR_DONE"
.endc
.end
