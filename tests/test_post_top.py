"""post/top.py on synthetic top.dat files with known answers (non-uniform time steps)."""

import math

import numpy as np
import pytest

F0 = 2.14e9
T_END = 150e-9
T_EN = 5e-9  # en ramps 0 -> VDD over 4..6 ns: crosses VDD/2 at 5 ns
VDD = 1.2
A0 = 0.6  # differential peak: 1200 mVpp
TAU = 4e-9


def _steady(t):
    return np.ones_like(t)


def _rise(t):
    return np.where(t > T_EN, 1.0 - np.exp(-(t - T_EN) / TAU), 0.0)


def write_top(path, write_wrdata, time_scale, envelope=_rise, amp=A0, divout="half",
              ivdd=None, vdd_pin=1.19, noise=1e-6, order=None, drop=None, step=5e-12,
              itail=None):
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
    cols["ivdd"] = (6.5e-3 + 4e-3 * np.sin(ph + 1.0) + 1e-3 * np.sin(2 * ph)
                    if ivdd is None else ivdd(t, ph))
    cols["vdd"] = np.full(t.size, vdd_pin)
    cols["itail"] = (5.9e-3 * _rise(t) + 1e-3 * np.sin(2 * ph)) if itail is None else itail(t, ph)
    if drop:
        del cols[drop]
    if order:
        cols = {k: cols[k] for k in order}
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


def test_columns_found_by_name(tmp_path, write_wrdata, time_scale, run_post):
    order = ["time", "vdd", "itail", "ivdd", "divout", "divin", "tank", "en"]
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
    for name in ("t90_ns", "fosc_ghz", "div_in_mvpp", "power_mw"):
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
        "itail": np.full(t.size, 4e-3)})
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.fig["fosc_ghz"] == pytest.approx(2.14, rel=1e-4)
    r = run_post("top", tmp_path, "--window-ns", 80, vdd=VDD)
    assert r.fig["fosc_ghz"] == pytest.approx((30 * 2.0 + 50 * 2.14) / 80, rel=1e-3)


@pytest.mark.parametrize("fault", ["missing", "empty", "header_only", "garbled", "short_row",
                                   "no_header", "no_divout", "nan", "short_run", "no_itail"])
def test_bad_input_fails(tmp_path, write_wrdata, time_scale, run_post, fault):
    if fault != "missing":
        write_top(tmp_path, write_wrdata, time_scale, step=10e-12,
                  drop={"no_divout": "divout", "no_itail": "itail"}.get(fault))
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
        "itail": 6.5e-3 * np.clip((t - t2) / 10e-9, 0.0, 1.0)})
    r = run_post("top", tmp_path, vdd=VDD)
    assert r.rc == 0, r.stderr
    assert r.fig["t90_ns"] == pytest.approx(TAU * math.log(10) * 1e9, rel=0.01)
    assert r.fig["i90_ns"] == pytest.approx(9.5, abs=0.05)
