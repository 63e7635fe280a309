# Post scripts of Resvane's benches

Each transistor bench (a plain ngspice deck) writes its waveforms or small tables into its run
folder; its post script reads them and prints one figure a line, `name = number`. A figure that
cannot be determined is not printed: a line starting with `# ` says why. Missing, empty, garbled
or unparsable input exits non-zero with the message on stderr, and then nothing goes to stdout.

    python3 post/NAME.py            # from the project root
    env: SIGNOFF_DIR (run folder), SIGNOFF_VDD (V), SIGNOFF_TEMP (C), SIGNOFF_CORNER
    args: --dir DIR, --vdd V, --temp T override them

| Script | Reads | Prints |
|---|---|---|
| `top.py` | `top.dat`: time en tank divin divout ivdd vdd vddc vssc itail iiref (vdd the macro's VDD pin, vddc and vssc the core's own supply nodes); `topv.dat`: time and every net of the core's MOS devices, vdd and vss among them as the core's own nodes (device list read from `circuit/`) | fosc_ghz, tank_mvpp, div_in_mvpp (only while divout runs at fosc/2 within 1 %), t90_ns (only when the run ends settled: envelope within ±2 % over the last 30 ns and ≥ 200 mVpp), i90_ns, power_mw, supply_drop_mv (the VDD wiring's drop plus the VSS wiring's rise, not printed if either is negative), i_tail_ma, i_ref_ma, i_buf_ma, iref_on_v, idd_off_ua, the largest device voltages of each block (vgs/vgd/vgb/vds_max_<block>_v, vmax_<block>_v, vmax_v); with EN falling again (toff > 0): toff_ns, idd_dis_ua; a power-up (tramp > 0, read from `$SIGNOFF_TRAMP` or `--tramp`) reads `top.dat` and `topref.dat` (time tank of the steady reference run) and prints only tank_ref_mvpp, t90_pu_ns (from the enable edge until the envelope stays at or above 90 % of the reference's settled amplitude) and pu_end_pct |
| `tune.py` | `tune_b{0..3}_v{0..4}.dat`: time tank | f_b{B}_v{K}_ghz, swing_b{B}_v{K}_mvpp, cover_mhz, kvco_mhz_v, swing_mvpp |
| `gain.py` | `gain_b{0..3}_v{0..2}.dat`: frequency zm_re zm_im zp_re zp_im | eg_b{B}_v{K}, fres_b{B}_v{K}_ghz, excess_gain |
| `pnoise_ingredients.py` | `pn_tran{0,p,n,vp,vn,dp,dn,cp,cn}.dat`, `pn_paircm.txt`, `pn_ac.dat`, `pn_npair.dat`, `pn_ntail.dat`, `pn_nvctrl.dat` | writes `pnoise.txt` (f0, swing, R_p, Q, densities, FM terms of the centre tap, VCTRL and the pair's common mode); prints them as pni_*, and the pushing push_i_mhz_ma, push_vdd_mhz_v |
| `pnoise.py` | `pnoise.txt`: `name = value` lines | pn1m_est_dbc and each term (an estimate from .noise densities) |
| `div2.py` | `div2_{1.5e9,2.14e9,3.0e9}.dat`: time en vi vq ivddd ckin iiref (vi = IP - IN, vq = QP - QN, ckin = CKP - CKN at the pins, ivddd drawn from VDDD, iiref into IREF); `div2v.dat`: time and every net of the block's MOS devices at 2.14 GHz (device list read from `circuit/resvane_div2.spice`) | clk_pin_{1g5,2g14,3g0}_mvpp, div_{1g5,2g14,3g0} (1 when every period of I and Q in the last 10 ns is within 1 % of 2/f_in, else 0); at 2.14 GHz, while dividing: swing_i_mvpp, swing_q_mvpp, swing_mvpp (the smaller), phase_q_deg (lag of Q behind I), quad_err_deg, t_div_ns (EN to the end of the first period after which all stay within 1 %, the later of I and Q), i_supply_ma; and iref_v, iref_ua, vgs/vgd/vgb/vds_max_v, vmax_v (a comment names the device and the terminals) |
| `model_loop.py` | `model_loop.dat` of the model's example loop (`make model-loop`, not a sign-off bench) | vctrl_final_v, f_lock_ghz, f_err_ppm, locked, lock_time_ns (model, not transistors) |

The `.dat` files are ngspice `wrdata` output with `set wr_singlescale` and `set wr_vecnames`: a
header of vector names, then rows of floats; columns are found by name, and a complex vector
written under one name twice is read as one complex column. In a deck, for example:

    set wr_singlescale
    set wr_vecnames
    let tank = v(tp) - v(tn)
    wrdata top.dat en tank divin divout ivdd vdd

The measurements and their equations are in `resvane_meas.py`; the tests are
`tests/test_post_*.py` (`python3 -m pytest -q tests`).
