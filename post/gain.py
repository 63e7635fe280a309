"""Post script of the small-signal gain bench: 4 band codes x 3 control voltages (0.2 V, VDD/2,
VDD - 0.2 V), read from gain_b{B}_v{K}.dat (B = 0..3, K = 0..2), an .ac sweep near resonance.

Columns: frequency (Hz); zm_re, zm_im: differential impedance TP - TN of the whole macro at its
enabled symmetric operating point; zp_re, zp_im: that of the cross-coupled pair alone, biased
alike, between its drains (a complex vector written as two columns under one name is also read).

With Y = 1/Z, at the resonance f_r where Im(Y_macro) crosses zero going up:
  G_pair = Re(Y_pair), G_tank = Re(Y_macro) - G_pair (coil, varactor, bank, buffer, wiring),
  excess gain EG = -G_pair / G_tank            (resvane_meas.excess_gain)
Figures: eg_b{B}_v{K}, fres_b{B}_v{K}_ghz, and excess_gain = the smallest EG of the 12 points.
No resonance in a sweep, or G_tank <= 0, cannot be judged: the script exits non-zero.
"""

import resvane_meas as rm

BANDS = 4
POINTS = 3


def main():
    ap = rm.arg_parser(__doc__.splitlines()[0])
    args = ap.parse_args()
    folder = rm.run_dir(args)
    result = {}
    for b in range(BANDS):  # read and judge every point before printing anything
        for v in range(POINTS):
            name = f"b{b}_v{v}"
            path = folder / f"gain_{name}.dat"
            cols = rm.read_wrdata(path)
            if "frequency" not in cols:
                raise rm.MeasError(f"{path}: missing column frequency; has {', '.join(cols)}")
            f = cols["frequency"].real
            zm = rm.need_complex(cols, "zm", path)
            zp = rm.need_complex(cols, "zp", path)
            try:
                eg, fr, _, _ = rm.excess_gain(f, zm, zp)
            except rm.MeasError as err:
                raise rm.MeasError(f"{path}: {err}") from None
            result[name] = (eg, fr)
    for name, (eg, fr) in result.items():
        rm.emit(f"eg_{name}", eg)
        rm.emit(f"fres_{name}_ghz", fr / 1e9)
    worst = min(eg for eg, _ in result.values())
    rm.emit("excess_gain", worst)


if __name__ == "__main__":
    rm.main_guard(main)
