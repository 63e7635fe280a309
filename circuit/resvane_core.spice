* resvane_core: the part of Resvane that is drawn: pair, tail, varactors, bank and buffer.
* Ports: VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN.
* The core is drawn (layout/resvane_core.tcl, make layout): the estimated wire loads it carried on the
* schematic (49 fF on each tank node, 60 fF on CT, 10 fF on each output) are gone, and every bench
* simulates the extracted layout (capacitance only) in this subcircuit's place. This netlist is the
* schematic that LVS compares the layout with (signoff/resvane_core.toml).
.subckt resvane_core VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN
XTAIL VDD VSS EN IREF CT IBUF resvane_tail
XPAIR TP TN VSS resvane_pair
XVAR TP TN VCTRL VDD VSS resvane_var
XBANK TP TN B0 B1 VDD VSS resvane_bank
XBUF VDD VSS EN TP TN IBUF OUTP OUTN resvane_buf
.ends resvane_core
