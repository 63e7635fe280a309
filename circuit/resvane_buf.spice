* resvane_buf: resistively loaded CML output buffer of the Resvane LC-VCO.
*
* Ports: VDD VSS EN TP TN IBUF OUTP OUTN
*   VDD, VSS  supply (1.08-1.32 V) and ground
*   EN        1.2 V CMOS enable, high = run; low = no supply current, all nodes held
*   TP, TN    tank nodes (DC near the core pair's V_GS, 0.5-0.75 V; 0.6-2.4 Vpp diff)
*   IBUF      bias input: the macro's tail block sources 100 uA from VDD into this pin
*   OUTP/OUTN differential CML output, DC level VDD - Itail*RL/2 (drives an
*             AC-coupled load: the divider's clock input)
*
* Topology: one NMOS differential pair, 1 mA tail (10x mirror of the 100 uA IBUF
* diode), poly load resistors. The inputs are AC-coupled through MIM caps and
* biased at VDD through high-value poly resistors. Reason: nfet_01v8 needs
* V_GS = 0.8-0.85 V at 0.5 mA for a 40 um device at ss/0 C, so a DC-coupled pair
* with its gates at the tank level (0.5-0.75 V) would leave the tail no headroom
* at 1.08 V. With the gates at VDD the common source sits at VDD - V_GS, about
* 0.25-0.3 V at ss/1.08 V, which keeps the tail saturated (its V_DSAT is about 0.15 V).
* At balance the gate-drain voltage is Itail*RL/2 = 0.25 V, below V_TH, so the
* pair is saturated around the crossing; in the fully switched half it may enter
* triode, which only trims the flat top of the limited output.
*
* Input load on each tank node: Cc (38-54 fF) in series with the gate node
* (pair C_gg plus Miller C_gd, bias-resistor parasitic, ~55 fF). Small-signal at
* 2 GHz (benches/dev/buf_div.sp, tt): 22 fF with TP driven alone, 28 fF per side
* with TP/TN driven in antiphase. The MIM bottom-plate parasitic is not in the
* kit model.
* Gate peak: VDD + about half the tank's amplitude per side, 1.75 V at ff, 1.32 V,
* 0 C, low R and C (top bench, extracted, code 0 at VCTRL VDD - 0.2 V).
*
* Supply current: 0.90-0.98 mA over the five corners (IBUF's 100 uA counted separately).
* EN low: ENB high pulls the mirror gate (IBUF) to VSS, the tail turns off, the
* outputs sit at VDD through the loads and the gates at VDD through the bias
* resistors; the inverter draws only leakage.

.subckt resvane_buf VDD VSS EN TP TN IBUF OUTP OUTN

* --- enable inverter and mirror-gate clamp ---
XMPI ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ small: only drives the clamp gate, no speed need
XMNI ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ^ minimum-size pull-down of the inverter
XMSW IBUF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ clamp: holds IBUF below 0.1 V (tail off) with EN low even if 100 uA still flows in

* --- bias mirror: 100 uA diode, 10x tail ---
XMD IBUF IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
* ^ diode: 4 um fingers, L=0.5 for mirror accuracy; 12.5 uA/um keeps V_DSAT near 0.15 V
XMT CS IBUF VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=20 ad=11.6 as=12.8 pd=85.8 ps=94.4
* ^ tail: 20 fingers of the diode's 4 um finger = 10x -> 1.0 mA

* --- input pair ---
XM1 OUTN GP CS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
* ^ 40 um: V_GS(0.5 mA) ~0.8 V at ss/0 C leaves 0.25 V on the tail; C_gg ~60 fF keeps the tank load low
XM2 OUTP GN CS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.3 ps=52.9
* ^ matched to XM1

* --- loads ---
XRLP VDD OUTP sky130_fd_pr__res_generic_po w=2 l=18
* ^ ~460 ohm tt (400-530 over corners): 1 mA x RL gives ~0.9 Vpp diff fully switched; w=2 for 1 mA peak
XRLN VDD OUTN sky130_fd_pr__res_generic_po w=2 l=18
* ^ matched to XRLP

* --- input coupling and bias ---
XCCP TP GP sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
* ^ 38-54 fF over the cap corners against ~55 fF on the gate node: 42-49 % of the tank swing
* reaches the gate, so the gate's peak stays within 1.8 V of VSS at ff, 1.32 V, 0 C; top plate on
* the tank side, so the bottom plate's capacitance to substrate loads the gate node, not the tank
XCCN TN GN sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
* ^ matched to XCCP
XRBP VDD GP VSS sky130_fd_pr__res_high_po_0p35 l=20
* ^ ~21 kohm: gate DC = VDD; high-pass corner ~30 MHz, far below 2 GHz
XRBN VDD GN VSS sky130_fd_pr__res_high_po_0p35 l=20
* ^ matched to XRBP

.ends resvane_buf
