* Resvane tail noise bench: the tail alone, its output noise current at 1 MHz
* The tail enabled on its own sink, its drain held at the tap level (as the pnoise bench's tail copy)
* through a 0 V source whose current is the output. post/tail_noise.py reads the rawfile of the
* noise point and splits the density by source.
.include ../circuit/resvane_tail.spice
.include lib/iref_sink.spice
.param vct=0.6
VDD vdd 0 {vdd}
VDDR vddr 0 {vdd}
VEN en 0 {vdd}
XSINK vddr 0 iref iref_sink
XTAIL vdd 0 en iref ct ibuf resvane_tail
VCT ctbias 0 dc {vct}
VQT ctbias ct dc 0
* the buffer leg into about the buffer's diode at 100 uA
RIB ibuf 0 5.5k
HTL tailout 0 VQT 1
IAC 0 tailout dc 0 ac 1
.control
op
let i_tail_ma = -i(vqt)*1e3
let v_f = v(xtail.f)
let v_iref = v(iref)
print i_tail_ma v_f v_iref
noise v(tailout) IAC dec 1 1e6 1e6 1
set filetype=ascii
write tail_contrib.raw all
.endc
.end
