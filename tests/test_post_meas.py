"""The shared measurement functions of post/resvane_meas.py on signals with known answers."""

import math

import numpy as np
import pytest

import resvane_meas as rm


def _sine(time_scale, f=1e9, t_end=20e-9, amp=1.0, phase=0.0, step=7e-12):
    t = time_scale(t_end, step, seed=2)
    return t, amp * np.sin(2 * math.pi * f * t + phase)


def test_crossings_rising_and_falling_edges(time_scale):
    t, x = _sine(time_scale)
    rise, _ = rm.crossings(t, x, "rise")
    fall, _ = rm.crossings(t, x, "fall")
    # sin rises through zero at n ns and falls at n + 0.5 ns
    assert rise[0] == pytest.approx(1e-9, abs=2e-14)  # t = 0 is a sample at zero, not a crossing
    assert np.allclose(rise, np.arange(1, rise.size + 1) * 1e-9, atol=2e-14)
    assert np.allclose(fall, (np.arange(fall.size) + 0.5) * 1e-9, atol=2e-14)
    both, _ = rm.crossings(t, x, "both")
    assert both.size == rise.size + fall.size


def test_crossings_level_and_hysteresis(time_scale):
    t, x = _sine(time_scale, amp=1.0)
    up, _ = rm.crossings(t, x, "rise", level=0.5)  # sin = 0.5 at 1/12 of the period
    assert up[0] == pytest.approx(1e-9 / 12, abs=1e-13)
    # a glitch crossing zero twice inside the first half cycle
    glitch = x.copy()
    sel = (t > 0.2e-9) & (t < 0.25e-9)
    glitch[sel] = -0.01
    base = rm.crossings(t, x, "rise")[0]
    assert rm.crossings(t, glitch, "rise")[0].size == base.size + 1
    held, _ = rm.crossings(t, glitch, "rise", hyst=0.05)
    assert np.allclose(held, base, atol=2e-14)


def test_mean_over_partial_samples(time_scale):
    t = time_scale(10e-9, 13e-12, seed=4)
    x = 2.0 + 3.0 * t / 1e-9  # a ramp: mean over [a, b] is at (a + b)/2
    assert rm.mean_over(t, x, 1.2345e-9, 7.891e-9) == pytest.approx(2.0 + 3.0 * 4.56275,
                                                                     rel=1e-12)


def test_cycle_ptp_refines_peaks_on_a_coarse_grid(time_scale):
    t, x = _sine(time_scale, amp=0.7, step=60e-12)  # about 17 points a cycle
    _, k = rm.crossings(t, x, "rise")
    pp = rm.cycle_ptp(t, x, k)
    assert np.allclose(pp, 1.4, rtol=2e-3)


def test_frequency_and_envelope(time_scale):
    t, x = _sine(time_scale, f=2.14e9, amp=0.5, phase=0.4)
    rise, _ = rm.crossings(t, x, "rise")
    assert rm.mean_frequency(rise) == pytest.approx(2.14e9, rel=1e-6)
    tp, ep = rm.half_cycle_envelope(t, x)
    assert np.allclose(ep, 0.5, rtol=1e-4)
    assert np.all(np.diff(tp) == pytest.approx(0.5 / 2.14e9, rel=0.05))


def test_startup_t90_direct(time_scale):
    t = time_scale(120e-9, 4e-12, seed=9)
    env = np.where(t > 10e-9, 1 - np.exp(-(t - 10e-9) / 6e-9), 0.0)
    x = 0.8 * env * np.sin(2 * math.pi * 2.1e9 * t)
    t90, why = rm.startup_t90(t, x, 10e-9, 30e-9, 0.2)
    assert why is None
    assert t90 == pytest.approx(6e-9 * math.log(10), rel=0.01)
    # measured from a later edge, it is shorter by as much
    t90b, _ = rm.startup_t90(t, x, 11e-9, 30e-9, 0.2)
    assert t90b == pytest.approx(t90 - 1e-9, rel=1e-6)
    # the same amplitude under a higher floor is not settled
    assert rm.startup_t90(t, x, 10e-9, 30e-9, 2.0)[0] is None


def test_settled_amplitude(time_scale):
    t = time_scale(120e-9, 4e-12, seed=9)
    x = 0.8 * np.sin(2 * math.pi * 2.1e9 * t)

    def settled(y, floor=0.2):
        tp, ep = rm.half_cycle_envelope(t, y)
        return rm.settled_amplitude(tp, ep, t[-1], 30e-9, floor)

    amp, why = settled(x)
    assert why is None and amp == pytest.approx(0.8, rel=1e-4)
    # a 6 % droop over the window (+-3 % about its mean) is not settled; under the floor neither
    droop = 1 - 0.06 * np.clip((t - 90e-9) / 30e-9, 0, 1)
    assert settled(x * droop)[0] is None
    assert settled(x * (1 - 0.02 * np.clip((t - 90e-9) / 30e-9, 0, 1)))[0] == pytest.approx(
        0.8 * 0.99, rel=2e-3)
    assert settled(x, floor=2.0)[0] is None
    # the end mean alone takes no settling test; a window with too few points gives none
    tp, ep = rm.half_cycle_envelope(t, x * droop)
    assert rm.end_amplitude(tp, ep, t[-1], 30e-9)[0] == pytest.approx(0.8 * 0.97, rel=2e-3)
    assert rm.end_amplitude(tp, ep, t[-1], 0.5e-9)[0] is None


def test_hold_time_takes_the_last_crossing(time_scale):
    t = time_scale(100e-9, 50e-12, seed=4)
    # up to 1.0 by 20 ns, down to 0.5 at 40 ns, back up to 1.0 at 60 ns: 0.9 is crossed up at
    # 18 ns and for good at 40 + 0.8 * 20 = 56 ns
    y = np.interp(t, [0, 20e-9, 40e-9, 60e-9, 100e-9], [0, 1, 0.5, 1, 1])
    ht, why = rm.hold_time(t, y, 0.0, 0.9, "x")
    assert why is None and ht == pytest.approx(56e-9, rel=1e-6)
    assert rm.rise_time(t, y, 0.0, 0.9, "x")[0] == pytest.approx(18e-9, rel=1e-6)
    # from a later edge it is shorter by as much; a level under the dip holds from the first rise
    assert rm.hold_time(t, y, 5e-9, 0.9, "x")[0] == pytest.approx(51e-9, rel=1e-6)
    assert rm.hold_time(t, y, 0.0, 0.4, "x")[0] == pytest.approx(8e-9, rel=1e-6)


def test_hold_time_without_a_hold(time_scale):
    t = time_scale(100e-9, 50e-12, seed=4)
    y = np.interp(t, [0, 20e-9, 100e-9], [0, 1, 0.8])
    assert "ends below" in rm.hold_time(t, y, 0.0, 0.9, "x")[1]
    assert "already" in rm.hold_time(t, y + 1, 0.0, 0.9, "x")[1]
    assert rm.hold_time(t, y, 200e-9, 0.5, "x")[0] is None


@pytest.mark.parametrize("f,margin", [
    ([2080, 2110, 2140, 2170, 2200], 30.0),
    ([2200, 2170, 2140, 2110, 2080], 30.0),  # falling with VCTRL is monotone too
    ([2115, 2130, 2150, 2160, 2190], -5.0),  # starts above 2110
    ([2080, 2150, 2200, 2190, 2160], -30.0),  # rises overall, falls back by 30
    ([2200, 2120, 2080, 2100, 2090], -20.0),  # falls overall, rises back by 20
    ([2080, 2110, 2140, 2140, 2200], -0.001),  # a flat step is not strictly monotone
    ([2100, 2110, 2100, 2110, 2100], -10.0),
])
def test_band_margin(f, margin):
    assert rm.band_margin(f) == pytest.approx(margin, abs=1e-9)


def test_kvco_and_vctrl():
    v = rm.vctrl_points(1.2)
    assert np.allclose(v, [0.2, 0.4, 0.6, 0.8, 1.0])
    assert rm.kvco_max([2.0e9, 2.05e9, 2.07e9, 2.0e9, 1.99e9], v) == pytest.approx(0.07e9 / 0.2)


def test_excess_gain_sign_and_ratio():
    f = np.linspace(2.0e9, 2.3e9, 31)
    w = 2 * math.pi * f
    lc = 1 / (2 * math.pi * 2.15e9) ** 2
    yp = -0.006 + 1j * w * 0.3e-12
    ym = yp + 0.002 + 1j * (w * (lc / 2e-9 - 0.3e-12) - 1 / (w * 2e-9))
    eg, fr, gp, gt = rm.excess_gain(f, 1 / ym, 1 / yp)
    assert fr == pytest.approx(2.15e9, rel=1e-6)
    assert gp == pytest.approx(-0.006)
    assert gt == pytest.approx(0.002)
    assert eg == pytest.approx(3.0)
    with pytest.raises(rm.MeasError):
        rm.excess_gain(f[::-1], 1 / ym, 1 / yp)


def test_resonance_must_be_single():
    f = np.linspace(1.0e9, 3.0e9, 201)
    one = (f - 2.1e9) * 1e-12  # rises through zero once
    fr, k, w = rm.resonance(f, 1j * one)
    assert fr == pytest.approx(2.1e9)
    falling = -one  # a series resonance only: Im(Y) crosses downward
    with pytest.raises(rm.MeasError):
        rm.resonance(f, 1j * falling)
    two = np.sin(2 * np.pi * (f - 1.05e9) / 1e9)  # rises through zero at 1.05 and 2.05 GHz
    with pytest.raises(rm.MeasError):
        rm.resonance(f, 1j * two)


def test_read_wrdata(tmp_path, write_wrdata):
    p = write_wrdata(tmp_path / "a.dat", {"time": [0.0, 1.0, 2.0], "tank": [1.0, -2.0, 3.0]})
    cols = rm.read_wrdata(p)
    assert list(cols) == ["time", "tank"]
    assert np.array_equal(cols["tank"], [1.0, -2.0, 3.0])
    p.write_text(" frequency zm zm\n 1 2 3\n 4 5 6\n")
    assert np.array_equal(rm.read_wrdata(p)["zm"], [2 + 3j, 5 + 6j])
    for bad in ["", " time tank\n", " 0 1\n 1 2\n", " time tank\n 0 1\n 1\n",
                " time tank\n 0 1\n 1 x\n", " time tank\n 0 1\n 1 inf\n",
                " time tank time\n 0 1 2\n 1 2 3\n"]:
        p.write_text(bad)
        with pytest.raises(rm.MeasError):
            rm.read_wrdata(p)
    with pytest.raises(rm.MeasError):
        rm.read_wrdata(tmp_path / "nothing.dat")
    with pytest.raises(rm.MeasError):
        rm.check_time(np.array([0.0, 2.0, 1.0]), "x")


def test_fall_time_and_ramp_fall(time_scale):
    t = time_scale(60e-9, 11e-12, seed=6)
    # 4 mA until 20 ns, then a linear fall to 0 over 8 ns, with a 2 GHz ripple of 1 mA that a
    # 1 ns running mean removes: the mean lags by 0.5 ns, 10 % is left at 7.2 + 0.5 ns
    x = 4e-3 * np.clip(1 - (t - 20e-9) / 8e-9, 0.0, 1.0) + 1e-3 * np.sin(2 * np.pi * 2e9 * t)
    toff, why = rm.ramp_fall(t, x, 20e-9, 4e-3)
    assert why is None
    assert toff == pytest.approx(7.7e-9, abs=0.03e-9)
    # from a later edge it is shorter by as much; a 50 % level is reached sooner
    assert rm.ramp_fall(t, x, 21e-9, 4e-3)[0] == pytest.approx(6.7e-9, abs=0.03e-9)
    assert rm.ramp_fall(t, x, 20e-9, 4e-3, frac=0.5)[0] == pytest.approx(4.5e-9, abs=0.03e-9)
    # a current that rises instead never falls to the level; a level that is not positive
    assert rm.ramp_fall(t, -x + 4e-3, 20e-9, 4e-3)[0] is None
    assert rm.ramp_fall(t, x, 20e-9, -4e-3)[0] is None
    # fall_time on a plain ramp: 1 - t/10 ns reaches 0.25 at 7.5 ns
    y = 1 - t / 10e-9
    assert rm.fall_time(t, y, 0.0, 0.25, "x")[0] == pytest.approx(7.5e-9, rel=1e-9)
    assert rm.fall_time(t, y, 8e-9, 0.25, "x")[0] is None  # already below at the edge


def test_settled_mean(time_scale):
    t = time_scale(10e-9, 13e-12, seed=8)
    flat = 100e-6 + 1e-6 * np.sin(2 * np.pi * 1e9 * t)  # whole periods in each half of 2..8 ns
    m, why = rm.settled_mean(t, flat, 2e-9, 8e-9)
    assert why is None and m == pytest.approx(100e-6, rel=1e-6)
    decay = 100e-6 + 20e-6 * np.exp(-t / 3e-9)  # halves differ by ~4 uA
    m, why = rm.settled_mean(t, decay, 2e-9, 8e-9)
    assert m is None and why.startswith("not settled")
    # a looser absolute tolerance accepts it; a span outside the record does not
    assert rm.settled_mean(t, decay, 2e-9, 8e-9, abs_tol=10e-6)[0] is not None
    assert rm.settled_mean(t, flat, -1e-9, 8e-9)[0] is None
    assert rm.settled_mean(t, flat, 2e-9, 11e-9)[0] is None


def _write_circuit(folder, files):
    folder.mkdir(exist_ok=True)
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


CORE = """* core
.subckt resvane_core VDD VSS A Y
XONE VDD VSS A M resvane_one
XTWO VDD VSS M Y resvane_one $ the second stage
XR A Y sky130_fd_pr__res_generic_po w=1 l=10
.ends resvane_core
"""
ONE = """* one inverter, and a resistor that carries no MOS
.subckt resvane_one VDD VSS IN OUT
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN OUT IN
+ N1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ; series device
XN2 N1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XR IN VDD VSS sky130_fd_pr__res_high_po_0p35 l=20
C1 OUT VSS 1f
.ends resvane_one
"""


def test_mos_devices_maps_to_extracted_names(tmp_path):
    d = _write_circuit(tmp_path / "c", {"resvane_core.spice": CORE, "resvane_one.spice": ONE})
    devs = rm.mos_devices(d)
    got = [(x["block"], x["name"], x["d"], x["g"], x["s"], x["b"]) for x in devs]
    assert got == [
        ("one", "XP", "m", "a", "vdd", "vdd"), ("one", "XN", "m", "a", "xone_n1", "vss"),
        ("one", "XN2", "xone_n1", "a", "vss", "vss"),
        ("two", "XP", "y", "m", "vdd", "vdd"), ("two", "XN", "y", "m", "xtwo_n1", "vss"),
        ("two", "XN2", "xtwo_n1", "m", "vss", "vss")]


@pytest.mark.parametrize("fault", ["no_core", "no_block_file", "port_count", "three_nets",
                                   "foreign", "no_ends", "mos_in_core"])
def test_mos_devices_faults(tmp_path, fault):
    core, one = CORE, ONE
    files = {}
    if fault == "port_count":
        core = core.replace("XONE VDD VSS A M resvane_one", "XONE VDD VSS A resvane_one")
    elif fault == "three_nets":
        one = one.replace("XN2 N1 IN VSS VSS", "XN2 N1 IN VSS")
    elif fault == "foreign":
        one = one.replace("C1 OUT VSS 1f", "XI OUT IN my_cell")
    elif fault == "no_ends":
        one = one.replace(".ends resvane_one", "")
    elif fault == "mos_in_core":
        core = core.replace(".ends", "XM A Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends")
    if fault != "no_core":
        files["resvane_core.spice"] = core
    if fault != "no_block_file":
        files["resvane_one.spice"] = one
    d = _write_circuit(tmp_path / "c", files)
    with pytest.raises(rm.MeasError):
        rm.mos_devices(d)


def test_device_voltages_known(time_scale):
    t = time_scale(20e-9, 3e-12, seed=12)
    s = np.sin(2 * np.pi * 1e9 * t)
    devices = [{"block": "p", "name": "M1", "d": "a", "g": "b", "s": "vss", "b": "vss"},
               {"block": "p", "name": "M2", "d": "b", "g": "a", "s": "vss", "b": "c"},
               {"block": "q", "name": "M3", "d": "c", "g": "a", "s": "c", "b": "vss"}]
    # a = 0.5 + 0.4 s, b = 0.45 - 0.4 s, c = 1.5; a spike on a before 10 ns is outside the span
    volts = {"a": 0.5 + 0.4 * s + np.where(t < 5e-9, 3.0, 0.0), "b": 0.45 - 0.4 * s,
             "c": np.full(t.size, 1.5)}
    out = rm.device_voltages(t, volts, devices, 10e-9, 20e-9)
    assert list(out) == ["p", "q"]
    p, q = out["p"], out["q"]
    assert p["vgs"] == (pytest.approx(0.9, rel=1e-4), "M2")  # max a over M1's max b, 0.85
    assert p["vgd"][0] == pytest.approx(0.85, rel=1e-4)  # |b - a| = |0.05 + 0.8 s|
    assert p["vgb"] == (pytest.approx(1.4, rel=1e-4), "M2")  # |a - c| up to 1.5 - 0.1
    assert p["vds"] == (pytest.approx(0.9, rel=1e-4), "M1")  # max a over M2's max b
    assert q["vgs"] == (pytest.approx(1.4, rel=1e-4), "M3")
    assert q["vgd"][0] == pytest.approx(1.4, rel=1e-4)
    assert q["vgb"][0] == pytest.approx(0.9, rel=1e-4)
    assert q["vds"][0] == 0.0
    with pytest.raises(rm.MeasError):
        rm.device_voltages(t, {"a": volts["a"], "b": volts["b"]}, devices, 10e-9, 20e-9)
    with pytest.raises(rm.MeasError):
        rm.device_voltages(t, volts, devices, 30e-9, 40e-9)
