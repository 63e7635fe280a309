* resvane_ind: the lumped centre-tapped tank coil of Resvane (outside the drawn core).
* Ports: TP TN CT. Two coupled halves TP-CT and CT-TN; differential inductance L_d = 2 L_h (1 + k).
* Series loss is sky130_fd_pr__res_generic_m5 (metal 5, 0.0275 ohm/sq typical, tc1 3.5e-3/K), so the
* coil's Q follows the kit's resistor corner and temperature: Q = w L_d / R_s = 8 on the differential
* port at 2.14 GHz, tt, 27 C. Magic extracts no inductance, so the coil stays this model.
.subckt resvane_ind TP TN CT
* Halves of 0.796875 nH each with k = 0.6: L_d = 2 x 0.796875 x 1.6 = 2.55 nH, from the design plane
* (design/plane.txt, make plane).
L1 TP N1 0.796875n
L2 N2 TN 0.796875n
K12 L1 L2 0.6
* Series loss per half: R_s/2 = (2 pi 2.14e9 x 2.55e-9 / 8) / 2 = 2.143 ohm at 27 C: a 2 um wide
* metal-5 strip reads 0.014398 ohm/um at tt, 27 C in ngspice, so l = 148.8 um.
R1 N1 CT sky130_fd_pr__res_generic_m5 w=2 l=148.8
R2 CT N2 sky130_fd_pr__res_generic_m5 w=2 l=148.8
.ends resvane_ind
