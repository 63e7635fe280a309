* resvane_bank: the two-bit switched capacitor bank of Resvane's tank.
* Ports: TP TN B0 B1 VDD VSS. Band code = B0 + 2 B1; a set bit adds capacitance (lower frequency).
* Bit k: cap_mim_m3_1 - nfet_01v8 switch - cap_mim_m3_1 across the tank; bit 1 is two bit-0 cells.
* Each inner node is biased through a kit poly resistor at the inverse of its bit: 0 V when on,
* about 0.7 VDD when off, from a divider on the bit inverter's output. When the bit is on, an nfet
* pull-down on each inner node, gated by the bit, also holds it at VSS, so the switch keeps its
* full gate drive. Off, the inner node swings with the tank about its level, and its peak stays
* within 1.8 V of the switch's gate at ff, 1.32 V, 0 C, and its trough above VSS at ss_lowrc. The
* MIM top plate (c0) faces the tank; the bottom plate (c1, metal 3) faces the switch, so its
* capacitance to substrate loads the inner node, not the tank.
.subckt resvane_bank TP TN B0 B1 VDD VSS
* Inverters for the off level of each bit. Pull-up 4 um (two fingers, drain in the middle): it holds
* its output at 0.98 V of 1.08 V against the divider's ~18 uA at ss_lowrc, 0 C, where a 1 um one
* sagged to 0.56 V and left MID at ~0.37 VDD. The pull-down stays minimum, since an on bit's divider
* draws nothing.
XI0P B0N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XI0N B0N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1P B1N B1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XI1N B1N B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Bit 0: 0.31 pF MIM on each side (154 um2 at 2 fF/um2): ~0.15 pF differential, one band step of
* about 50 MHz at 2.14 GHz (tune bench, tt). Switch 65 um at minimum L: R_on ~ 21 ohm at tt keeps the
* cell's Q near 20 when on; wider would add off-state junction capacitance to the fixed share.
XC0P TP A0P sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
XC0N TN A0N sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
XS0 A0P B0 A0N VSS sky130_fd_pr__nfet_01v8 w=65 l=0.15 nf=13 ad=18.85 as=18.85 pd=80 ps=80
* Inner-node pull-downs, 1 um each. The tank's common mode rises ~0.7 V at enable and lifts an on
* bit's inner nodes through the MIMs, which leaves the switch little gate drive and stalls start-up.
* 1 um holds them to 0.121 V through that step at ss (0.45 V without; docs/enable.md) and adds
* no loss beside the switch's ~10 ohm half. Off, its drain swings with the inner node about the off
* level, 1.755 V across it at most (fast, cold crossing, code 0), and its junction adds a few fF to
* the node.
XPD0P A0P B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD0N A0N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 kohm bias resistors: loss across the tank ~25 uS, well under 1 % of it. MID0 is a virtual
* ground for the differential swing, so the divider behind it adds no loss.
XR0P A0P MID0 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR0N A0N MID0 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
* off level: 17 kohm over 2 x 22 kohm puts MID0 at 0.72 VDD, ~0.7 VDD behind the inverter's pull-up;
* ~20 uA at 1.32 V while the bit is off, none while it is on
XD0A B0N MID0 VSS sky130_fd_pr__res_high_po_0p35 l=14.7
XD0B MID0 LOW0 VSS sky130_fd_pr__res_high_po_0p35 l=19
XD0C LOW0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=19
* Bit 1: two bit-0 cells in parallel, so the step ratio holds under MIM and switch variation.
XC1P TP A1P sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4 m=2
XC1N TN A1N sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4 m=2
XS1 A1P B1 A1N VSS sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=37.7 as=37.7 pd=158 ps=158
XPD1P A1P B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XPD1N A1N B1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
XR1P A1P MID1 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XR1N A1N MID1 VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XD1A B1N MID1 VSS sky130_fd_pr__res_high_po_0p35 l=14.7
XD1B MID1 LOW1 VSS sky130_fd_pr__res_high_po_0p35 l=19
XD1C LOW1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=19
* Fixed capacitance: two MIMs across the tank, top plates on opposite sides so that each side carries
* one bottom plate. Their sum (~1.13 pF differential, 2 x 282 um2) centres the tank on the extracted
* core with the coil's leads and the 1:78 tail: the centre code at VDD/2 at 2.151 GHz at tt (top
* bench), and a cover margin of at least +21 MHz at each of the five corners (tune bench). Side
* 16.8 um: the worst margins are ss_lowrc's upper end and ss_hot's lower end, and a 0.05 um step
* moves the tank ~3.2 MHz. It is what the design plane calls padding: the share of C_tot that the
* varactor swing, the bank steps, the pair and the parasitics do not supply. The side is one
* variable in layout/tank.tcl (tank_cf_side).
XCF1 TP TN sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
XCF2 TN TP sky130_fd_pr__cap_mim_m3_1 w=16.8 l=16.8
.ends resvane_bank
