"""Tests of docs/datasheet_figures.py: the derived figures (Kvco per band, figure of merit) on
known answers, and the reading of run logs (missing or garbled input fails)."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docs"))

import datasheet_figures as df  # noqa: E402


def test_fom_known_answer():
    # -(-120) + 20 log10(2e9 / 1e6) - 10 log10(10) = 120 + 66.0206 - 10
    assert df.fom_dbc(-120.0, 2e9, 10.0) == pytest.approx(176.0206, abs=1e-4)
    # twice the power costs 3.01 dB; a phase noise 1 dB higher costs 1 dB
    assert df.fom_dbc(-120.0, 2e9, 20.0) == pytest.approx(176.0206 - 10 * math.log10(2), abs=1e-4)
    assert df.fom_dbc(-119.0, 2e9, 10.0) == pytest.approx(175.0206, abs=1e-4)


def test_fom_rejects_nonpositive_power():
    with pytest.raises(df.FigureError):
        df.fom_dbc(-120.0, 2e9, 0.0)


def test_kvco_per_band_known_answer_both_orders():
    vc = [0.2, 0.4, 0.6]
    # band 0: steps of 30 and 50 MHz over 0.2 V -> 250 MHz/V; band 1: 20 then 10 -> 100 MHz/V
    f = {0: [2.00, 2.03, 2.08], 1: [2.10, 2.12, 2.13]}
    assert df.kvco_per_band(f, vc) == {0: pytest.approx(250.0), 1: pytest.approx(100.0)}
    # the same curves under swapped codes keep their own figures
    g = {1: f[0], 0: f[1]}
    assert df.kvco_per_band(g, vc) == {0: pytest.approx(100.0), 1: pytest.approx(250.0)}
    # a falling curve counts by its magnitude
    assert df.kvco_per_band({0: [2.08, 2.03, 2.00]}, vc)[0] == pytest.approx(250.0)


def test_kvco_per_band_point_count_must_match():
    with pytest.raises(df.FigureError):
        df.kvco_per_band({0: [2.0, 2.1]}, [0.2, 0.4, 0.6])


def test_vctrl_points_span_the_window():
    assert df.vctrl_points(1.2) == pytest.approx([0.2, 0.4, 0.6, 0.8, 1.0])


def test_read_log_skips_comments_and_tool_output(tmp_path):
    p = tmp_path / "post.log"
    p.write_text("# an estimate, not a periodic analysis\nfosc_ghz = 2.15\nngspice says hello\n"
                 "power_mw = 9.09\n")
    assert df.read_log(p) == {"fosc_ghz": 2.15, "power_mw": 9.09}


def test_read_log_missing_or_garbled_fails(tmp_path):
    with pytest.raises(df.FigureError):
        df.read_log(tmp_path / "none.log")
    p = tmp_path / "post.log"
    p.write_text("fosc_ghz = 2.1x5\n")
    with pytest.raises(df.FigureError):
        df.read_log(p)
    p.write_text("fosc_ghz = nan\n")
    with pytest.raises(df.FigureError):
        df.read_log(p)
    p.write_text("fosc_ghz = 2.1\nfosc_ghz = 2.2\n")
    with pytest.raises(df.FigureError):
        df.read_log(p)
    p.write_text("nothing here\n")
    with pytest.raises(df.FigureError):
        df.read_log(p)


def test_bench_figures_reads_post_or_command_log(tmp_path):
    (tmp_path / "spec" / "top" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "top" / "tt" / "post.log").write_text("t90_ns = 23.7\n")
    (tmp_path / "spec" / "model" / "ss").mkdir(parents=True)
    (tmp_path / "spec" / "model" / "ss" / "command.log").write_text("freq_err_pct = 0.31\n")
    assert df.bench_figures(tmp_path, "top", "tt") == {"t90_ns": 23.7}
    assert df.bench_figures(tmp_path, "model", "ss") == {"freq_err_pct": 0.31}
    with pytest.raises(df.FigureError):
        df.bench_figures(tmp_path, "top", "ff")
    with pytest.raises(df.FigureError):
        df.need({"a": 1.0}, "b", "top at tt")


def test_worst_point_both_orders():
    assert df.worst_point([("tt", 1.68), ("tt_band_0_vc_1", 1.75)]) == (1.75, "tt_band_0_vc_1")
    assert df.worst_point([("tt_band_0_vc_1", 1.75), ("tt", 1.68)]) == (1.75, "tt_band_0_vc_1")
    with pytest.raises(df.FigureError):
        df.worst_point([])


def test_top_points_name_the_startup_runs():
    assert df.top_points("ss") == ["ss", "ss_band_0_vc_0", "ss_band_0_vc_1", "ss_band_3_vc_0",
                                   "ss_band_3_vc_1"]


def test_bench_figures_add_the_decks_own_prints(tmp_path):
    d = tmp_path / "spec" / "top" / "tt"
    d.mkdir(parents=True)
    (d / "post.log").write_text("fosc_ghz = 2.15\n")
    (d / "run.log").write_text("Circuit: top\niref_off_v = 4.3568e-01\nDoing analysis at TEMP = 27\n")
    assert df.bench_figures(tmp_path, "top", "tt") == {"fosc_ghz": 2.15, "iref_off_v": 0.43568}
    (d / "run.log").write_text("fosc_ghz = 2.2\n")
    with pytest.raises(df.FigureError):
        df.bench_figures(tmp_path, "top", "tt")


def write_top(folder, vmax, note):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"fosc_ghz = 2.15\nvmax_v = {vmax}\n# vmax_v: {note}\n")


def test_point_corner_takes_the_longest_name():
    names = ["x_ss_1v32", "x_ss_1v32_lowrc", "ff"]
    assert df.point_corner("x_ss_1v32_lowrc_band_0.0_vc_1.0_vdd_1.32", names) == "x_ss_1v32_lowrc"
    assert df.point_corner("x_ss_1v32_band_3.0_vc_0.0_vdd_1.32", names) == "x_ss_1v32"
    assert df.point_corner("ff", names) == "ff"
    assert df.point_corner("ff_band_0_vc_1", names) == "ff"
    assert df.point_corner("ffx", names) is None
    assert df.point_label("ff_band_3_vc_0") == "code 3, vc 0"
    assert df.point_label("x_tt_0c_band_1.0_vc_0.5_vdd_1.2") == "code 1, vc 0.5"
    assert df.point_label("tt") == "centre"


def test_stress_device_rows_pick_the_worst_run_both_orders(tmp_path):
    for order in ((1.71, 1.79), (1.79, 1.71)):
        run = tmp_path / f"run_{order[0]}"
        write_top(run / "spec" / "top" / "ff", order[0], "|VGB| of XM1 in buf")
        write_top(run / "spec" / "top" / "ff_band_0_vc_1", order[1], "|VGD| of XS0 in bank")
        (n, v, note, where), = df.stress_device_rows([run], ["ff"])
        assert n == "ff" and v == max(order)
        if order[1] > order[0]:
            assert (note, where) == ("|VGD| of XS0 in bank", "code 0, vc 1")
        else:
            assert (note, where) == ("|VGB| of XM1 in buf", "centre")


def test_stress_device_rows_pass_over_the_power_ups(tmp_path):
    run = tmp_path / "run"
    write_top(run / "spec" / "top" / "ff", 1.69, "|VGB| of XM1 in buf")
    pu = run / "spec" / "top" / "ff_band_0_bdrive_1_sink_1_tramp_1e-08_vc_1"
    pu.mkdir(parents=True)
    (pu / "post.log").write_text("tank_ref_mvpp = 2800\nt90_pu_ns = 17.7\npu_end_pct = 98.2\n")
    assert df.stress_device_rows([run], ["ff"]) == [("ff", 1.69, "|VGB| of XM1 in buf", "centre")]
    # a plain start whose point names tramp = 0 is read, and its label is the point's
    write_top(run / "spec" / "top" / "ff_band_0_bdrive_0.0_sink_0.0_tramp_0.0_vc_1.0_vdd_1.32", 1.75,
              "|VGD| of XS0 in bank")
    assert df.stress_device_rows([run], ["ff"])[0][1:] == (1.75, "|VGD| of XS0 in bank", "code 0, vc 1")
    assert df.is_powerup("tt_band_3_bdrive_1_sink_1_tramp_1e-06_vc_0")
    assert not df.is_powerup("tt_band_3_vc_0")


def test_stress_device_rows_missing_corner_or_note_fails(tmp_path):
    run = tmp_path / "run"
    write_top(run / "spec" / "top" / "tt", 1.5, "|VGS| of XM2 in pair")
    with pytest.raises(df.FigureError):
        df.stress_device_rows([run], ["tt", "ff"])
    d = run / "spec" / "top" / "ss"
    d.mkdir(parents=True)
    (d / "post.log").write_text("vmax_v = 1.4\n")
    with pytest.raises(df.FigureError):
        df.stress_device_rows([run], ["ss"])
    with pytest.raises(df.FigureError):
        df.stress_device_rows([tmp_path / "none"], ["tt"])


def write_pnoise(run, corner, ests, worst=None, code=1):
    d = Path(run) / "spec" / "pnoise" / corner
    d.mkdir(parents=True)
    lines = [f"pn1m_est_dbc = {max(ests) if worst is None else worst}", f"pn_code = {code}"]
    for t, e in zip(df.PN_TARGETS_MHZ, ests):
        lines += [f"pn_f{t}_dbc = {e}", f"pn_f{t}_vctrl_v = 0.6", f"pn_f{t}_f_ghz = {t / 1000}"]
    (d / "command.log").write_text("\n".join(lines) + "\n")


def test_pn_points_table_gives_each_point_and_the_worst(tmp_path, monkeypatch):
    monkeypatch.setattr(df, "corners", lambda: [("tt", 1.2), ("ff", 1.32)])
    write_pnoise(tmp_path, "tt", [-116.0, -115.0, -114.5])
    write_pnoise(tmp_path, "ff", [-111.0, -113.0, -114.0], code=0)
    table = df.pn_points_table(tmp_path).splitlines()
    assert table[2].startswith("| tt | 1 |") and table[2].endswith("| -114.50 |")
    assert table[3].startswith("| ff | 0 |") and table[3].endswith("| -111.00 |")
    assert "0.600, 2.1100, -111.00" in table[3]


def test_pn_points_table_worst_must_be_the_highest(tmp_path, monkeypatch):
    monkeypatch.setattr(df, "corners", lambda: [("tt", 1.2)])
    write_pnoise(tmp_path, "tt", [-116.0, -115.0, -114.5], worst=-116.0)
    with pytest.raises(df.FigureError):
        df.pn_points_table(tmp_path)


def test_pn_points_table_missing_point_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(df, "corners", lambda: [("tt", 1.2)])
    d = tmp_path / "spec" / "pnoise" / "tt"
    d.mkdir(parents=True)
    (d / "command.log").write_text("pn1m_est_dbc = -115\npn_code = 1\npn_f2110_dbc = -115\n")
    with pytest.raises(df.FigureError):
        df.pn_points_table(tmp_path)


def test_pn_points_table_adds_the_crossings_from_review_folders(tmp_path, monkeypatch):
    monkeypatch.setattr(df, "corners", lambda: [("tt", 1.2)])
    monkeypatch.setattr(df, "crossing_names", lambda: ["x_a", "x_b"])
    write_pnoise(tmp_path / "ci", "tt", [-116.0, -115.0, -114.5])
    write_pnoise(tmp_path / "ra", "x_a", [-113.0, -112.5, -112.0])
    write_pnoise(tmp_path / "rb", "x_b", [-110.5, -111.0, -111.5], code=2)
    table = df.pn_points_table(tmp_path / "ci", [tmp_path / "rb", tmp_path / "ra"]).splitlines()
    assert [r.split(" | ")[0] for r in table[2:]] == ["| tt", "| x_a", "| x_b"]
    assert table[3].endswith("| -112.00 |") and table[4].endswith("| -110.50 |")
    assert table[4].startswith("| x_b | 2 |")


def test_pn_points_table_crossing_missing_or_twice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(df, "corners", lambda: [("tt", 1.2)])
    monkeypatch.setattr(df, "crossing_names", lambda: ["x_a"])
    write_pnoise(tmp_path / "ci", "tt", [-116.0, -115.0, -114.5])
    with pytest.raises(df.FigureError):
        df.pn_points_table(tmp_path / "ci", [tmp_path / "ci"])
    write_pnoise(tmp_path / "ra", "x_a", [-113.0, -112.5, -112.0])
    write_pnoise(tmp_path / "rb", "x_a", [-113.0, -112.5, -112.0])
    with pytest.raises(df.FigureError):
        df.pn_points_table(tmp_path / "ci", [tmp_path / "ra", tmp_path / "rb"])


def test_powerup_table_reads_each_point_and_the_lowest_end(tmp_path):
    corners = [n for n, _ in df.corners()]
    for k, n in enumerate(corners):
        for b, v in df.STARTUP_POINTS:
            for ramp, extra in zip(df.POWERUP_RAMPS, (0.0, 0.5)):
                d = (tmp_path / "spec" / "top"
                     / f"{n}_band_{b}_bdrive_1_sink_1_tramp_{ramp}_vc_{v}")
                d.mkdir(parents=True)
                t90 = 20 + k + b + v / 10 + extra
                end = 99.0 - b - v - extra
                (d / "post.log").write_text(f"tank_ref_mvpp = 1600\nt90_pu_ns = {t90}\n"
                                            f"pu_end_pct = {end}\n")
    lines = df.powerup_table(tmp_path).splitlines()
    assert len(lines) == 2 + len(corners)
    # the second corner: code 3, VCTRL VDD - 0.2 V reads 24.1 after 10 ns and 24.6 after 1 us;
    # its lowest end level is 99 - 3 - 1 - 0.5
    row = lines[3].split(" | ")
    assert row[0] == f"| {corners[1]}"
    assert row[4] == "24.1 / 24.6"
    assert row[5] == "94.5 |"
    # a missing point fails
    missing = tmp_path / "spec" / "top" / f"{corners[0]}_band_0_bdrive_1_sink_1_tramp_1e-06_vc_0"
    (missing / "post.log").unlink()
    with pytest.raises(df.FigureError):
        df.powerup_table(tmp_path)
