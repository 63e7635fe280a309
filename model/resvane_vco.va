// resvane_vco: behavioural model of the Resvane LC-VCO macro, for system (PLL) simulation.
//
// Pins, in the macro's order: VDD VSS EN IREF VCTRL B0 B1 OUTP OUTN (circuit/resvane_vco.spice).
// Compiled by OpenVAF (`openvaf model/resvane_vco.va -o resvane_vco.osdi`), loaded in ngspice with
// `pre_osdi resvane_vco.osdi` and instantiated as `N1 vdd vss en iref vctrl b0 b1 outp outn NAME`
// with `.model NAME resvane_vco ...`. The tuning coefficients come from model/fit.py, which fits
// transistor runs of the same corner (benches/model/model_bench.py). Defaults: the tuning
// coefficients, v_ref, vcm_drop and vpp_out are that bench's fit at tt (1.2 V, 27 C; vpp_out is the
// swing it measured into the divider, so behind r_out the model reads a few % lower into that load);
// the enable, supply and pushing defaults are the transistor runs' figures at tt (extracted core, the
// design centre, code 1, VCTRL = VDD/2; docs/datasheet.md names the runs): t90 the top bench's
// start-up time, t_off its turn-off time (EN falling to the tail current under 10 %), i_on and i_off
// its steady and disabled supply currents less the IREF pin's current (which the model adds on top),
// kvdd the pnoise bench's supply pushing; vth_ref and n_ref are assumed.
//
// Continuous time only, no events. Equations:
//   band weights   w0 = L((V(B0) - VDD/2)/v_bit),  w1 = L((V(B1) - VDD/2)/v_bit),
//                  L(u) = 1/(1 + exp(-u)), VDD = V(VDD, VSS), pins measured from VSS
//   tank           x = V(VCTRL) - v_mid;  per band code b = B0 + 2 B1 (more capacitance, lower f):
//                  s_b(x) = (f_ref/f)^2 = a0_b + a1_b x + a2_b x^2 + a3_b x^3   inside [x_lo, x_hi],
//                  continued along its tangent outside (C1), so a loop may overshoot the window;
//                  s = sum_b W_b s_b with W_0 = (1-w0)(1-w1), W_1 = w0(1-w1), W_2 = (1-w0)w1,
//                  W_3 = w0 w1 (the bank's capacitance adds, so s is mixed, not f)
//   frequency      f = f_ref/sqrt(max(s, s_min)) + kvdd (VDD - vdd_fit)
//   phase          phi (cycles) on an internal node: c_phi d(phi)/dt = c_phi f
//                  (phi = 0 at the operating point: there the node is held by a conductance)
//   enable         envelope e on an internal node: de/dt = (L((V(EN) - VDD/2)/v_en) - e)/tau,
//                  tau = t90/ln(10) while e rises, t_off/ln(10) while it falls (smooth blend)
//   output         v_d = e (vpp_out/2) tanh(k_out sin(2 pi phi))/tanh(k_out), differential;
//                  each output is VDD - e vcm_drop +- v_d/2 behind r_out
//   supply         I(VDD -> VSS) = (i_off + (i_on - i_off) e) L((VDD - vdd_min)/0.02)
//   reference      IREF: a square-law diode to VDD with a smooth (soft-plus) onset:
//                  I = i_ref (u/u_ref)^2, u = n_ref V_T ln(1 + exp((V(VDD,IREF) - vth_ref)/(n_ref V_T))),
//                  u_ref the same at V(VDD,IREF) = v_ref, so a 100 uA sink holds IREF at VDD - v_ref.

`include "constants.vams"
`include "disciplines.vams"

module resvane_vco(VDD, VSS, EN, IREF, VCTRL, B0, B1, OUTP, OUTN);
    inout VDD, VSS, EN, IREF, VCTRL, B0, B1, OUTP, OUTN;
    electrical VDD, VSS, EN, IREF, VCTRL, B0, B1, OUTP, OUTN;
    electrical phi;     // phase, in cycles (1 V = 1 cycle)
    electrical env;     // enable envelope, 0 (off) to 1 (running)

    // --- tuning curves (model/fit.py writes these; defaults: the model bench's fit at tt) ---
    parameter real f_ref = 2.14e9 from (0:inf);   // Hz, normalising frequency: s = (f_ref/f)^2
    parameter real vdd_fit = 1.2 from (0:inf);    // V, supply of the runs the curves were fitted at
    parameter real v_mid = 0.6;                   // V, VCTRL at x = 0 (the fit's VDD/2)
    parameter real x_lo = -0.4;                   // V, lower end of the fitted window in x (0.2 V - v_mid)
    parameter real x_hi = 0.4;                    // V, upper end of the fitted window (VDD - 0.2 V - v_mid)
    // Band code 0 (B1 = 0, B0 = 0): s_0(x) = b0_a0 + b0_a1 x + b0_a2 x^2 + b0_a3 x^3
    parameter real b0_a0 = 0.940389;              // 1, s at x = 0
    parameter real b0_a1 = -0.16187;              // 1/V, slope of s
    parameter real b0_a2 = 0.0328715;             // 1/V^2, second-order term of s
    parameter real b0_a3 = 0.0678574;             // 1/V^3, third-order term of s
    // Band code 1 (B1 = 0, B0 = 1), same terms
    parameter real b1_a0 = 0.992488;              // 1
    parameter real b1_a1 = -0.169785;             // 1/V
    parameter real b1_a2 = 0.0399591;             // 1/V^2
    parameter real b1_a3 = 0.0877312;             // 1/V^3
    // Band code 2 (B1 = 1, B0 = 0)
    parameter real b2_a0 = 1.04412;               // 1
    parameter real b2_a1 = -0.177716;             // 1/V
    parameter real b2_a2 = 0.0485392;             // 1/V^2
    parameter real b2_a3 = 0.110659;              // 1/V^3
    // Band code 3 (B1 = 1, B0 = 1)
    parameter real b3_a0 = 1.0973;                // 1
    parameter real b3_a1 = -0.18469;              // 1/V
    parameter real b3_a2 = 0.057145;              // 1/V^2
    parameter real b3_a3 = 0.132183;              // 1/V^3
    parameter real s_min = 0.25 from (0:inf);     // 1, floor of s far outside the window (f <= f_ref/sqrt(s_min))
    parameter real kvdd = -94.6e6;                // Hz/V, supply pushing about vdd_fit (0: none)
    parameter real v_bit = 0.03 from (0:inf);     // V, width of the logistic that decodes B0 and B1

    // --- enable, supply and reference ---
    parameter real v_en = 0.03 from (0:inf);      // V, width of the logistic that decodes EN
    parameter real t90 = 23.7e-9 from (0:inf);    // s, enable edge to 90 % of the output amplitude
    parameter real t_off = 8.2e-9 from (0:inf);   // s, disable edge to 10 % of the output amplitude
    parameter real i_on = 7.48e-3 from [0:inf);   // A, VDD to VSS while running (IREF's current comes on top)
    parameter real i_off = 0.3e-6 from [0:inf);   // A, VDD to VSS while disabled (IREF's current comes on top)
    parameter real vdd_min = 0.5 from [0:inf);    // V, supply below which the macro draws no current
    parameter real i_ref = 100e-6 from (0:inf);   // A, reference current at which V(VDD, IREF) = v_ref
    parameter real v_ref = 0.764 from (0:inf);    // V, VDD - V(IREF) at i_ref
    parameter real vth_ref = 0.45 from (0:inf);   // V, onset of the reference diode's square law (assumed)
    parameter real n_ref = 1.5 from (0:inf);      // 1, sub-threshold slope factor of that onset (assumed)

    // --- output buffer ---
    parameter real vcm_drop = 0.169 from [0:inf); // V, output common mode below VDD while running
    parameter real vpp_out = 0.831 from [0:inf);  // V, differential peak-to-peak OUTP - OUTN behind r_out while running
    parameter real k_out = 1.5 from (0:inf);      // 1, limiting of the output: tanh(k sin)/tanh(k)
    parameter real r_out = 500.0 from (0:inf);    // ohm, output resistance of each of OUTP, OUTN (the CML load)

    // Numerical scales of the internal nodes (they set only the size of their currents).
    localparam real c_phi = 1e-12;                  // F per cycle on phi: c_phi f is about 2 mA
    localparam real g_phi = 1e-3;                   // S, holds phi at 0 in the operating point
    localparam real c_env = 1e-12;                  // F on env

    real vdd, w0, w1, x, s0, s1, s2, s3, s, f, target, rising, tau, vd, sup, u, u_ref, vt;

    // s_b continued along its tangent outside [x_lo, x_hi]: with xc = x clipped to the window,
    // s = P(xc) + P'(xc) (x - xc).
    analog function real scurve;
        input x, lo, hi, a0, a1, a2, a3;
        real x, lo, hi, a0, a1, a2, a3, xc;
        begin
            xc = min(max(x, lo), hi);
            scurve = a0 + xc*(a1 + xc*(a2 + xc*a3)) + (a1 + xc*(2*a2 + 3*xc*a3))*(x - xc);
        end
    endfunction

    analog function real logistic;
        input u;
        real u;
        begin
            logistic = 1/(1 + exp(-max(min(u, 60), -60)));
        end
    endfunction

    // ln(1 + exp(u)), without overflow.
    analog function real softplus;
        input u;
        real u;
        begin
            softplus = (u > 30) ? u : ln(1 + exp(u));
        end
    endfunction

    analog begin
        vdd = V(VDD, VSS);
        vt = $vt;

        // Band code and tuning.
        w0 = logistic((V(B0, VSS) - 0.5*vdd)/v_bit);
        w1 = logistic((V(B1, VSS) - 0.5*vdd)/v_bit);
        x = V(VCTRL, VSS) - v_mid;
        s0 = scurve(x, x_lo, x_hi, b0_a0, b0_a1, b0_a2, b0_a3);
        s1 = scurve(x, x_lo, x_hi, b1_a0, b1_a1, b1_a2, b1_a3);
        s2 = scurve(x, x_lo, x_hi, b2_a0, b2_a1, b2_a2, b2_a3);
        s3 = scurve(x, x_lo, x_hi, b3_a0, b3_a1, b3_a2, b3_a3);
        s = (1 - w0)*(1 - w1)*s0 + w0*(1 - w1)*s1 + (1 - w0)*w1*s2 + w0*w1*s3;
        s = 0.5*(s + s_min + sqrt((s - s_min)*(s - s_min) + 1e-8));   // smooth max(s, s_min)
        f = f_ref/sqrt(s) + kvdd*(vdd - vdd_fit);

        // Phase: integrates f; held at 0 in an operating point (ngspice flags the operating point of
        // a transient as a transient at time 0, hence the second test).
        if (analysis("static") || $abstime <= 0)
            I(phi) <+ g_phi*V(phi);
        else
            I(phi) <+ c_phi*ddt(V(phi)) - c_phi*f;

        // Enable envelope: first order towards the decoded EN, time constant by direction.
        target = logistic((V(EN, VSS) - 0.5*vdd)/v_en);
        rising = logistic((target - V(env))/0.01);
        tau = (rising*t90 + (1 - rising)*t_off)/ln(10);
        I(env) <+ c_env*ddt(V(env)) + c_env*(V(env) - target)/tau;

        // Output: bounded function of the phase at the buffer's level, behind r_out.
        vd = V(env)*0.5*vpp_out*tanh(k_out*sin(`M_TWO_PI*V(phi)))/tanh(k_out);
        I(OUTP, VDD) <+ (V(OUTP, VDD) + V(env)*vcm_drop - 0.5*vd)/r_out;
        I(OUTN, VDD) <+ (V(OUTN, VDD) + V(env)*vcm_drop + 0.5*vd)/r_out;

        // Supply current and the reference pin.
        sup = logistic((vdd - vdd_min)/0.02);
        I(VDD, VSS) <+ (i_off + (i_on - i_off)*V(env))*sup;
        u = n_ref*vt*softplus((V(VDD, IREF) - vth_ref)/(n_ref*vt));
        u_ref = n_ref*vt*softplus((v_ref - vth_ref)/(n_ref*vt));
        I(VDD, IREF) <+ i_ref*(u/u_ref)*(u/u_ref);
    end
endmodule
