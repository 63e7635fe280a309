"""post/pnoise.py: the Leeson estimate from .noise densities, on a case with closed-form terms."""

import math

import pytest

# Expected for tests/cases/post/pnoise_tt/pnoise.txt at 27 C and 1 MHz:
# X = (2.14e9/(2*8*1e6))^2 = 17889.0625, V0 = 1 V, rp^2 X / V0^2 = 4.4722656e9 ohm^2
EXPECT = {
    "pn_tank_dbc": -128.2896,  # 4 k 300.15 / 500 = 3.31508e-23 A^2/Hz
    "pn_pair_dbc": -130.4844,  # 2e-23
    "pn_tail_dbc": -133.4947,  # pi^2 * 1e-23 / pi^2
    "pn_fm_ct_dbc": -163.0103,  # (1e6)^2 * 1e-16 / (2 * 1e12) = 5e-17
    "pn_fm_vb_dbc": -157.4473,  # (3e6)^2 * 4e-17 / (2 * 1e12) = 1.8e-16
    "pn_fm_dbc": -156.3827,
    "pn1m_est_dbc": -125.4873,
}

LINES = {
    "f0_hz": "2.14e9", "vpp_diff": "2.0", "rp_ohm": "500", "q_tank": "8", "s_pair": "2e-23",
    "s_tail": "9.869604401089358e-23", "fm_ct_k": "1e6", "fm_ct_s": "1e-16",
    "fm_vb_k": "-3e6", "fm_vb_s": "4e-17",
}


def write_pnoise(path, **change):
    vals = dict(LINES)
    for k, v in change.items():
        if v is None:
            vals.pop(k)
        else:
            vals[k] = v
    body = "".join(f"{k} = {v}\n" for k, v in vals.items())
    (path / "pnoise.txt").write_text("* test\n\n" + body)


def test_known_case(cases, run_post):
    r = run_post("pnoise", cases / "pnoise_tt", temp=27)
    assert r.rc == 0, r.stderr
    assert r.stdout.startswith("# ")
    first = r.stdout.splitlines()[0]
    assert "estimate" in first and "not a periodic noise analysis" in first
    for name, val in EXPECT.items():
        assert r.fig[name] == pytest.approx(val, abs=0.005), name


def test_temperature_moves_only_the_tank_term(cases, run_post):
    r = run_post("pnoise", cases / "pnoise_tt", "--temp", 127, temp=27)
    assert r.rc == 0, r.stderr
    assert r.fig["pn_tank_dbc"] == pytest.approx(-128.2896 + 10 * math.log10(400.15 / 300.15),
                                                 abs=0.005)
    assert r.fig["pn_pair_dbc"] == pytest.approx(EXPECT["pn_pair_dbc"], abs=0.005)


def test_offset_option(cases, run_post):
    # a tenfold offset: -20 dB on every term (white and FM alike)
    r = run_post("pnoise", cases / "pnoise_tt", "--offset-hz", 1e7, temp=27)
    assert r.rc == 0, r.stderr
    for name, val in EXPECT.items():
        assert r.fig[name] == pytest.approx(val - 20, abs=0.005), name


def test_swing_and_q_scale_as_leeson(tmp_path, run_post):
    # twice the swing: -6.02 dB on the white terms; twice the Q: -6.02 dB too; FM unchanged
    write_pnoise(tmp_path, vpp_diff="4.0", q_tank="16")
    r = run_post("pnoise", tmp_path, temp=27)
    assert r.rc == 0, r.stderr
    assert r.fig["pn_pair_dbc"] == pytest.approx(EXPECT["pn_pair_dbc"] - 20 * math.log10(4),
                                                 abs=0.005)
    assert r.fig["pn_fm_dbc"] == pytest.approx(EXPECT["pn_fm_dbc"], abs=0.005)


def test_pair_common_mode_term(tmp_path, run_post):
    # the pair's common-mode term of the bench (fm_paircm_k / fm_paircm_s) goes through the same FM
    # form and into both sums: (8e7)^2 * 2.5e-17 / (2 * 1e12) = 8e-14 -> -130.969 dBc/Hz; the sign
    # of k does not matter, a missing 1/2 (or a doubled S) would give -127.96
    write_pnoise(tmp_path, fm_paircm_k="-8e7", fm_paircm_s="2.5e-17")
    r = run_post("pnoise", tmp_path, temp=27)
    assert r.rc == 0, r.stderr
    assert r.fig["pn_fm_paircm_dbc"] == pytest.approx(-130.9691, abs=0.005)
    assert r.fig["pn_fm_dbc"] == pytest.approx(-130.9566, abs=0.005)
    assert r.fig["pn1m_est_dbc"] == pytest.approx(-124.4050, abs=0.005)
    for name in ("pn_tank_dbc", "pn_pair_dbc", "pn_tail_dbc", "pn_fm_ct_dbc", "pn_fm_vb_dbc"):
        assert r.fig[name] == pytest.approx(EXPECT[name], abs=0.005), name
    write_pnoise(tmp_path, fm_paircm_k="8e7", fm_paircm_s="2.5e-17")
    assert run_post("pnoise", tmp_path, temp=27).fig["pn_fm_paircm_dbc"] == pytest.approx(-130.9691,
                                                                                        abs=0.005)


@pytest.mark.parametrize("change", [
    {"fm_paircm_k": "-8e7"},                          # S missing
    {"fm_paircm_s": "2.5e-17"},                       # k missing
    {"fm_paircm_k": "-8e7", "fm_paircm_s": "-2.5e-17"},
    {"fm_paircm_k": "-8e7", "fm_paircm_s": "2.5e-17 V2"},
])
def test_bad_pair_common_mode_term_fails(tmp_path, run_post, change):
    write_pnoise(tmp_path, **change)
    r = run_post("pnoise", tmp_path, temp=27)
    assert r.rc != 0 and r.stdout == ""


def test_without_fm_terms(tmp_path, run_post):
    write_pnoise(tmp_path, fm_ct_k=None, fm_ct_s=None, fm_vb_k=None, fm_vb_s=None)
    r = run_post("pnoise", tmp_path, temp=27)
    assert r.rc == 0, r.stderr
    assert "pn_fm_dbc" not in r.fig
    white = sum(10 ** (EXPECT[n] / 10) for n in ("pn_tank_dbc", "pn_pair_dbc", "pn_tail_dbc"))
    assert r.fig["pn1m_est_dbc"] == pytest.approx(10 * math.log10(white), abs=0.005)


@pytest.mark.parametrize("change", [
    {"rp_ohm": None}, {"s_tail": None}, {"f0_hz": None}, {"q_tank": None},
    {"rp_ohm": "0"}, {"q_tank": "-8"}, {"vpp_diff": "0"}, {"f0_hz": "-2.14e9"},
    {"s_pair": "-1e-23"}, {"fm_ct_s": None}, {"fm_ct_s": "-1e-16"}, {"fm_CT_K": "1"},
    {"q_tank": "eight"}, {"rp_ohm": "nan"},
])
def test_bad_values_fail(tmp_path, run_post, change):
    write_pnoise(tmp_path, **change)
    r = run_post("pnoise", tmp_path, temp=27)
    assert r.rc != 0
    assert "error" in r.stderr


GOOD = "".join(f"{k} = {v}\n" for k, v in LINES.items())


@pytest.mark.parametrize("text", [
    "",  # empty
    "* comments only\n\n",
    GOOD.replace("f0_hz = ", "f0_hz "),  # no '='
    GOOD.replace("f0_hz = 2.14e9", "f0_hz = 2.14e9 = 3"),
    GOOD + "f0_hz = 2.2e9\n",  # given twice
    GOOD.replace("q_tank = 8", "q_tank = 8 ohm"),
    GOOD + "\x00\x7f\xff",
])
def test_garbled_file_fails(tmp_path, run_post, text):
    (tmp_path / "pnoise.txt").write_bytes(text.encode("latin-1"))
    r = run_post("pnoise", tmp_path, temp=27)
    assert r.rc != 0
    assert "pnoise.txt" in r.stderr
    assert r.stdout == ""  # no figure from a run that failed


def test_missing_file_or_temperature_fails(tmp_path, cases, run_post):
    assert run_post("pnoise", tmp_path, temp=27).rc != 0
    assert run_post("pnoise", cases / "pnoise_tt", temp=None).rc != 0
