# ----------------------------------------------------------------------
# post.py              Figures from bench output files
# ----------------------------------------------------------------------
import argparse
import os
import sys

import numpy as np

from ctdsm import loop, measure
from ctdsm.measure import MeasureError

CLOCK_HZ   = 200e6
BAND_HZ    = 3e6
FULL_SCALE = 1.0         # V peak-to-peak differential
VCM        = 0.6

SWING_POINTS_MV = (50, 100, 150, 200, 250, 300, 350, 400, 450)     # per output


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def table(name, columns, min_rows=2):
    return measure.read_table(os.path.join(run_folder(), name), columns, min_rows)


def show(name, value):
    print(f"{name} = {value:.6g}")


# ---- Benches ------------------------------------------------------------

def loopgain(args):
    for file, vector, prefix in (("dm_loop.dat", "tdm", ""), ("cm_loop.dat", "tcm", "cmfb_")):
        data = table(file, ["frequency", f"real({vector})", f"imag({vector})"], 20)
        gain = data[f"real({vector})"] + 1j * data[f"imag({vector})"]
        ugb, margin = measure.loop_margins(data["frequency"], gain)
        show(f"{prefix}ugb_mhz", ugb / 1e6)
        show(f"{prefix}pm_deg", margin)


def evaluation_loopgain(args):
    data = table("drains.dat", ["comparator", "left", "right"], args.comparators)
    measure.check_evaluating(data["left"], data["right"], args.vdd)
    loopgain(args)


def swing(args):
    data = table("swing.dat", ["vod", "vid"], 20)
    least, middle = measure.gain_within(data["vod"], data["vid"], args.swing)
    show("gain_db", 20 * np.log10(middle))
    show("swing_gain_db", 20 * np.log10(least))
    swing_points(data["vod"], data["vid"])


def swing_points(vod, vid):
    """Gain at fixed output levels per side, and the reach of a monotonic transfer."""
    for side_mv in SWING_POINTS_MV:
        gain = measure.gain_at(vod, vid, 2 * side_mv / 1000)
        show(f"gain_at_{side_mv}mv_db", 20 * np.log10(gain))
    reach = measure.monotonic_reach(vod, vid, 2 * SWING_POINTS_MV[-1] / 1000)
    show("monotonic_mv", reach / 2 * 1000)


def startup(args):
    columns = ["time", "vdd_a", "i_a", "vdd_b", "i_b", "vdd_c", "i_c"]
    data = table("startup.dat", columns, 20)
    times = []
    for case in "abc":
        supply, current = data[f"vdd_{case}"], data[f"i_{case}"]
        final = current[-1]
        if final < args.min_ua * 1e-6:
            raise MeasureError(f"case {case}: final current {final * 1e6:.3g} uA, "
                               f"the bias did not start")
        reached = np.nonzero(supply >= 0.98 * supply[-1])[0]
        start = data["time"][reached[0]]
        settle = measure.settling_time(data["time"], current, start, 0.05 * final)
        show(f"settle_{case}_us", settle * 1e6)
        times.append(settle)
    show("settle_us", measure.worst(times) * 1e6)


def settle(args):
    """Threshold settling after each register edge of the decoder.

    A threshold counts from the register edge to its last excursion beyond
    the band before the comparators sample, just ahead of the next CLKC
    rise. The band is centred on the value late in the evaluation phase,
    when the comparator kickback has died away. Kickback after the sampling
    instant is passed over, unless the threshold was still outside the band
    when it was sampled.
    """
    columns = ["time", "clk", "clkc"] + [f"th{k}" for k in range(3)]
    data = table("settle.dat", columns, 100)
    t = data["time"]
    edges = measure.crossings(t, data["clk"], args.dvdd / 2, rising=True)
    samples = measure.crossings(t, data["clkc"], args.dvdd / 2, rising=True)
    edges = edges[edges >= args.after_ns * 1e-9]
    if len(edges) < 2:
        raise MeasureError("fewer than two register clock edges")
    tolerance = args.tol_mv * 1e-3
    times = []
    for start, following in zip(edges[:-1], edges[1:]):
        sample = samples[(samples > start) & (samples < following)]
        if len(sample) != 1:
            raise MeasureError(f"{len(sample)} comparator clock edges between register edges")
        end = following - args.guard_ns * 1e-9
        instant = sample[0] - args.sample_ns * 1e-9
        for k in range(3):
            trace = data[f"th{k}"]
            final = np.interp(end, t, trace)
            if abs(np.interp(instant, t, trace) - final) <= tolerance:
                window_end = instant
            else:
                window_end = end
            times.append(measure.settling_time(t, trace, start, tolerance, final=final,
                                               end=window_end))
    show("settle_ns", measure.worst(times) * 1e9)


def read_codes(name, dvdd):
    data = table(name, ["time", "clk", "rst_n", "dout1", "dout0", "int1p", "int1n", "int2p", "int2n"], 100)
    t = data["time"]
    release = measure.crossings(t, data["rst_n"], dvdd / 2, rising=True)
    if len(release) != 1:
        raise MeasureError(f"reset released {len(release)} times, expected once")
    edges, codes = measure.sample_codes(t, data["clk"], [data["dout1"], data["dout0"]],
                                        dvdd / 2, first_edge=release[0])
    return data, edges, codes


def level(codes):
    """Output level in full-scale units, -1 to +1."""
    return (np.asarray(codes) - 1.5) / 1.5


def dc(args):
    data, edges, codes = read_codes("dc.dat", args.dvdd)
    mean = measure.code_mean(codes, args.skip, args.count)
    measured = level(mean) * FULL_SCALE / 2
    show("code_mean", mean)
    show("input_v", measured)
    show("error_pct", abs(measured - args.input) / FULL_SCALE * 100)


def loop_codes(cycles, first_sample, tone_hz, amplitude_dbfs, phase_deg, substeps=32):
    """Codes of the behavioural loop for the bench's tone, from its first sample on.

    first_sample is the time in s at which the comparators decide the first
    code, and the tone is sin(2 pi f t + phase) in bench time.
    """
    amplitude = loop.FULL_SCALE_LSB * 10 ** (amplitude_dbfs / 20)
    t = first_sample + (np.arange(cycles * substeps) + 0.5) / substeps / CLOCK_HZ
    u = amplitude * np.sin(2 * np.pi * tone_hz * t + np.radians(phase_deg))
    codes, _ = loop.run(loop.Loop(), u, substeps)
    return codes


def sine(args):
    data, edges, codes = read_codes("sine.dat", args.dvdd)
    if len(codes) < args.skip + args.count:
        raise MeasureError(f"{len(codes)} codes, {args.skip + args.count} needed")
    window = codes[args.skip:args.skip + args.count]
    band = int(BAND_HZ / CLOCK_HZ * args.count)
    show("sndr_db", measure.sndr_db(level(window), args.bin, band))

    # the code read at a rising edge was decided one period earlier
    reference = loop_codes(args.skip + args.count, edges[0] - 1 / CLOCK_HZ,
                           args.bin / args.count * CLOCK_HZ, args.amplitude_dbfs, args.phase_deg)
    show("sndr_loop_db", measure.sndr_db(level(reference[args.skip:]), args.bin, band))
    inside = (data["time"] >= edges[args.skip]) & (data["time"] <= edges[args.skip + args.count - 1])
    # the per-side peak holds the comparator kickback on the common mode
    for stage in ("int1", "int2"):
        positive, negative = data[f"{stage}p"][inside], data[f"{stage}n"][inside]
        peak = max(np.max(np.abs(positive - VCM)), np.max(np.abs(negative - VCM)))
        show(f"{stage}_peak_mv", peak * 1e3)
        show(f"{stage}_half_diff_mv", np.max(np.abs(positive - negative)) / 2 * 1e3)
        show(f"{stage}_cm_mv", np.max(np.abs((positive + negative) / 2 - VCM)) * 1e3)


def edges(args):
    """Edge charge and switching delay of DAC1 unit 0 at each DAC net load.

    The charge that unit 0 delivers is read as the current into the N
    summing node less that into the P node, in each period between
    register edges (falling CLK).
    """
    loads = [load.strip() for load in args.loads.split(",") if load.strip()]
    if not loads:
        raise MeasureError("no DAC net load given")
    columns = ["time", "clk"]
    for load in loads:
        columns += [f"ip{load}", f"in{load}", f"swp{load}", f"swn{load}"]
    data = table("edges.dat", columns, 100)
    t = data["time"]
    bounds = measure.crossings(t, data["clk"], args.dvdd / 2, rising=False)
    errors = []
    for load in loads:
        current = data[f"in{load}"] - data[f"ip{load}"]
        charges = measure.window_integrals(t, current, bounds)
        error = measure.edge_charge_error(charges, np.diff(bounds)) * 1e15
        rise, fall = measure.switch_delays(t, data["clk"], data[f"swp{load}"], data[f"swn{load}"],
                                           args.dvdd / 2, args.node_level)
        show(f"charge_diff_{load}f_fc", error)
        show(f"delay_rise_{load}f_ps", rise * 1e12)
        show(f"delay_fall_{load}f_ps", fall * 1e12)
        errors.append(abs(error))
    show("charge_diff_fc", measure.worst(errors))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.post")
    sub = parser.add_subparsers(dest="bench", required=True)
    sub.add_parser("loopgain").set_defaults(run=loopgain)
    p = sub.add_parser("evaluation_loopgain")
    p.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    p.add_argument("--comparators", type=int, default=3)
    p.set_defaults(run=evaluation_loopgain)
    p = sub.add_parser("swing")
    p.add_argument("--swing", type=float, default=0.6, help="V differential")
    p.set_defaults(run=swing)
    p = sub.add_parser("startup")
    p.add_argument("--min-ua", type=float, default=5.0)
    p.set_defaults(run=startup)
    p = sub.add_parser("settle")
    p.add_argument("--dvdd", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "0") or 0))
    p.add_argument("--tol-mv", type=float, default=2.0)
    p.add_argument("--after-ns", type=float, default=0.0)
    p.add_argument("--guard-ns", type=float, default=0.25, help="final value this far before the next register edge")
    p.add_argument("--sample-ns", type=float, default=0.1, help="sampling instant this far before CLKC rises")
    p.set_defaults(run=settle)
    p = sub.add_parser("edges")
    p.add_argument("--dvdd", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "0") or 0))
    p.add_argument("--loads", default="20,40,80", help="fF, as in the column names")
    p.add_argument("--node-level", type=float, default=0.6, help="V, midway between the references")
    p.set_defaults(run=edges)
    for name, run, skip, count in (("dc", dc, 32, 256), ("sine", sine, 32, 1088)):
        p = sub.add_parser(name)
        p.add_argument("--dvdd", type=float, default=float(os.environ.get("SIGNOFF_DVDD", "0") or 0))
        p.add_argument("--skip", type=int, default=skip)
        p.add_argument("--count", type=int, default=count)
        if name == "dc":
            p.add_argument("--input", type=float, default=0.25, help="V differential")
        else:
            p.add_argument("--bin", type=int, default=5)
            p.add_argument("--amplitude-dbfs", type=float, default=-3.0)
            p.add_argument("--phase-deg", type=float, default=0.0, help="tone phase at t = 0")
        p.set_defaults(run=run)
    args = parser.parse_args(argv)
    if getattr(args, "dvdd", 1) <= 0:
        print("post: the digital supply is unknown (SIGNOFF_DVDD or --dvdd)", file=sys.stderr)
        return 2
    try:
        args.run(args)
    except MeasureError as error:
        print(f"post {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
