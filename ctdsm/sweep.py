# ----------------------------------------------------------------------
# sweep.py             Loop coefficients over RC and loop delay
# ----------------------------------------------------------------------
import argparse
import sys

import numpy as np

from ctdsm import loop, measure

RECORD     = 8192
SIGNAL_BIN = 37           # 903 kHz, third harmonic and its leakage in band
BAND_BIN   = int(3e6 / 200e6 * RECORD)
SETTLE     = 256
LSB_MV     = 125.0        # differential


def sqnr(settings):
    u = loop.sine(SETTLE + RECORD, SIGNAL_BIN, RECORD)
    codes, peak = loop.run(settings, u)
    levels = loop.LEVELS[codes[SETTLE:]]
    return measure.sndr_db(levels, SIGNAL_BIN, BAND_BIN), peak[SETTLE:].max()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.sweep")
    parser.add_argument("--k1", type=float, default=0.45)
    parser.add_argument("--k2", type=float, default=1.05)
    parser.add_argument("--g", type=float, default=0.004)
    parser.add_argument("--k0", type=float, default=0.5)
    parser.add_argument("--rc", type=float, nargs="+", default=[0.80, 0.90, 1.00, 1.10, 1.22])
    parser.add_argument("--td", type=float, nargs="+", default=[0.53, 0.57, 0.61, 0.65, 0.68])
    args = parser.parse_args(argv)

    print(f"k1 {args.k1}/Ts^2  k2 {args.k2}/Ts  g {args.g}/Ts^2  k0 {args.k0}")
    print(f"{'rc':>5} {'td/Ts':>6} {'SQNR/dB':>8} {'INT2/LSB':>9} {'INT2/mV':>8}")
    results = []
    for rc in args.rc:
        for td in args.td:
            settings = loop.Loop(args.k1, args.k2, args.g, args.k0, rc, td)
            value, peak = sqnr(settings)
            results.append((value, peak, rc, td))
            print(f"{rc:5.2f} {td:6.2f} {value:8.1f} {peak:9.2f} {peak * LSB_MV / 2:8.0f}")
    low = min(results)
    high = max(results, key=lambda row: row[1])
    print(f"worst SQNR {low[0]:.1f} dB at rc {low[2]:.2f}, td {low[3]:.2f} Ts")
    print(f"worst INT2 peak {high[1]:.2f} LSB ({high[1] * LSB_MV / 2:.0f} mV per side) "
          f"at rc {high[2]:.2f}, td {high[3]:.2f} Ts")
    return 0


if __name__ == "__main__":
    sys.exit(main())
