* resvane_pair: the NMOS cross-coupled core of Resvane.
* Ports: TP TN VSS. TP/TN are the tank nodes; each device's gate is the other's drain.
* W and L come from the design plane (design/plane.txt, made by `make plane`): the width that
* gives excess gain >= 2.5 at tt and >= 1.8 at ss_hot in the lowest band, inside the tuning-range line.
* Junction areas follow the kit's finger formulas for nf fingers of W/nf each, shared inner diffusions:
* ad = as ~ 0.29 um x W, pd = ps ~ 2 x (W/nf + 0.29) x (nf/2 + 1).
.subckt resvane_pair TP TN VSS
* M1: drain TP, gate TN. 36 fingers of 5.14 um at L = 0.15 um: minimum L for the most g_m per unit
* of capacitance; W = 185 um, the plane's point (lowest estimate on its ss_hot excess-gain line).
* An even finger count: the layout interleaves M1 and M2 in two-finger units in common-centroid order.
XM1 TP TN VSS VSS sky130_fd_pr__nfet_01v8 w=185 l=0.15 nf=36 ad=53.7 as=53.7 pd=206 ps=206
* M2: the mirror image of M1, drawn as its own instance so that mismatch draws it apart.
XM2 TN TP VSS VSS sky130_fd_pr__nfet_01v8 w=185 l=0.15 nf=36 ad=53.7 as=53.7 pd=206 ps=206
.ends resvane_pair
