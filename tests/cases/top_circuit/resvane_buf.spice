* A made-up buffer for the tests of post/top.py: a continuation line, an inline comment, a kit
* resistor and a capacitor (no MOS), a pfet.
.subckt resvane_buf VDD VSS IN OUT BIAS
XCC IN G sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRB VDD G VSS sky130_fd_pr__res_high_po_0p35 l=20
XM1 OUT G CS VSS sky130_fd_pr__nfet_01v8 w=4
+ l=0.15
XMT CS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 $ the tail
XP1 OUT VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends resvane_buf
