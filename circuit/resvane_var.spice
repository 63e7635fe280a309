* resvane_var: the MOS varactor pair of Resvane's tank.
* Ports: TP TN VCTRL VDD VSS. Each side is a pfet_01v8 with its gate on the tank node, its n-well on
* VCTRL and its source and drain on VSS: accumulation when the tank sits above VCTRL, depletion below
* it, so the capacitance falls as VCTRL rises (frequency rises with VCTRL). With its p+ at 0 V the
* device cannot invert (the gate never goes below 0 V), so C(V) has no inversion branch and no band
* folds at ff, where source and drain on VCTRL did: the connection was chosen from large-signal
* f(VCTRL) at every corner (docs/design-notes.md, section Varactor connection). VDD is not used;
* it is a port so that the AC-coupled connection (gate biased through a kit resistor) fits the same place.
.subckt resvane_var TP TN VCTRL VDD VSS
* XV1/XV2: 60 single-finger devices of 5 um x 0.5 um each (m, not nf: one 80-finger instance reads
* Q ~ 2-7 at 2.14 GHz in the kit's model, 80 single fingers Q ~ 165-580; docs/failures.md).
* L = 0.5 um doubles the gate area per finger over minimum L at a Q above 150; 60 x 2.5 um2 per side
* gives each band 110-140 MHz over the control window at tt (tune bench), the span that lets
* neighbouring bands overlap by the carrier range, with Kvco at most 264 MHz/V (ss_hot).
XV1 VSS TP VSS VCTRL sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60
XV2 VSS TN VSS VCTRL sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=60
.ends resvane_var
