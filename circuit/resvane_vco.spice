* resvane_vco: the Resvane macro, the drawn core and the lumped coil.
* Ports: VDD VSS EN IREF VCTRL B0 B1 OUTP OUTN.
* The top is the xschem schematic xschem/resvane_vco.sch; `make` netlists it to
* build/xschem/resvane_vco.spice, which must match this file's connectivity (tests/test_netlist.py).
.subckt resvane_vco VDD VSS EN IREF VCTRL B0 B1 OUTP OUTN
XCORE VDDC VSSC EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN resvane_core
XIND TP TN CT resvane_ind
* supply leads
* Capacitance-only extraction leaves the core's supply network one node each, so its resistance
* sits here, from the drawn geometry (layout/resvane_core.tcl; cut counts from the GDS by
* layout/count_cuts.py, make supply-cuts). Metal runs are the kit's metal resistors at their
* drawn width and length, each via array the kit's per-cut via resistor with m = its cut count,
* so both follow the resistor corner and temperature. The left and right halves of the VDD
* network are equal, so they are one branch here at twice the width and cut count.
* VDD: the pin is the metal-4 bus along the bottom edge. Two straps of metal 4 under metal 5, each
* 20.3 um wide and joined by via4 cuts over their whole length (636 a side, under 0.001 ohm), run
* 82.4 um from the bus's centre line to the pads over the tail's bus; 343 via3 and 512 via2 cuts
* a side; the metal-3 pads carry the current 7 um inwards (3.4 um wide) to the tail's devices;
* the tail's bus (metal 1 and metal 2, 3.8 um each, equal sheet resistance, so one metal-2 strip
* of twice the width) feeds its sources evenly over 26.6 um a side, a third of that length in
* series; 1662 via1 cuts join its two layers. The buffer's rail takes its 1 mA from the same bus
* through 0.5 ohm risers (10 via2 cuts a side), close to this lead's 0.17 ohm, so the core's
* one VDD node stands for both.
RVD1 VDD VD1 sky130_fd_pr__res_generic_m4 W=40.6 L=82.4 m=1
RVD1B VDD VD1 sky130_fd_pr__res_generic_m5 W=40.6 L=82.4 m=1
RVD2 VD1 VD2 mrcvia3 m=686
RVD3 VD2 VD3 sky130_fd_pr__res_generic_m3 W=6.8 L=7 m=1
RVD4 VD3 VD4 mrcvia2 m=1024
RVD5 VD4 VD5 sky130_fd_pr__res_generic_m2 W=15.2 L=8.9 m=1
RVD6 VD5 VDDC mrcvia m=1662
* VSS: the pair's sources reach their metal-2 bands through 138 via1 cuts. Stacked via2 and via3
* arrays on the bands at |x| 4.6 to 9.6 (152 and 120 cuts) take them up to two metal-4 pads, and
* 42 via4 cuts over the pads onto the metal-5 strap on the axis, 15 um wide (19.6 um over the
* pads), which runs 131 um to the VSS pin at the bottom edge. Left out: the bands' own spread
* (under 0.01 ohm, the collecting pads are at most 5 um apart) and the metal-4 pads (the via4
* array lies over the via3 arrays). The buffer's return (1 mA, 0.7 ohm) joins the strap near the
* pin.
RVS1 VSSC VS1 mrcvia m=138
RVS2 VS1 VS2 mrcvia2 m=152
RVS3 VS2 VS3 mrcvia3 m=120
RVS4 VS3 VS4 mrcvia4 m=42
RVS5 VS4 VSS sky130_fd_pr__res_generic_m5 W=15 L=131 m=1
.ends resvane_vco
