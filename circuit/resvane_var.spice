* resvane_var: the MOS varactor pair of Resvane's tank.
* Ports: TP TN VCTRL VDD VSS. Each side is a pfet_01v8 with its gate on the tank node and source,
* drain and n-well on VCTRL: accumulation when the tank sits above VCTRL, depletion below it, so the
* capacitance falls as VCTRL rises (frequency rises with VCTRL). The connection was chosen from
* large-signal f(VCTRL) at every corner (docs/design-notes.md, section Varactor connection).
* VDD and VSS are not used by this connection; they are ports so that the other connection
* (AC-coupled, gate biased through a kit resistor) fits the same place.
.subckt resvane_var TP TN VCTRL VDD VSS
* XV1/XV2: 80 single-finger devices of 5 um x 0.5 um each (m = 80, not nf = 80: one 80-finger
* instance reads Q ~ 2-7 at 2.14 GHz in the kit's model, 80 single fingers Q ~ 165-580;
* docs/failures.md). L = 0.5 um doubles the gate area per finger over minimum L at a Q above 150;
* 80 x 2.5 um2 gives the band span (about 150 MHz over the control window) that four bands need.
XV1 VSS TP VSS VCTRL sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60
XV2 VSS TN VSS VCTRL sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60
.ends resvane_var
