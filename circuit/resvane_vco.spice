* resvane_vco: the Resvane macro, the drawn core and the lumped coil.
* Ports: VDD VSS EN IREF VCTRL B0 B1 OUTP OUTN.
* The top is the xschem schematic xschem/resvane_vco.sch; `make` netlists it to
* build/xschem/resvane_vco.spice, which must match this file's connectivity (tests/test_netlist.py).
.subckt resvane_vco VDD VSS EN IREF VCTRL B0 B1 OUTP OUTN
XCORE VDD VSS EN IREF VCTRL B0 B1 TP TN CT OUTP OUTN resvane_core
XIND TP TN CT resvane_ind
.ends resvane_vco
