Resvane plane bench: cross-coupled nfet_01v8 pair, differential admittance and noise against width
* Run by design/plane.py once per corner; it rewrites the three corner lines below (.param vdd, .temp, .lib).
* Output: "PAIR_OP W vct gm1 id1 id2" and "PAIR_NOISE W f inoise" lines, and pair_ac.txt rows
* (f, W, G, C) with Y_pair = G + j*2*pi*f*C seen between the two drains.
.param vdd=1.2
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param itail=5.9m   $ tail current I_T (plane.py I_T): each device of the pair carries I_T/2 at the symmetric point
.param wp=100     $ width of ONE device (um), swept by the control block in 5 um fingers

* L = 0.15 um: the shortest nfet_01v8, most gm per unit of gate capacitance.
* 5 um fingers; diffusion strips 0.58 um wide shared by two fingers, so each finger owns 0.29 um
* of drain and of source: ad = as = 0.29*W, pd = ps = W + 0.58*nf (the strip ends).
xm1 a b 0 0 sky130_fd_pr__nfet_01v8 w={wp} l=0.15 nf={wp/5} ad={0.29*wp} as={0.29*wp} pd={wp+0.58*wp/5} ps={wp+0.58*wp/5}
xm2 b a 0 0 sky130_fd_pr__nfet_01v8 w={wp} l=0.15 nf={wp/5} ad={0.29*wp} as={0.29*wp} pd={wp+0.58*wp/5} ps={wp+0.58*wp/5}

* DC path of the coil: ideal 1 H halves tie both drains to the centre tap, open at 2 GHz and noiseless.
la a ct 1
lb b ct 1
* The tail's role at DC: an ideal, noiseless I_T into the centre tap (drains = gates = ct at the op).
itl vdd ct dc {itail}
vdd vdd 0 {vdd}
* Differential test current: 1 A (AC) into drain a and out of drain b, so Y_pair = 1/v(a,b).
iin b a dc 0 ac 1

.control
set wr_singlescale
set appendwrite
foreach wv 10 15 20 30 45 65 90 120 160 220 300 400 550 750 1000 1300
  alterparam wp = $wv
  reset
  op
  let vct = v(ct)
  let gm1 = @m.xm1.msky130_fd_pr__nfet_01v8[gm]
  let id1 = @m.xm1.msky130_fd_pr__nfet_01v8[id]
  let id2 = @m.xm2.msky130_fd_pr__nfet_01v8[id]
  echo "PAIR_OP $wv $&vct $&gm1 $&id1 $&id2"
  ac lin 36 1.75e9 2.45e9
  let wcol = real(frequency)*0 + $wv
  let gg = real(1/(v(a)-v(b)))
  let cc = imag(1/(v(a)-v(b)))/(2*pi*real(frequency))
  wrdata pair_ac.txt wcol gg cc
  noise v(a,b) iin lin 2 2.14e9 2.15e9
  setplot previous
  let sn = inoise_spectrum[0]
  echo "PAIR_NOISE $wv 2.14e9 $&sn"
end
.endc
.end
