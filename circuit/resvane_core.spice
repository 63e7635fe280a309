* resvane_core: the part of Resvane that is drawn: pair, tail, varactors, bank and buffer.
* Ports: VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN.
* Until the core is drawn it carries estimated wire loads (the C lines below, to VSS); once drawn and
* extracted (capacitance only) these go, and the extracted netlist replaces this file's contents.
.subckt resvane_core VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN
XTAIL VDD VSS EN IREF CT IBUF resvane_tail
XPAIR TP TN VSS resvane_pair
XVAR TP TN VCTRL VDD VSS resvane_var
XBANK TP TN B0 B1 VDD VSS resvane_bank
XBUF VDD VSS EN TP TN IBUF OUTP OUTN resvane_buf
* Estimated wire loads (per node, to the substrate at VSS):
* - tank routing: two ~150 um top-metal runs from the core's edge to pair, varactor, bank and buffer,
*   ~0.1 fF/um with fringe: 15 fF; the cross-coupling wires of the pair (metal 2, ~40 um): 5 fF.
* - MIM bottom plates (metal 3, ~0.04 fF/um2 with fringe): the bank's, 3 x 154 um2 per side on its
*   inner nodes, reflected through the MIM to the tank node: ~15 fF; the fixed pair's, 342 um2 on
*   each tank node directly: ~14 fF.
CWTP TP VSS 49f
CWTN TN VSS 49f
* - centre tap: the tail's 475 um drain bus to the coil's tap at the core's edge: ~60 fF.
CWCT CT VSS 60f
* - buffer outputs to the core's edge: ~100 um of metal 2 each: 10 fF.
CWOP OUTP VSS 10f
CWON OUTN VSS 10f
.ends resvane_core
