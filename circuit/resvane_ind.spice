* resvane_ind: the lumped centre-tapped tank coil of Resvane (outside the drawn core).
* Ports: TP TN CT. Two coupled halves TP-CT and CT-TN; differential inductance L_d = 2 L_h (1 + k).
* Series loss is sky130_fd_pr__res_generic_m5 (metal 5, 0.0275 ohm/sq typical, tc1 3.5e-3/K), so the
* coil's Q follows the kit's resistor corner and temperature: Q = w L_d / R_s = 8 on the differential
* port at 2.14 GHz, tt, 27 C. Magic extracts no inductance, so the coil stays this model.
.subckt resvane_ind TP TN CT
* Leads: the drawn core's tank wiring as the coil's series R and L (design review DR22; Magic's
* extraction is capacitance only). Estimated from the drawn runs (layout/tank.tcl, layout/resvane_core.tcl;
* sheet resistance met2 0.125, met3 and met4 0.047, met5 0.0285 ohm/sq at tt; a strip's inductance
* 2e-7 l (ln(2l/(w+t)) + 1/2) H). The coil lands on the tank bar (met5 over met4, 8.5 um wide) at
* the core's top edge, so the shared run is ~10 um; each branch then has its own run, and a branch of
* differential capacitance C_k behind a series R_k (L_k) adds w^2 C_k^2 R_k of loss, the same as
* R_eq = sum(C_k^2 R_k) / C_tot^2 (L_eq likewise) in series with the whole tank (C_tot ~2.25 pF):
*   fixed MIMs, 2 x 0.69 pF: far plate 0.67 ohm (met4 strap 2.6 x 20 um, met2/met3 3 x 26 um), 36 pH
*   pair, 0.24 pF: met4 strap and met2 bands 1.4 x 20 um (distributed, 1/3), 1.5 ohm, 30 pH
*   varactors, 0.23 pF: met4 plane 0.2 ohm and the VCTRL return across the core (met3 5 x 132 um
*     and the well straps) 2.5 ohm, 130 pH
*   bank, up to 0.45 pF: met4 plane 0.25 ohm, 30 pH; buffer, 0.05 pF: met4 2.6 x 110 um, 2 ohm
* R_eq = 0.18 ohm and L_eq = 10 pH differential, plus the shared bar (2 x 0.02 ohm, 2 x 2.4 pH):
* per side 0.09 ohm and 7.3 pH. The resistance is a met4 strip of that value (0.047 ohm/sq at tt,
* w = 4 um, l = 7.8 um), so it follows the resistor corner and temperature.
* Centre tap: the core's CT run, met4 8 um x 77 um from the tail's drain plate to the top edge:
* 0.45 ohm (w = 8, l = 77 as a met4 strip) and 51 pH.
RLP TP NLP sky130_fd_pr__res_generic_m4 w=4 l=7.8
LLP NLP TPC 7.3p
RLN TN NLN sky130_fd_pr__res_generic_m4 w=4 l=7.8
LLN NLN TNC 7.3p
RLC CT NLC sky130_fd_pr__res_generic_m4 w=8 l=77
LLC NLC CTC 51p
* Halves of 0.796875 nH each with k = 0.6: L_d = 2 x 0.796875 x 1.6 = 2.55 nH, from the design plane
* (design/plane.txt, make plane).
L1 TPC N1 0.796875n
L2 N2 TNC 0.796875n
K12 L1 L2 0.6
* Series loss per half: R_s/2 = (2 pi 2.14e9 x 2.55e-9 / 8) / 2 = 2.143 ohm at 27 C: a 2 um wide
* metal-5 strip reads 0.014398 ohm/um at tt, 27 C in ngspice, so l = 148.8 um.
R1 N1 CTC sky130_fd_pr__res_generic_m5 w=2 l=148.8
R2 CTC N2 sky130_fd_pr__res_generic_m5 w=2 l=148.8
.ends resvane_ind
