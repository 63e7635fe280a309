"""post/top.py on synthetic top.dat and topv.dat files with known answers (non-uniform time
steps)."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

import resvane_meas as rm

ROOT = Path(__file__).resolve().parents[1]
CIRCUIT = ROOT / "circuit"
CASE_CIRCUIT = ROOT / "tests" / "cases" / "top_circuit"  # a made-up core of two blocks
F0 = 2.14e9
T_END = 150e-9
T_EN = 5e-9  # en ramps 0 -> VDD over 4..6 ns: crosses VDD/2 at 5 ns
VDD = 1.2
A0 = 0.6  # differential peak: 1200 mVpp
TAU = 4e-9
IDD_OFF = 101.5e-6  # supply current before the enable edge
IREF_ON = 0.27  # mean IREF pin voltage in the window
TOPV_SPAN = 32e-9  # topv.dat covers the last 32 ns, as the deck writes it
VDD_DROP, VSS_RISE = 3e-3, 5e-3  # the macro's supply wiring: pins to the core's own nodes


def _device_nets(circuit=CIRCUIT):
    return sorted({d[k] for d in rm.mos_devices(circuit) for k in rm.TERMINALS})


def _default_volts(t, nets):
    """Every net at 0.6 V but VSS and IREF. VSS is at VSS_RISE; IREF is 0.27 V with a 1 GHz
    ripple (whole periods in the window), and 0.5 V before the window (in topv.dat, which starts
    2 ns earlier)."""
    out = {n: np.full(t.size, 0.6) for n in nets}
    if "vss" in out:
        out["vss"] = np.full(t.size, VSS_RISE)
    if "iref" in out:
        out["iref"] = np.where(t < T_END - 30e-9, 0.5,
                               IREF_ON + 0.01 * np.sin(2 * math.pi * 1e9 * t))
    return out


def write_topv(path, write_wrdata, time_scale, volts=None, circuit=CIRCUIT, drop=None,
               span=TOPV_SPAN, t_end=T_END):
    """topv.dat over the last `span` of the run (2 ps mean step): volts(t) -> {net: array}."""
    t = time_scale(t_end, 2e-12, seed=13)
    t = t[t >= t_end - span]
    cols = {"time": t}
    cols.update((volts or (lambda t: _default_volts(t, _device_nets(circuit))))(t))
    if drop:
        del cols[drop]
    return write_wrdata(path / "topv.dat", cols)


def _steady(t):
    return np.ones_like(t)


def _rise(t):
    return np.where(t > T_EN, 1.0 - np.exp(-(t - T_EN) / TAU), 0.0)


def write_top(path, write_wrdata, time_scale, envelope=_rise, amp=A0, divout="half",
              ivdd=None, vdd_pin=1.19, noise=1e-6, order=None, drop=None, step=5e-12,
              itail=None, iiref=None, vddc=None, vssc=None, topv=True):
    t = time_scale(T_END, step, seed=7)
    rng = np.random.default_rng(3)
    ph = 2 * math.pi * F0 * t + 0.3
    cols = {
        "time": t,
        "en": VDD * np.clip((t - 4e-9) / 2e-9, 0.0, 1.0),
        "tank": amp * envelope(t) * np.sin(ph) + noise * rng.standard_normal(t.size),
        "divin": 0.3 * np.sin(ph + 0.5),
    }
    if divout == "half":
        cols["divout"] = 0.4 * np.tanh(4 * np.sin(ph / 2 + 0.1))
    elif divout == "third":
        cols["divout"] = 0.4 * np.tanh(4 * np.sin(ph / 3 + 0.1))
    elif divout == "stuck":
        cols["divout"] = np.full(t.size, 0.35)
    elif divout == "zero":
        cols["divout"] = np.zeros(t.size)
    # disabled (IDD_OFF, flat) before the enable edge; 6.5 mA mean with ripple after it
    cols["ivdd"] = (np.where(t < T_EN, IDD_OFF, 6.5e-3 + 4e-3 * np.sin(ph + 1.0)
                             + 1e-3 * np.sin(2 * ph)) if ivdd is None else ivdd(t, ph))
    cols["vdd"] = np.full(t.size, vdd_pin)
    # the core's own supply nodes: 3 mV below the VDD pin and 5 mV above ground on average
    cols["vddc"] = (vdd_pin - VDD_DROP + 2e-3 * np.sin(ph) if vddc is None else vddc(t, ph))
    cols["vssc"] = (VSS_RISE + 2e-3 * np.cos(2 * ph) if vssc is None else vssc(t, ph))
    cols["itail"] = (5.9e-3 * _rise(t) + 1e-3 * np.sin(2 * ph)) if itail is None else itail(t, ph)
    cols["iiref"] = (np.full(t.size, 1e-4) + 2e-6 * np.sin(ph)) if iiref is None else iiref(t, ph)
    if drop:
        del cols[drop]
    if order:
        cols = {k: cols[k] for k in order}
    if topv:
        write_topv(path, write_wrdata, time_scale)
    return write_wrdata(path / "top.dat", cols)


def test_settled_start_gives_every_figure(tmp_path, write_wrdata, time_scale, run_post):
    write_top(tmp_path, write_wrdata, time_scale)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["fosc_ghz"] == pytest.approx(2.14, rel=1e-5)
    assert r.fig["tank_mvpp"] == pytest.approx(1200.0, rel=1e-3)
    assert r.fig["div_in_mvpp"] == pytest.approx(600.0, rel=1e-3)
    # exponential rise A0 (1 - exp(-t/tau)) from the enable edge: 90 % at tau ln 10
    assert r.fig["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9, rel=0.01)
    # mean of ivdd over whole cycles is 6.5 mA exactly; the vdd column (1.19 V) is used
    assert r.fig["power_mw"] == pytest.approx(1.19 * 6.5, rel=5e-4)
    assert r.fig["supply_drop_mv"] == pytest.approx(8.0, rel=1e-3)
    assert r.fig["iref_on_v"] == pytest.approx(IREF_ON, rel=1e-4)
    assert r.fig["idd_off_ua"] == pytest.approx(IDD_OFF * 1e6, rel=1e-6)
    for block in ("pair", "tail", "var", "bank", "buf"):
        assert f"vmax_{block}_v" in r.fig
    assert "vmax_v" in r.fig
    # EN never falls: no turn-off figures
    assert "toff_ns" not in r.fig and "idd_dis_ua" not in r.fig


def test_columns_found_by_name(tmp_path, write_wrdata, time_scale, run_post):
    order = ["time", "vssc", "iiref", "vdd", "itail", "ivdd", "divout", "vddc", "divin", "tank",
             "en"]
    write_top(tmp_path, write_wrdata, time_scale, order=order)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["fosc_ghz"] == pytest.approx(2.14, rel=1e-5)
    assert r.fig["div_in_mvpp"] == pytest.approx(600.0, rel=1e-3)
    assert r.fig["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9, rel=0.01)


def test_t90_from_the_enable_edge_at_half_vdd(tmp_path, write_wrdata, time_scale, run_post):
    # At --vdd 2.0 the edge is read at 1.0 V on the 4..6 ns ramp to 1.2 V: at 4 + 2/1.2 ns,
    # 2/3 ns after the 5 ns edge, so t90 comes out 2/3 ns shorter
    write_top(tmp_path, write_wrdata, time_scale)
    r = run_post("top", tmp_path, "--vdd", 2.0, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9 - 2 / 3, rel=0.01)


def test_longer_rise_gives_longer_t90(tmp_path, write_wrdata, time_scale, run_post):
    tau = 9e-9
    env = lambda t: np.where(t > T_EN, 1.0 - np.exp(-(t - T_EN) / tau), 0.0)  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, envelope=env)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["t90_ns"] == pytest.approx(tau * math.log(10) * 1e9, rel=0.01)


def test_decaying_ring_gives_no_t90(tmp_path, write_wrdata, time_scale, run_post):
    # a kick that dies away: 1.2 Vpp at the edge, decaying with 20 ns
    env = lambda t: np.where(t > T_EN, np.exp(-(t - T_EN) / 20e-9), 0.0)  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, envelope=env)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "t90_ns" not in r.fig
    assert any(n.startswith("# t90_ns:") for n in r.notes)


def test_slow_decay_above_the_floor_gives_no_t90(tmp_path, write_wrdata, time_scale, run_post):
    # decays with 300 ns: still 3.6 Vpp at the end, but 10 % down over the last 30 ns
    env = lambda t: np.where(t > T_EN, 3 * np.exp(-(t - T_EN) / 300e-9), 0.0)  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, envelope=env)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "t90_ns" not in r.fig
    assert "fosc_ghz" in r.fig


def test_growing_ramp_gives_no_t90(tmp_path, write_wrdata, time_scale, run_post):
    env = lambda t: np.clip((t - T_EN) / (T_END - T_EN), 0.0, 1.0)  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, envelope=env)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "t90_ns" not in r.fig
    assert "fosc_ghz" in r.fig  # it oscillates, it just has not settled


def test_held_off_tail_gives_nothing_but_the_noise_swing(tmp_path, write_wrdata, time_scale,
                                                         run_post):
    # the tank never starts: noise-floor ripple only
    write_top(tmp_path, write_wrdata, time_scale, envelope=lambda t: 0 * t, noise=1e-4)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    for name in ("t90_ns", "fosc_ghz", "div_in_mvpp", "power_mw", "supply_drop_mv"):
        assert name not in r.fig
    assert r.fig.get("tank_mvpp", 0.0) < 5.0


def test_small_steady_ripple_is_under_the_floor(tmp_path, write_wrdata, time_scale, run_post):
    # settled to within 2 %, but 20 mVpp: under the 200 mVpp floor
    write_top(tmp_path, write_wrdata, time_scale, envelope=_steady, amp=0.01)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "t90_ns" not in r.fig
    assert "fosc_ghz" not in r.fig
    assert r.fig["tank_mvpp"] == pytest.approx(20.0, rel=0.01)
    # the floor is an option: lowered under the swing, the figures come back
    r = run_post("top", tmp_path, "--floor-mvpp", 10, vdd=VDD)
    assert "fosc_ghz" in r.fig
    assert "t90_ns" not in r.fig  # tank was already at 90 % at the enable edge


def test_settled_under_the_floor_gives_no_t90(tmp_path, write_wrdata, time_scale, run_post):
    # rises and settles like the good case, but to 100 mVpp, under the 200 mVpp floor
    write_top(tmp_path, write_wrdata, time_scale, amp=0.05)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "t90_ns" not in r.fig
    assert r.fig["tank_mvpp"] == pytest.approx(100.0, rel=2e-3)
    r = run_post("top", tmp_path, "--floor-mvpp", 90, vdd=VDD)
    assert r.fig["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9, rel=0.01)


@pytest.mark.parametrize("divout", ["third", "stuck", "zero"])
def test_div_in_only_while_dividing_by_two(tmp_path, write_wrdata, time_scale, run_post, divout):
    write_top(tmp_path, write_wrdata, time_scale, divout=divout)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "div_in_mvpp" not in r.fig
    assert any(n.startswith("# div_in_mvpp:") for n in r.notes)
    assert r.fig["fosc_ghz"] == pytest.approx(2.14, rel=1e-5)


def test_power_known_mean(tmp_path, write_wrdata, time_scale, run_post):
    # 3 mA mean, a 5 mA ripple at fosc (which a window not of whole cycles would catch) and one
    # at 3 fosc
    cur = lambda t, ph: 3e-3 + 5e-3 * np.cos(ph) + 2e-3 * np.sin(3 * ph)  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, ivdd=cur, vdd_pin=1.2)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["power_mw"] == pytest.approx(3.6, rel=5e-4)


def test_power_with_wrong_sign_is_not_printed(tmp_path, write_wrdata, time_scale, run_post):
    cur = lambda t, ph: -6e-3 + 0 * t  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, ivdd=cur)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "power_mw" not in r.fig


def test_supply_drop_known(tmp_path, write_wrdata, time_scale, run_post):
    # VDD pin at 1.19 V; the core's VDD 3 mV below it on average and the core's VSS 5 mV above
    # ground, each with a 10 mV ripple at fosc (which a window not of whole cycles would catch)
    # and one at 2 fosc: 3 + 5 = 8 mV
    write_top(tmp_path, write_wrdata, time_scale,
              vddc=lambda t, ph: 1.19 - 3e-3 + 10e-3 * np.sin(ph + 0.7) + 3e-3 * np.cos(2 * ph),
              vssc=lambda t, ph: 5e-3 + 10e-3 * np.cos(ph) + 2e-3 * np.sin(2 * ph))
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["supply_drop_mv"] == pytest.approx(8.0, rel=5e-4)


def test_supply_drop_terms_are_not_swapped(tmp_path, write_wrdata, time_scale, run_post):
    # a VDD drop of 7 mV and a VSS rise of 1 mV: a sign slip on either term gives -6 or 6 mV
    write_top(tmp_path, write_wrdata, time_scale,
              vddc=lambda t, ph: 1.19 - 7e-3 + 0 * t, vssc=lambda t, ph: 1e-3 + 0 * t)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["supply_drop_mv"] == pytest.approx(8.0, rel=1e-6)


@pytest.mark.parametrize("term", ["vdd", "vss"])
def test_negative_supply_drop_is_not_printed(tmp_path, write_wrdata, time_scale, run_post, term):
    # the core's VDD 3 mV above the pin, or its VSS 2 mV below ground, the other term normal
    # (a sum of 7 mV or 1 mV): a probe or sign error, not a figure
    if term == "vdd":
        nodes = {"vddc": lambda t, ph: 1.19 + 3e-3 + 0 * t}
    else:
        nodes = {"vssc": lambda t, ph: -2e-3 + 0 * t}
    write_top(tmp_path, write_wrdata, time_scale, **nodes)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "supply_drop_mv" not in r.fig
    assert any(n.startswith("# supply_drop_mv:") for n in r.notes)
    assert "power_mw" in r.fig


def test_window_option(tmp_path, write_wrdata, time_scale, run_post):
    # frequency steps from 2.00 to 2.14 GHz at 100 ns: a 30 ns window sees 2.14 GHz; an 80 ns
    # window sees 30 ns at 2.00 and 50 ns at 2.14 GHz, (30 * 2.00 + 50 * 2.14)/80 cycles per ns
    t = time_scale(T_END, 5e-12, seed=5)
    f = np.where(t < 100e-9, 2.0e9, 2.14e9)
    ph = 2 * math.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    write_wrdata(tmp_path / "top.dat", {
        "time": t, "en": VDD * (t > 5e-9), "tank": 0.6 * np.sin(ph),
        "divin": 0.3 * np.sin(ph), "divout": 0.4 * np.sin(ph / 2),
        "ivdd": np.full(t.size, 5e-3), "vdd": np.full(t.size, 1.2),
        "vddc": np.full(t.size, 1.197), "vssc": np.full(t.size, 5e-3),
        "itail": np.full(t.size, 4e-3), "iiref": np.full(t.size, 1e-4)})
    write_topv(tmp_path, write_wrdata, time_scale, span=T_END)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.fig["fosc_ghz"] == pytest.approx(2.14, rel=1e-4)
    r = run_post("top", tmp_path, "--window-ns", 80, vdd=VDD)
    assert r.fig["fosc_ghz"] == pytest.approx((30 * 2.0 + 50 * 2.14) / 80, rel=1e-3)


@pytest.mark.parametrize("fault", ["missing", "empty", "header_only", "garbled", "short_row",
                                   "no_header", "no_divout", "nan", "short_run", "no_itail",
                                   "no_iiref", "no_vddc", "no_vssc"])
def test_bad_input_fails(tmp_path, write_wrdata, time_scale, run_post, fault):
    if fault != "missing":
        write_top(tmp_path, write_wrdata, time_scale, step=10e-12,
                  drop={"no_divout": "divout", "no_itail": "itail", "no_iiref": "iiref",
                        "no_vddc": "vddc", "no_vssc": "vssc"}.get(fault))
    p = tmp_path / "top.dat"
    lines = p.read_text().splitlines(keepends=True) if p.exists() else []
    if fault == "empty":
        p.write_text("")
    elif fault == "header_only":
        p.write_text(lines[0])
    elif fault == "garbled":
        lines[5000] = lines[5000].replace("e", "x", 1)  # one 'e' of 1.0e-08 -> 1.0x-08
        p.write_text("".join(lines))
    elif fault == "short_row":
        lines[7000] = " ".join(lines[7000].split()[:-1]) + "\n"
        p.write_text("".join(lines))
    elif fault == "no_header":
        p.write_text("".join(lines[1:]))
    elif fault == "nan":
        lines[9000] = lines[9000].replace(lines[9000].split()[2], "nan", 1)
        p.write_text("".join(lines))
    elif fault == "short_run":
        p.write_text("".join(lines[:1000]))  # about 10 ns, shorter than the window
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc != 0
    assert "error" in r.stderr
    assert r.stdout == ""  # no figure from a run that failed
    if fault in ("no_vddc", "no_vssc"):
        assert f"missing column(s) {fault[3:]};" in r.stderr


def test_no_run_folder_or_supply_fails(tmp_path, write_wrdata, time_scale, run_post):
    write_top(tmp_path, write_wrdata, time_scale)
    assert run_post("top", None, vdd=VDD).rc != 0
    assert run_post("top", tmp_path, vdd=None).rc != 0
    r = run_post("top", None, "--dir", tmp_path, "--vdd", VDD, vdd=None)
    assert r.rc == 0, r.stderr
    assert "fosc_ghz" in r.fig


def _ramp_current(t, ph):
    # 6.5 mA reached by a linear 10 ns ramp from the 5 ns edge, with a 4 mA ripple at 2 GHz that a
    # 1 ns running mean removes exactly (two whole periods)
    return 6.5e-3 * np.clip((t - T_EN) / 10e-9, 0.0, 1.0) + 4e-3 * np.sin(2 * math.pi * 2e9 * t)


def test_i90_known_ramp(tmp_path, write_wrdata, time_scale, run_post):
    # the 1 ns running mean of a linear ramp lags it by 0.5 ns: 90 % at 9 + 0.5 ns after the edge
    write_top(tmp_path, write_wrdata, time_scale, itail=_ramp_current)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["i90_ns"] == pytest.approx(9.5, abs=0.05)


def test_i90_slower_ramp_reads_longer(tmp_path, write_wrdata, time_scale, run_post):
    cur = lambda t, ph: 6.5e-3 * np.clip((t - T_EN) / 20e-9, 0.0, 1.0)  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, itail=cur)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.fig["i90_ns"] == pytest.approx(18.5, abs=0.05)


def test_i90_falling_current_gives_nothing(tmp_path, write_wrdata, time_scale, run_post):
    # a current that falls after the edge (sign or edge swapped) was at 90 % from the start
    cur = lambda t, ph: 6.5e-3 * (2.0 - np.clip((t - T_EN) / 10e-9, 0.0, 1.0))  # noqa: E731
    write_top(tmp_path, write_wrdata, time_scale, itail=cur)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "i90_ns" not in r.fig
    assert any(n.startswith("# i90_ns:") for n in r.notes)


def test_t90_and_i90_from_the_last_enable_edge(tmp_path, write_wrdata, time_scale, run_post):
    # EN high at 5 ns, low from 40 to 70 ns, high again: the tank and the current restart at the
    # second edge (70 ns), and both times are read from it
    t2 = 70e-9
    t = time_scale(T_END, 5e-12, seed=11)
    ph = 2 * math.pi * F0 * t
    env = np.where(t > t2, 1.0 - np.exp(-(t - t2) / TAU), 0.0)
    en = VDD * (((t > 5e-9) & (t < 40e-9)) | (t > t2))
    write_wrdata(tmp_path / "top.dat", {
        "time": t, "en": en, "tank": A0 * env * np.sin(ph), "divin": 0.3 * np.sin(ph),
        "divout": 0.4 * np.tanh(4 * np.sin(ph / 2)),
        "ivdd": np.full(t.size, 7e-3), "vdd": np.full(t.size, 1.2),
        "vddc": np.full(t.size, 1.197), "vssc": np.full(t.size, 5e-3),
        "itail": 6.5e-3 * np.clip((t - t2) / 10e-9, 0.0, 1.0), "iiref": np.full(t.size, 1e-4)})
    write_topv(tmp_path, write_wrdata, time_scale)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9, rel=0.01)
    assert r.fig["i90_ns"] == pytest.approx(9.5, abs=0.05)


# ---------------------------------------------------------------------------------------------
# Device voltages (topv.dat): the made-up core of tests/cases/top_circuit
# ---------------------------------------------------------------------------------------------

F_V = 2.0e9  # the device-voltage waveforms' frequency


def _case_volts(a=0.5, bias=0.5, vss=0.0):
    """Nets of the made-up core. Pair: tp = 0.6 + a s, tn = 0.5 - 0.8 a s (s = sin); buffer:
    out = 0.9 - 0.2 s, its gate g = 1.2 + 0.375 s, cs = 0.3, the core net nb = bias, vdd = 1.2,
    the core's own vss = vss. A 2.5 V spike on tp at 119 ns lies in topv.dat but before the 30 ns
    window."""
    def volts(t):
        s = np.sin(2 * math.pi * F_V * t)
        tp = 0.6 + a * s + np.where((t > 119e-9) & (t < 119.05e-9), 2.5, 0.0)
        return {"tp": tp, "tn": 0.5 - 0.8 * a * s, "vdd": np.full(t.size, 1.2),
                "vss": np.full(t.size, vss),
                "out": 0.9 - 0.2 * s, "xbuf_g": 1.2 + 0.375 * s,
                "xbuf_cs": np.full(t.size, 0.3), "nb": np.full(t.size, bias),
                "iref": np.full(t.size, IREF_ON)}
    return volts


def _case_run(tmp_path, write_wrdata, time_scale, run_post, volts, drop=None):
    write_top(tmp_path, write_wrdata, time_scale, topv=False)
    write_topv(tmp_path, write_wrdata, time_scale, volts=volts, drop=drop)
    return run_post("top", tmp_path, "--circuit", CASE_CIRCUIT, vdd=VDD)


def _pair_expected(a, vss):
    # XM1 (d tp, g tn, s b vss): |V_GS| = |V_GB| = max|tn - vss| = 0.5 - vss + 0.8a,
    # |V_DS| = max|tp - vss| = 0.6 - vss + a; XM2 (d tn, g tp) the other way round; both
    # |V_GD| = max|tn - tp| = 0.1 + 1.8a
    return {"vgs": 0.6 - vss + a, "vgd": 0.1 + 1.8 * a, "vgb": 0.6 - vss + a,
            "vds": 0.6 - vss + a}


def _buf_expected(bias, vss):
    # XM1 (d out, g g, s cs, b vss): V_GS 1.575 - 0.3, V_GD max|0.3 + 0.575 s|, V_GB 1.575 - vss,
    # V_DS 1.1 - 0.3; XMT (d cs, g nb, s b vss): V_GS = V_GB = bias - vss, V_GD |bias - 0.3|,
    # V_DS 0.3 - vss; XP1 (d out, g s b vdd): V_GD = V_DS = 1.2 - 0.7
    return {"vgs": max(1.275, bias - vss), "vgd": max(0.875, abs(bias - 0.3), 0.5),
            "vgb": max(1.575, bias) - vss, "vds": 0.8}


@pytest.mark.parametrize("a,bias,vss", [(0.5, 0.5, 0.0), (1.2, 0.5, 0.0), (0.5, 1.5, 0.0),
                                        (0.5, 1.5, 0.1), (1.2, 0.5, 0.1)])
def test_device_voltages_known(tmp_path, write_wrdata, time_scale, run_post, a, bias, vss):
    # (0.5, 0.5): the buffer is the worst block and XM1 its worst V_GS; (1.2, 0.5): the pair is
    # the worst block; (0.5, 1.5): XMT's V_GS (and V_GD) exceed XM1's. The core's VSS at 0.1 V
    # lowers XMT's V_GS from 1.5 to 1.4 V and the pair's V_GS, V_GB and V_DS by 0.1 V
    r = _case_run(tmp_path, write_wrdata, time_scale, run_post, _case_volts(a, bias, vss))
    assert r.rc == 0, r.stderr
    expected = {"pair": _pair_expected(a, vss), "buf": _buf_expected(bias, vss)}
    for block, terms in expected.items():
        for key, val in terms.items():
            assert r.fig[f"{key}_max_{block}_v"] == pytest.approx(val, rel=1e-3), (block, key)
        assert r.fig[f"vmax_{block}_v"] == pytest.approx(max(terms.values()), rel=1e-3)
    worst = max(max(t.values()) for t in expected.values())
    assert r.fig["vmax_v"] == pytest.approx(worst, rel=1e-3)
    assert {n for n in r.fig if n.startswith("vmax_")} == {"vmax_pair_v", "vmax_buf_v", "vmax_v"}
    assert r.fig["iref_on_v"] == pytest.approx(IREF_ON, rel=1e-9)


def test_device_voltages_name_the_worst_device(tmp_path, write_wrdata, time_scale, run_post):
    r = _case_run(tmp_path, write_wrdata, time_scale, run_post, _case_volts(1.2, 0.5))
    assert "# vmax_pair_v: |VGD| of XM1" in r.notes
    assert "# vmax_buf_v: |VGB| of XM1" in r.notes
    assert "# vmax_v: |VGD| of XM1 in pair" in r.notes


def test_device_voltages_on_the_project_circuit(tmp_path, write_wrdata, time_scale, run_post):
    # every net at 0 V but the buffer's gate GP at 1.8 V: its XM1 sees 1.8 V on V_GS, V_GD and
    # V_GB; every other block sees nothing
    def volts(t):
        out = {n: np.zeros(t.size) for n in _device_nets()}
        out["xbuf_gp"] = np.full(t.size, 1.8)
        return out
    write_top(tmp_path, write_wrdata, time_scale, topv=False)
    write_topv(tmp_path, write_wrdata, time_scale, volts=volts)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    for key in ("vgs", "vgd", "vgb"):
        assert r.fig[f"{key}_max_buf_v"] == pytest.approx(1.8)
    assert r.fig["vds_max_buf_v"] == 0.0
    assert r.fig["vmax_v"] == pytest.approx(1.8)
    for block in ("pair", "tail", "var", "bank"):
        assert r.fig[f"vmax_{block}_v"] == 0.0
    assert r.fig["iref_on_v"] == 0.0


def test_project_circuit_devices():
    # the schematic's devices with the extracted core's net names
    devs = {(d["block"], d["name"]): d for d in rm.mos_devices(CIRCUIT)}
    assert {b for b, _ in devs} == {"pair", "tail", "var", "bank", "buf"}
    assert devs[("tail", "XMT")] == {"block": "tail", "name": "XMT", "d": "ct", "g": "xtail_tg",
                                     "s": "vdd", "b": "vdd"}
    assert devs[("buf", "XMT")] == {"block": "buf", "name": "XMT", "d": "xbuf_cs", "g": "ibuf",
                                    "s": "vss", "b": "vss"}
    assert devs[("pair", "XM1")] == {"block": "pair", "name": "XM1", "d": "tp", "g": "tn",
                                     "s": "vss", "b": "vss"}
    assert devs[("var", "XV2")] == {"block": "var", "name": "XV2", "d": "vss", "g": "tn",
                                    "s": "vss", "b": "vctrl"}
    assert devs[("bank", "XS1")]["s"] == "xbank_a1n"


def _deck_sets(text):
    """{name: [words]} of the deck's `set NAME = ( ... )` lines, lists inside expanded."""
    sets = {}
    for m in re.finditer(r"^set\s+(\w+)\s*=\s*\((.*)\)\s*$", text, re.MULTILINE):
        words = []
        for w in m.group(2).split():
            words.extend(sets[w[1:]] if w.startswith("$") else [w])
        sets[m.group(1)] = words
    return sets


def test_deck_writes_and_saves_every_device_net():
    # benches/top.sp writes topv.dat with exactly the nets that the schematic's devices need, and
    # saves each of the core's inner nets by its extracted name; vdd and vss are the core's own
    # nodes inside the macro, not its pins
    text = (ROOT / "benches" / "top.sp").read_text()
    sets = _deck_sets(text)
    m = re.search(r"^wrdata top\.dat (.*)$", text, re.MULTILINE)
    assert m, "the deck writes no top.dat"
    assert sorted(m.group(1).split()) == sorted(["en", "tank", "divin", "divout", "ivdd", "vdd",
                                                 "vddc", "vssc", "itail", "iiref"])
    m = re.search(r"^wrdata topv\.dat (.*)$", text, re.MULTILINE)
    assert m, "the deck writes no topv.dat"
    written = []
    for w in m.group(1).split():
        written.extend(sets[w[1:]] if w.startswith("$") else [w])
    assert sorted(written) == _device_nets()
    saved = set(re.findall(r"v\(([\w.]+)\)", " ".join(
        ln for ln in text.splitlines() if ln.lower().startswith(".save"))))
    for net in sets["corenets"]:
        assert f"xdut.xcore.{net}" in saved, net
    ports = {"vdd": "xdut.vddc", "vss": "xdut.vssc", "tp": "xdut.tp", "tn": "xdut.tn",
             "ct": "xdut.ct"}
    for net in sets["portnets"]:
        assert ports.get(net, net) in saved, net


@pytest.mark.parametrize("fault", ["no_net", "no_vss", "no_topv", "garbled", "late_start",
                                   "other_run", "no_circuit", "foreign_instance"])
def test_device_voltage_input_faults_fail(tmp_path, write_wrdata, time_scale, run_post, fault):
    circuit = CASE_CIRCUIT
    write_top(tmp_path, write_wrdata, time_scale, topv=False)
    if fault != "no_topv":
        write_topv(tmp_path, write_wrdata, time_scale, volts=_case_volts(),
                   drop={"no_net": "xbuf_cs", "no_vss": "vss"}.get(fault),
                   span=25e-9 if fault == "late_start" else TOPV_SPAN,
                   t_end=T_END - 1e-9 if fault == "other_run" else T_END)
    p = tmp_path / "topv.dat"
    if fault == "garbled":
        lines = p.read_text().splitlines(keepends=True)
        lines[300] = lines[300].replace("e", "x", 1)
        p.write_text("".join(lines))
    elif fault == "no_circuit":
        circuit = tmp_path / "nowhere"
    elif fault == "foreign_instance":
        # a block holding an instance of another subcircuit: its devices would be missed
        circuit = tmp_path / "circuit"
        circuit.mkdir()
        for f in CASE_CIRCUIT.iterdir():
            (circuit / f.name).write_text(f.read_text())
        buf = circuit / "resvane_buf.spice"
        buf.write_text(buf.read_text().replace(".ends", "XINV OUT G VDD VSS my_inverter\n.ends"))
    r = run_post("top", tmp_path, "--circuit", circuit, vdd=VDD)
    assert r.rc != 0
    assert "error" in r.stderr
    assert r.stdout == ""
    if fault == "no_net":
        assert "xbuf_cs" in r.stderr
    if fault == "no_vss":
        assert "missing column(s) vss;" in r.stderr


# ---------------------------------------------------------------------------------------------
# Supply current by part, disabled current, turn-off
# ---------------------------------------------------------------------------------------------

def test_current_split_known(tmp_path, write_wrdata, time_scale, run_post):
    # means 8.0 mA (VDD pin), 6.5 mA (tail), 0.1 mA (reference), each with a ripple at fosc that
    # whole cycles remove: the rest, 1.4 mA, is the buffer's
    write_top(tmp_path, write_wrdata, time_scale,
              ivdd=lambda t, ph: 8e-3 + 3e-3 * np.sin(ph),
              itail=lambda t, ph: 6.5e-3 * _rise(t) + 2e-3 * np.cos(ph),
              iiref=lambda t, ph: 1e-4 + 5e-5 * np.sin(ph + 0.2))
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["i_tail_ma"] == pytest.approx(6.5, rel=1e-3)
    assert r.fig["i_ref_ma"] == pytest.approx(0.1, rel=1e-3)
    assert r.fig["i_buf_ma"] == pytest.approx(1.4, rel=5e-3)


def test_current_split_with_wrong_sign_is_not_printed(tmp_path, write_wrdata, time_scale,
                                                      run_post):
    # the reference's current read the wrong way round (into the pin)
    write_top(tmp_path, write_wrdata, time_scale, iiref=lambda t, ph: -1e-4 + 0 * t)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    for name in ("i_tail_ma", "i_ref_ma", "i_buf_ma"):
        assert name not in r.fig
    assert "power_mw" in r.fig


def test_idd_off_not_settled_is_not_printed(tmp_path, write_wrdata, time_scale, run_post):
    # the supply current still decays (tau 2 ns) before the enable edge
    cur = lambda t, ph: np.where(t < T_EN, IDD_OFF + 50e-6 * np.exp(-t / 2e-9), 6.5e-3)  # noqa
    write_top(tmp_path, write_wrdata, time_scale, ivdd=cur)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "idd_off_ua" not in r.fig
    assert any(n.startswith("# idd_off_ua: not settled") for n in r.notes)


def _turn_off_run(path, write_wrdata, time_scale, t_low=500e-9, ramp=10e-9, falls=True,
                  t_end=750e-9):
    """EN: up at 5 ns, down at 100 ns, up again at 100 ns + t_low (each crossing VDD/2 there).
    itail: 6.5 mA (and a 2 GHz ripple of whole periods per ns) while enabled; from 100 ns a
    linear fall to 0 over `ramp` (falls=False: it stays); ivdd: IDD_OFF before 5 ns, 8 mA while
    enabled, 103 uA plus a 20 ns decay of the 7.9 mA difference after 100 ns."""
    t = time_scale(t_end, 20e-12, seed=17)
    t_off, t_back = 100e-9, 100e-9 + t_low

    def edge(t0, up):
        x = np.clip((t - t0 + 1e-9) / 2e-9, 0.0, 1.0)
        return x if up else 1.0 - x
    en = VDD * np.where(t < 50e-9, edge(T_EN, True),
                        np.where(t < (t_off + t_back) / 2, edge(t_off, False), edge(t_back, True)))
    ripple = 1e-3 * np.sin(2 * math.pi * 2e9 * t)
    on = (t > T_EN) & (t < t_off)
    tail = np.where(on, 6.5e-3 + ripple, 0.0)
    after = (t >= t_off) & (t < t_back)
    tail = np.where(after, 6.5e-3 * np.clip(1 - (t - t_off) / ramp, 0.0, 1.0) if falls
                    else 6.5e-3 + ripple, tail)
    tail = np.where(t >= t_back, 6.5e-3, tail)
    ivdd = np.where(t < T_EN, IDD_OFF, 8e-3)
    ivdd = np.where(after, 103e-6 + 7.9e-3 * np.exp(-(t - t_off) / 20e-9), ivdd)
    zero = np.zeros(t.size)
    write_wrdata(path / "top.dat", {
        "time": t, "en": en, "tank": zero, "divin": zero, "divout": zero, "ivdd": ivdd,
        "vdd": np.full(t.size, 1.2), "vddc": np.full(t.size, 1.197),
        "vssc": np.full(t.size, 5e-3), "itail": tail, "iiref": np.full(t.size, 1e-4)})
    write_topv(path, write_wrdata, time_scale, t_end=t_end)


def test_turn_off_known(tmp_path, write_wrdata, time_scale, run_post):
    # the 1 ns running mean of a linear 10 ns fall lags it by 0.5 ns: 10 % left at 9 + 0.5 ns;
    # disabled current 103 uA after turn-off (400..599.5 ns), 101.5 uA before the first edge
    _turn_off_run(tmp_path, write_wrdata, time_scale)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["toff_ns"] == pytest.approx(9.5, abs=0.05)
    assert r.fig["idd_dis_ua"] == pytest.approx(103.0, rel=1e-6)
    assert r.fig["idd_off_ua"] == pytest.approx(IDD_OFF * 1e6, rel=1e-6)


def test_turn_off_slower_fall_reads_longer(tmp_path, write_wrdata, time_scale, run_post):
    _turn_off_run(tmp_path, write_wrdata, time_scale, ramp=20e-9)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.fig["toff_ns"] == pytest.approx(18.5, abs=0.05)


def test_turn_off_short_low_gives_no_disabled_current(tmp_path, write_wrdata, time_scale,
                                                      run_post):
    # EN low for 300 ns only: toff is read, the settled disabled current is not
    _turn_off_run(tmp_path, write_wrdata, time_scale, t_low=300e-9, t_end=550e-9)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["toff_ns"] == pytest.approx(9.5, abs=0.05)
    assert "idd_dis_ua" not in r.fig
    assert any(n.startswith("# idd_dis_ua:") for n in r.notes)


def test_turn_off_current_that_stays_gives_no_toff(tmp_path, write_wrdata, time_scale, run_post):
    _turn_off_run(tmp_path, write_wrdata, time_scale, falls=False)
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert "toff_ns" not in r.fig
    assert any(n.startswith("# toff_ns:") for n in r.notes)


# power-up runs: top.dat of the power-up (EN at 310 ns) and topref.dat of the steady reference
PU_EDGE = 310e-9
PU_END = PU_EDGE + 145e-9
A_REF = 0.8  # the reference's differential peak: 1600 mVpp
PU_TAU = 8e-9


def _pu_rise(t, end=0.96):
    return np.where(t > PU_EDGE, end * (1.0 - np.exp(-(t - PU_EDGE) / PU_TAU)), 0.0)


def _pu_dip(t):
    # down to 85 % between 340 and 345 ns, back by 355 ns
    return np.interp(t, [0, 340e-9, 345e-9, 355e-9, 1], [1, 1, 0.85, 1, 1])


def write_powerup(path, write_wrdata, time_scale, envelope=_pu_rise, ref_amp=A_REF,
                  ref_envelope=None, en_falls=False, drop=None):
    t = time_scale(PU_END, 5e-12, seed=11)
    en = VDD * np.clip((t - PU_EDGE + 1e-9) / 2e-9, 0.0, 1.0)
    cols = {"time": t, "en": VDD - en if en_falls else en,
            "tank": A_REF * envelope(t) * np.sin(2 * math.pi * F0 * t + 0.2)}
    write_wrdata(path / "top.dat", cols)
    tr = time_scale(150e-9, 5e-12, seed=12)
    ref = {"time": tr, "tank": ref_amp * (1.0 if ref_envelope is None else ref_envelope(tr))
           * np.sin(2 * math.pi * 1.9e9 * tr)}
    if drop:
        del ref[drop]
    write_wrdata(path / "topref.dat", ref)


def _first_for_good(envelope, level):
    """Where the analytic envelope last comes up through level (fine grid)."""
    t = np.linspace(PU_EDGE, PU_END, 2_000_001)
    e = envelope(t)
    i = np.flatnonzero(e < level)[-1] + 1
    return t[i] - PU_EDGE


def test_powerup_known(tmp_path, write_wrdata, time_scale, run_post):
    write_powerup(tmp_path, write_wrdata, time_scale)
    r = run_post("top", tmp_path, vdd=VDD, extra_env={"SIGNOFF_TRAMP": "1e-08"})
    assert r.rc == 0, r.stderr
    assert r.fig["tank_ref_mvpp"] == pytest.approx(1600.0, rel=1e-3)
    # 0.96 (1 - exp(-t/tau)) reaches 0.9 at tau ln 16
    assert r.fig["t90_pu_ns"] == pytest.approx(PU_TAU * math.log(16) * 1e9, rel=0.01)
    assert r.fig["pu_end_pct"] == pytest.approx(96.0, rel=1e-3)
    # a power-up prints only its own figures
    assert set(r.fig) == {"tank_ref_mvpp", "t90_pu_ns", "pu_end_pct"}


def test_powerup_dip_after_the_first_crossing(tmp_path, write_wrdata, time_scale, run_post):
    env = lambda t: _pu_rise(t) * _pu_dip(t)  # noqa: E731
    write_powerup(tmp_path, write_wrdata, time_scale, envelope=env)
    r = run_post("top", tmp_path, "--tramp", 1e-6, vdd=VDD)
    assert r.rc == 0, r.stderr
    # the envelope, in units of the reference, is 0.954 near 351 ns, where the dip has come back
    # to 0.943: it passes 0.9 for good about 41.2 ns after the edge
    expected = _first_for_good(env, 0.9)
    assert expected == pytest.approx(41.2e-9, abs=0.3e-9)
    assert r.fig["t90_pu_ns"] == pytest.approx(expected * 1e9, abs=0.15)
    # the first crossing, 22 ns, is not the figure
    assert r.fig["t90_pu_ns"] > 35


def test_powerup_judged_against_the_reference(tmp_path, write_wrdata, time_scale, run_post):
    # a reference twice as large: the power-up ends at 48 % of it and never holds 90 %
    write_powerup(tmp_path, write_wrdata, time_scale, ref_amp=2 * A_REF)
    r = run_post("top", tmp_path, vdd=VDD, extra_env={"SIGNOFF_TRAMP": "1e-08"})
    assert r.rc == 0, r.stderr
    assert r.fig["tank_ref_mvpp"] == pytest.approx(3200.0, rel=1e-3)
    assert r.fig["pu_end_pct"] == pytest.approx(48.0, rel=1e-3)
    assert "t90_pu_ns" not in r.fig
    assert any(n.startswith("# t90_pu_ns:") and "ends below" in n for n in r.notes)
    # a smaller reference (0.75 of it): 90 % of that is reached sooner
    write_powerup(tmp_path, write_wrdata, time_scale, ref_amp=0.75 * A_REF)
    r = run_post("top", tmp_path, vdd=VDD, extra_env={"SIGNOFF_TRAMP": "1e-08"})
    assert r.fig["t90_pu_ns"] == pytest.approx(-PU_TAU * math.log(1 - 0.675 / 0.96) * 1e9,
                                               rel=0.01)


def test_powerup_needs_a_rising_edge(tmp_path, write_wrdata, time_scale, run_post):
    write_powerup(tmp_path, write_wrdata, time_scale, en_falls=True)
    r = run_post("top", tmp_path, vdd=VDD, extra_env={"SIGNOFF_TRAMP": "1e-08"})
    assert r.rc == 0, r.stderr
    assert "t90_pu_ns" not in r.fig
    assert any(n.startswith("# t90_pu_ns:") for n in r.notes)


def test_powerup_unsettled_reference_gives_nothing(tmp_path, write_wrdata, time_scale, run_post):
    write_powerup(tmp_path, write_wrdata, time_scale,
                  ref_envelope=lambda t: np.exp(-t / 100e-9))
    r = run_post("top", tmp_path, vdd=VDD, extra_env={"SIGNOFF_TRAMP": "1e-08"})
    assert r.rc == 0, r.stderr
    assert r.fig == {}
    assert any("not settled" in n for n in r.notes)


@pytest.mark.parametrize("fault", ["missing_ref", "garbled_ref", "no_tank", "short_ref",
                                   "bad_tramp", "negative_tramp"])
def test_powerup_bad_input_fails(tmp_path, write_wrdata, time_scale, run_post, fault):
    write_powerup(tmp_path, write_wrdata, time_scale, drop="tank" if fault == "no_tank" else None)
    p = tmp_path / "topref.dat"
    lines = p.read_text().splitlines(keepends=True)
    if fault == "missing_ref":
        p.unlink()
    elif fault == "garbled_ref":
        lines[300] = lines[300].replace("e", "x", 1)
        p.write_text("".join(lines))
    elif fault == "short_ref":
        p.write_text("".join(lines[:1000]))  # about 5 ns, shorter than the window
    tramp = {"bad_tramp": "ten ns", "negative_tramp": "-1e-08"}.get(fault, "1e-08")
    r = run_post("top", tmp_path, vdd=VDD, extra_env={"SIGNOFF_TRAMP": tramp})
    assert r.rc != 0
    assert "error" in r.stderr
    assert r.stdout == ""
