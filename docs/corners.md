# Corners, crossings and mismatch

Runs outside CI, on the final circuit (1:78 tail, 16.75 um fixed MIMs, the coil's leads) unless a
line says otherwise. Each names its command; every `signoff sim` run leaves its deck, log and
`spec/table.md` under the `--out` folder the Makefile gives (build/review/...). CI runs the five
locked corners (README, Results); this page adds what CI does not.

## Crossings

The specification's last paragraph: each block's shortest bench once at slow and cold at 1.32 V,
fast and hot at 1.08 V, slow transistors with low resistors and capacitors and fast ones with high,
and typical at 0 C and 70 C. The macro's benches exercise every block together (the gain bench the
pair, tail bias, varactors, bank and buffer load; the tune bench every band and control voltage;
the top bench the enable path, the buffer and the divider load), so each crossing runs the gain
bench, the tune bench and the top bench at the start-up row's points, as six extra corners in
`review/crossings.toml` (slow transistors with low R and C at 0 C is the locked ss_lowrc; its hot
twin is added). Command: `make review-crossings` (`signoff sim review/crossings.toml gain tune top
--corner X --samples 0`), **extracted** core.

| Crossing | Process, VDD, T, R/C | f centre (GHz) | div_in (mVpp) | t90 worst (ns) | excess gain | cover (MHz) | Kvco (MHz/V) | swing (mVpp) | power (mW) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_1v32 | ss, 1.32 V, 0 C, high | 2.094 | 560 | 22.9 | 2.95 | +38.4 | 192 | 1913 | 10.11 | every row met |
| x_ff_1v08 | ff, 1.08 V, 70 C, low | 2.216 | 634 | 21.8 | 3.96 | +9.6 | 197 | 2333 | 7.87 | every row met |
| x_ss_lowrc_hot | ss, 1.08 V, 70 C, low | 2.225 | 696 | 24.7 | 3.43 | +9.1 | 204 | 2291 | 7.18 | every row met |
| x_ff_highrc | ff, 1.32 V, 70 C, high | 2.116 | 633 | 20.4 | 2.29 | +21.8 | 211 | 1589 | 11.55 | every row met |
| x_tt_0c | tt, 1.2 V, 0 C | 2.136 | 637 | 25.2 | 4.02 | +25.8 | 179 | 2290 | 8.92 | every row met |
| x_tt_70c | tt, 1.2 V, 70 C | 2.176 | 635 | 23.7 | 2.94 | +15.6 | 204 | 1993 | 9.35 | every row met |

"Every row met" means every row that holds at every corner (main, startup, excess_gain, cover,
kvco) and the stretch start-up at 1.0 V (worst 32.2 ns, x_ff_highrc). The rows that the
specification names at one corner only are shown, not judged: the centre frequency (main_tt is a tt
row), swing (ss), power (tt; 11.55 mW at x_ff_highrc, 1.32 V and 70 C, is over 11 mW, which binds
at tt only). div_in is the smallest over the crossing's runs (the 1.0 V run included).

Notes:
- The cover margin is thinnest at x_ss_lowrc_hot (+9.1 MHz) and x_ff_1v08 (+9.6 MHz): both the
  fastest frequencies, against the +20 MHz or more at each locked corner. Nothing is unmended: no
  row is missed at a crossing.
- Earlier, three crossings ran on the schematic of the circuit before it was drawn (1:72 tail,
  estimated wire loads; build/review/crossings_sch_partial): x_ss_1v32 cover +23.2 MHz, x_ff_1v08
  +16.4 MHz, x_ss_lowrc_hot +13.6 MHz, every row met; the other three were stopped when the core
  was drawn and ran only on the extracted core (above).

## Mismatch

`startup_mc` stays in CI (10 samples at tt). Outside CI, 10 fixed-seed samples each
(`make review-mismatch`: `review/mismatch.toml` adds a sampled row to the gain bench at ss_hot and
to the tune bench at ss_lowrc), **extracted** core, mismatch on every merged device (m = mult, so
each carries the kit's mismatch for its whole width):

| Bench, corner | Figure | Nominal | 10 samples | sigma |
|---|---|---|---|---|
| gain, ss_hot | excess gain | 1.816 | 1.770 .. 1.843 | 0.027 |
| tune, ss_lowrc | cover margin | +22.4 MHz | +18.9 .. +26.0 MHz | - |
| tune, ss_lowrc | Kvco | 185.7 MHz/V | 183.8 .. 191.5 MHz/V | - |
| tune, ss_lowrc | smallest swing | 2539 mVpp | 2457 .. 2567 mVpp | - |
| tune, ss_lowrc | f, code 1, VDD/2 | - | 2.1777 .. 2.1895 GHz | 3.5 MHz |

Every sample meets every row; the worst sample's excess gain (1.77) is 0.03 under the 1.8 budget
and 0.27 over the 1.5 limit.

## The spread behind the band plan

`python3 design/spread.py build/signoff/resvane build/review/crossings/*`: the mean over the tune
bench's 20 points of f / f(tt), every corner and crossing, extracted:

| Corner | mean f / f(tt) |
|---|---|
| ss | 0.9678 (-3.22 %) |
| ss_hot | 0.9701 (-2.99 %) |
| x_ss_1v32 | 0.9708 (-2.92 %) |
| x_ff_highrc | 0.9753 (-2.47 %) |
| x_tt_0c | 0.9932 (-0.68 %) |
| x_tt_70c | 1.0089 (+0.89 %) |
| ss_lowrc | 1.0184 (+1.84 %) |
| ff | 1.0254 (+2.54 %) |
| x_ff_1v08 | 1.0315 (+3.15 %) |
| x_ss_lowrc_hot | 1.0362 (+3.62 %) |

Spread: s_lo = 3.22 %, s_hi = 3.62 %. The design plane now uses these in place of the +-3.5 % it
assumed (`design/plane.py`, SPREAD_LO and SPREAD_HI; `make plane`); its point stays at 2.55 nH,
W = 185 um (design/plane.txt).

## Kvco on nine control voltages per band (design review DR19)

`make review-kvco9` (the tune bench with npts = 9, 0.085 to 0.115 V steps, every corner, extracted):
the largest neighbour slope over any band, beside the five-point figure of the sign-off run.

| Corner | nine points | five points (`signoff run`) |
|---|---|---|
| tt | 190.0 MHz/V | 188.9 MHz/V |
| ss | 219.7 MHz/V | 218.1 MHz/V |
| ss_hot | 264.8 MHz/V | 264.3 MHz/V |
| ss_lowrc | 185.9 MHz/V | 185.7 MHz/V |
| ff | 175.5 MHz/V | 174.7 MHz/V |

The five points hold the peak within 0.9 %; the peak, 264.8 MHz/V at ss_hot, is within the
330 MHz/V budget and the 370 MHz/V limit. CI keeps five points.
