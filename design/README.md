# Resvane design plane: coil inductance against pair width

Regenerate with `python3 design/plane.py` (the Makefile's `make plane` calls it). It runs the
ngspice decks `design/char_*.sp` (`ngspice -b`, one thread each, at most two at once, scratch in
`build/plane` or `--work DIR`), then writes `design/plane.txt` (the chosen point and the figures of
every line) and `design/plane.png`. It stops with a non-zero exit if a run fails or a value can't be
read. A run takes about 20 s.

## What the plane is

The technique comes from "Design of the Voltage Controlled Oscillator for Low Voltage" (Korean-language
journal paper, 2012, translated title), section 2.3 and equation 2: put the coil inductance L_d on
x and the pair width W on y, draw the excess-gain lines and the tuning-range line, and take the
lowest-phase-noise point inside the allowed region.

- x: L_d, the coil's differential inductance, 0.8 to 5 nH.
- y: W, the width of ONE nfet_01v8 of the cross-coupled pair (L = 0.15 um, 5 um fingers), log scale.
- Region (shaded): EG(tt) >= 2.5, EG(ss_hot) >= 1.8, W <= tuning-range line.
- Grey contours: the Leeson estimate at 1 MHz offset (tt). The point: the lowest estimate in the
  region on the practical grid (L_d in 0.05 nH steps, W in 5 um fingers).
- Dotted line (information only): the width at which the pair's small-signal common mode
  (V_GS at I_T/2, tt) leaves the tail V_SD = 0.4 V.

All capacitances and conductances are differential (across the tank).

## What is measured (ngspice, SKY130 at /opt/pdk)

| deck | what | corners |
|------|------|---------|
| `char_pair.sp` | Y_pair = G + jωC between the drains of the pair, each device at I_T/2 = 2.95 mA (drains fed by ideal 1 H halves from an ideal I_T into the centre tap), W = 10 ... 1300 um; noise current PSD of (i_n1 - i_n2)/2 at 2.14 GHz from `.noise` | tt, ss_hot |
| `char_var.sp` | unit pfet_01v8 varactor (4 x 2 um / 0.5 um; gate at 0.77 V, n-well on VCTRL, source and drain on VSS, as in the circuit): C and G against VCTRL 0 ... 1.32 V | tt, ss_hot, ff |
| `char_bank.sp` | unit bank cell MIM 10x10 - nfet 60 um - MIM 10x10: C and G, switch on and off | tt, ss_hot |
| `char_res.sp` | res_generic_m5 strip 10 um x 1000 um: R(ss_hot) / R(tt) for the coil loss | tt, ss_hot |
| `char_tail.sp` | the circuit's tail, pfet_01v8_lvt 475 um / 0.35 um at I_T = 5.9 mA, V_SD = 0.4 V: g_m and drain noise at 2 f0 | tt |

Corners: tt = tt, 1.2 V, 27 C; ss_hot = ss, 1.08 V, 70 C, resistor and capacitor high; ff = ff,
1.32 V, 70 C, low and low. The rc corners use a copy of the kit's `.lib ss` / `.lib ff` section with
`res_nom`, `cap_nom` and `res_typical__cap_typical` replaced, written in the run folder.

## Equations

Frequencies (the centre-frequency spread s_lo = 3.22 %, s_hi = 3.62 % that the tune bench measures,
20 MHz guard on each end):

    f_lo = (2.11 GHz - 20 MHz) / (1 + s_hi) = 2.0170 GHz,   f_hi = (2.17 GHz + 20 MHz) / (1 - s_lo) = 2.2629 GHz

The spread is the largest fall and rise of the mean of f / f(tt) over the tune bench's 20 points, over
the five corners and the six crossings of `review/crossings.toml`, on the extracted core
(`python3 design/spread.py build/signoff/resvane build/review/crossings/*`, docs/corners.md); the
first plane assumed +-3.5 %.
    C_tot(f) = 1 / ((2π f)^2 L_d)

Coil (Q = 8 at ω0 = 2π 2.14 GHz, tt):

    R_s = ω0 L_d / Q,   R_s(ss_hot) = R_s · R_m5(ss_hot) / R_m5(tt)
    g_L(ω) = 1/R_p(ω) = R_s / (ω L_d)^2

Capacitance budget. Everything scales as 1/L_d, so the shares below (of C_tot(f_hi)) hold at every
L_d. The tunable range is `(f_hi/f_lo)^2 - 1` = 26 %. Band k (k = 0 highest frequency) spans
`[1 + k·ΔC_b, 1 + k·ΔC_b + ΔC_v]` with a binary two-bit bank (three equal steps ΔC_b) and one
varactor swing ΔC_v:

    3 ΔC_b + ΔC_v = (f_hi/f_lo)^2 - 1
    f(1 + (k+1)ΔC_b) - f(1 + kΔC_b + ΔC_v) >= 60 MHz   for k = 0, 1, 2

so 2.11-2.17 GHz sits inside one band wherever the spread puts it. The overlap is narrowest between
bands 2 and 3 (f ∝ C^-1/2); the smallest ΔC_v meeting it is found by bisection. Then, with the
measured ratios r_v = C_var(0.2 V)/C_var(VDD - 0.2 V) (the smaller of tt and ss_hot, whose 0.68 V
window is narrower) and r_b = C_on/C_off of the bank cell:

    C_var,min = ΔC_v/(r_v - 1),   C_var,max = r_v ΔC_v/(r_v - 1)
    C_bank,off = 3ΔC_b/(r_b - 1), C_bank,on = 3ΔC_b r_b/(r_b - 1)
    C_buf = 3 % C_tot(f0),  C_wire = 5 % C_tot(f0)  (wiring and MIM bottom plates)

Tuning-range line: at the highest frequency (band 0, VCTRL high, all cells off) every fixed
capacitance must fit inside C_tot(f_hi), so the widest pair is

    C_pair(W_max) = C_tot(f_hi) - C_buf - C_wire - C_var,min - C_bank,off

with C_pair(W) a straight-line fit of the measured pair capacitance. Whatever the pair leaves is
made up by a fixed MIM ("padding" in plane.txt).

Excess gain, lowest band (VCTRL = 0.2 V, all cells on: most capacitance, least R_p), at f_lo for
tt and f_lo/(1 + s) for ss_hot (high capacitors shift the band down):

    EG = -G_pair(W, f) / (g_L(f) + g_var + g_bank)
    g_var = C_var,max · G_u/C_u,   g_bank = C_bank,on · G_on/C_on   (measured units at that corner and f)

Each EG line is the W where EG equals its budget (2.5 at tt, 1.8 at ss_hot; the limits are 2.0 and
1.5). EG rises with W, so the region lies above both lines.

Calibration on the gain bench. The model above reads high: it has no buffer input loss, no bias
resistors and only small-signal varactors (design review DR11 expected the row at ~0.6x such a plane;
the first plane put W = 85 um where the gain bench then read 1.16 at ss_hot, docs/failures.md). So
each corner's EG is the model times cal = EG(gain bench) / EG(model), both at one point of the
circuit (GAIN_BENCH in plane.py: the bench's figures typed in from `signoff sim signoff/resvane.toml
gain --corner tt|ss_hot`, schematic). The point was iterated: set the circuit to the plane's point,
run the gain bench there, re-run the plane, until the point stayed: 2.55 nH, W = 185 um, with
cal = 0.86 (tt) and 0.68 (ss_hot). I_T is the tail current that the top bench reads at tt (5.9 mA).

Leeson estimate (tt, f0 = 2.14 GHz, VCTRL = VDD/2, the bank code that holds f0, Δf = 1 MHz):

    R_p = 1/(g_L(f0) + g_var(VDD/2) + g_bank(k)),   Q_L = R_p / (ω0 L_d)
    V0 = min((2/π) I_T R_p, V_lim),   V_lim = 1.0 V differential peak
    i_n^2 = 4kT/R_p + s_pair(W) + s_tail/π^2
    L(Δf) = 10 log10( i_n^2 R_p^2 (f0 / (2 Q_L Δf))^2 / V0^2 )

s_pair is the measured PSD of (i_n1 - i_n2)/2 (≈ 4kTγ g_m/2), s_tail the tail's drain noise at 2 f0
(= 4kTγ g_m,tail with γ from `.noise`). V_lim: the tank common mode sits near the pair's V_GS
(0.7-0.9 V); each drain can swing about ±0.5 V before the pair enters deep triode at the bottom and
the tail loses headroom at the top, so the differential peak saturates near 1.0 V at 1.2 V. Below
that the swing is current-limited, (2/π) I_T R_p. This is an estimate, not a periodic noise
analysis: it uses small-signal noise at the operating point and no flicker upconversion.

## Limits of this first cut

- The pair's common mode is the small-signal one (V_GS at I_T/2); in oscillation it drops. The dotted
  line shows the width that leaves the tail 0.4 V at tt; the plane does not constrain on it.
- The band plan uses the spread that the tune bench measures (above), which includes the fixed
  MIM's capacitor corner on its share of the tank; the tune bench at the corners stays the check.
- The calibration and I_T are the first circuit's (schematic, 5.9 mA), which chose the point. The
  drawn core raised the tail to 1:78 (6.67 mA in oscillation at tt) for its excess gain at ss_hot.
  Recalibrated on the extracted core's gain bench (3.533 tt, 1.816 ss_hot) at 6.67 mA, the plane's
  lowest estimate in its region moves to 2.25 nH, W = 265 um (its Leeson estimate, white terms only,
  -121.4 dBc/Hz against this plane's -121.0 at 2.55 nH, 185 um): a point for a later redesign, not
  taken here.
- The varactor is characterised with its gate at 0.77 V (the tank level at tt); the level moves with
  the corner and in oscillation.
- The kit's MOS models have no gate resistance (rgatemod = 0), so the varactor Q (100-300) is high;
  the MIM model is lossless; the buffer's loss is not in the tank.
- The kit's res_generic_m5 model gives `tref = 30`, which ngspice ignores (reference 27 C); the
  ratio differs by well under 1 % from one at 30 C.
- Kvco (band 0) is computed from the tt-sized varactor with each corner's C-V curve; plane.txt
  gives it on 0.04 V steps and on the five control voltages of the specification.
