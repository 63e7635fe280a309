"""post/tail_noise.py: the tail's 1 MHz noise split by source, on rawfiles written here."""

import math

import pytest

MOS_PARTS = ("id", "1overf", "igs")
RES_PARTS = ("thermal", "1overf")


def generators(rf_each=1e-23, s2=3e-21, mt=2e-21, sink=1e-22, diode=5e-23, other=4e-23,
               segments=51):
    """{generator: density^2} for a tail of `segments` filter segments, each with a body and a
    head resistor sharing rf_each."""
    gens = {}
    for k in range(1, segments + 1):
        gens[f"onoise_r.xtail.xrf{k}.x0.rbody"] = 0.75 * rf_each
        gens[f"onoise_r.xtail.xrf{k}.x0.rhead"] = 0.25 * rf_each
    gens["onoise.m.xtail.xs2n.msky130_fd_pr__nfet_01v8_lvt"] = s2
    gens["onoise.m.xtail.xmt.msky130_fd_pr__pfet_01v8_lvt"] = mt
    gens["onoise.m.xsink.xmo.msky130_fd_pr__nfet_01v8"] = sink
    gens["onoise.m.xtail.xmd.msky130_fd_pr__pfet_01v8_lvt"] = diode
    gens["onoise_rib"] = other
    return gens


def write_raw(path, gens, freq=1e6, spectrum=None, drop=0, garble=False):
    """An ascii rawfile of one noise point as ngspice writes it: each generator's total, then
    its parts (which must not be summed again)."""
    vecs = [("frequency", freq), ("inoise_spectrum", 1.0)]
    for name, s in gens.items():
        vecs.append((name, math.sqrt(s)))
        parts = RES_PARTS if name.startswith("onoise_r") else MOS_PARTS
        sep = "_" if name.startswith("onoise_r") else "."
        for part in parts:
            vecs.append((name + sep + part, math.sqrt(s / len(parts))))
    total = sum(gens.values()) if spectrum is None else spectrum
    vecs.append(("onoise_spectrum", math.sqrt(total)))
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vecs)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage-density" for i, (n, _) in enumerate(vecs)]
    lines.append("Values:")
    values = [f"{v:.12e}" for _, v in vecs]
    if garble:
        values[3] = "x1.0e-11"
    values = values[:len(values) - drop]
    lines.append(" 0\t" + "\n\t".join(values))
    (path / "tail_contrib.raw").write_text("\n".join(lines) + "\n")


def test_known_split(tmp_path, run_post):
    write_raw(tmp_path, generators())
    r = run_post("tail_noise", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["s_rf_1m"] == pytest.approx(51e-23, rel=1e-6)
    assert r.fig["s_s2_1m"] == pytest.approx(3e-21, rel=1e-6)
    assert r.fig["s_mt_1m"] == pytest.approx(2e-21, rel=1e-6)
    assert r.fig["s_ref_1m"] == pytest.approx(1.5e-22, rel=1e-6)
    assert r.fig["s_tail_1m"] == pytest.approx(51e-23 + 3e-21 + 2e-21 + 1.5e-22 + 4e-23,
                                               rel=1e-6)


@pytest.mark.parametrize("s2, mt", [(5e-21, 1e-21), (1e-21, 5e-21)])
def test_switch_and_tail_kept_apart(tmp_path, run_post, s2, mt):
    write_raw(tmp_path, generators(s2=s2, mt=mt))
    r = run_post("tail_noise", tmp_path)
    assert r.rc == 0, r.stderr
    assert r.fig["s_s2_1m"] == pytest.approx(s2, rel=1e-6)
    assert r.fig["s_mt_1m"] == pytest.approx(mt, rel=1e-6)


def test_missing_file(tmp_path, run_post):
    r = run_post("tail_noise", tmp_path)
    assert r.rc != 0 and r.stdout == ""


def test_truncated_values(tmp_path, run_post):
    write_raw(tmp_path, generators(), drop=2)
    r = run_post("tail_noise", tmp_path)
    assert r.rc != 0 and "values" in r.stderr


def test_garbled_value(tmp_path, run_post):
    write_raw(tmp_path, generators(), garble=True)
    r = run_post("tail_noise", tmp_path)
    assert r.rc != 0 and "not a number" in r.stderr


def test_sources_must_add_up(tmp_path, run_post):
    gens = generators()
    write_raw(tmp_path, gens, spectrum=2 * sum(gens.values()))
    r = run_post("tail_noise", tmp_path)
    assert r.rc != 0 and "add up" in r.stderr


def test_wrong_frequency(tmp_path, run_post):
    write_raw(tmp_path, generators(), freq=2e6)
    r = run_post("tail_noise", tmp_path)
    assert r.rc != 0 and r.stdout == "" and "within 1 %" in r.stderr
