# ----------------------------------------------------------------------
# studies.py           Perturbed and crossed-corner runs outside CI
# ----------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

CONFIG  = "signoff/ctdsm.toml"
CROSSED = "signoff/studies/crossed.toml"
CROSSED_QUANTIZER = "signoff/studies/crossed_quantizer.toml"
OUT     = "build/studies"

# ---- Perturbations of the modulator decks ------------------------------
# Each case edits the deck or the fixture text and runs the listed benches
# at the listed corners. The sine copies are cut to 32 + 512 codes with
# the tone on bin 3, and each runs at every locked corner as committed and
# with three small changes that send the simulation down another path.
LOCKED_CORNERS = ["typ", "ss_m20C_1v08", "ss_85C_1v08", "ff_m20C_1v32"]

SHORT_SINE = [("'5 / 1088 * 200e6'", "'3 / 512 * 200e6'"),
              (" 5.625u 0 50p\n", " 2.745u 0 50p\n")]

DUTY45      = [("2.45n 5n)", "2.2n 5n)")]
LATE_CLOCK  = [("pulse(0 {dvdd} 2.5n ", "pulse(0 {dvdd} 2.501n ")]
PHASE60     = [("{ain}  {fin})", "{ain}  {fin} 0 0 60)"),
               ("{-ain} {fin})", "{-ain} {fin} 0 0 60)")]
TONE_UP     = [(".param ain = 0.176777\n", ".param ain = 0.1767771\n")]
INPUT_UP    = [("INPS  0 0.725\n", "INPS  0 0.7250001\n")]
SUPPLY_HIGH = [("{supply_start*vdd}", "{supply_start*(vdd+0.04)}"),
               ("{supply_start*dvdd}", "{supply_start*(dvdd+0.04)}"),
               ("100n {vdd})", "100n {vdd+0.04})"),
               ("100n {dvdd})", "100n {dvdd+0.04})")]


def short_sine(fixture=(), deck=(), post_options=""):
    return {"runs": [("sine", corner) for corner in LOCKED_CORNERS],
            "fixture": list(fixture),
            "deck": SHORT_SINE + list(deck),
            "post": [('post = "python3 -m ctdsm.post sine"',
                      f'post = "python3 -m ctdsm.post sine --count 512 --bin 3{post_options}"')]}


PERTURBED = {
    "short":            short_sine(),
    "short_duty45":     short_sine(fixture=DUTY45),
    "short_late_clock": short_sine(fixture=LATE_CLOCK, deck=TONE_UP),
    "short_phase60":    short_sine(deck=PHASE60, post_options=" --phase-deg 60"),
    "dc_late_clock":    {"runs": [("dc", corner) for corner in LOCKED_CORNERS],
                         "fixture": LATE_CLOCK, "deck": INPUT_UP},
    "dc_duty45":        {"runs": [("dc", "typ")], "fixture": DUTY45},
    "dc_supply_high":   {"runs": [("dc", "ss_m20C_1v08")], "fixture": SUPPLY_HIGH},
}

# ---- Input range: integrator peaks on shorter sine records ----------------
# 32 + 768 codes, tones on bins of 768 (bin 10 is 2.60 MHz, the highest
# whose Hann lobe stays in band), at the corner with the least OTA gain at
# the edge of its swing.
RANGE_CORNER = "ss_85C_1v08"
RANGE = {f"range_{name}": {"runs": [("sine", RANGE_CORNER)],
                           "deck": [(".param ain = 0.176777", f".param ain = {0.25 * 10 ** (dbfs / 20):.6f}"),
                                    ("'5 / 1088 * 200e6'", f"'{signal_bin} / 768 * 200e6'"),
                                    (" 5.625u 0 50p", " 4.04u 0 50p")],
                           "post": [('post = "python3 -m ctdsm.post sine"',
                                     f'post = "python3 -m ctdsm.post sine --count 768 --bin {signal_bin}"')]}
         for name, dbfs, signal_bin in (("m1dB_bin3", -1, 3), ("m1dB_bin10", -1, 10),
                                        ("m2dB_bin10", -2, 10), ("m4dB_bin10", -4, 10),
                                        ("m6dB_bin10", -6, 10))}

# ---- Crossed corners: the shortest bench of each block -----------------
CROSSED_CORNERS = ["ss_m20C_1v32", "ff_85C_1v08", "ss_bcs_85C_1v08", "ff_wcs_m20C_1v32"]
CROSSED_BENCHES = ["ota1", "ota2", "ota1_swing", "ota2_swing", "startup", "matrix", "settle",
                   "dac_edges", "dac_static"]
CROSSED_MODULATOR = [("sine", "ss_bcs_85C_1v08")]
# The drawn quantizer's bench runs on its extracted netlist.
CROSSED_DRAWN = ["reference_settling"]


class StudyError(Exception):
    pass


def edit(text, changes, where):
    for old, new in changes:
        if text.count(old) != 1:
            raise StudyError(f"{where}: '{old.strip()}' found {text.count(old)} times, expected once")
        text = text.replace(old, new)
    return text


def read(path):
    with open(path) as handle:
        return handle.read()


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def write_case(name, case):
    """Deck, fixture and configuration copies of one perturbed case."""
    folder = os.path.join(OUT, "decks", name)
    fixture = edit(read("benches/modulator_fixture.spice"), case.get("fixture", []), f"{name} fixture")
    write(os.path.join(folder, "modulator_fixture.spice"), fixture)
    config = read(CONFIG)
    used = set()
    for bench in sorted({bench for bench, _ in case["runs"]}):
        deck = read(f"benches/{bench}.sp")
        deck = edit(deck, [("$ROOT/benches/modulator_fixture.spice",
                            f"$ROOT/{folder}/modulator_fixture.spice")], f"{name} {bench}")
        changes = [change for change in case.get("deck", []) if change[0] in deck]
        used.update(old for old, _ in changes)
        deck = edit(deck, changes, f"{name} {bench}")
        write(os.path.join(folder, f"{bench}.sp"), deck)
        config = edit(config, [(f'deck = "benches/{bench}.sp"', f'deck = "{folder}/{bench}.sp"')],
                      f"{name} config")
    unused = [old.strip() for old, _ in case.get("deck", []) if old not in used]
    if unused:
        raise StudyError(f"{name}: '{unused[0]}' found in no deck")
    config = edit(config, case.get("post", []), f"{name} config")
    path = os.path.join(folder, "ctdsm.toml")
    write(path, config)
    return path


def classify(log, bench, corner):
    """Status and detail of one run from the log of signoff sim."""
    stops = re.findall(r"(timestep too small[^\n]*)", log, re.IGNORECASE)
    if stops:
        return "FAILED", stops[0]
    figures = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", log, re.MULTILINE)
    if not figures or not re.search(r"\w+=\S", figures.group(1)) or "ngspice:" in figures.group(1):
        return "FAILED", figures.group(1) if figures else "no figures"
    missed = re.findall(r"^row (\S+), missed", log, re.MULTILINE)
    return "ran through", figures.group(1) + "".join(f"; {row} missed" for row in missed)


def simulate(job):
    """One signoff sim run, with the CPU time of it and its simulators."""
    label, config, bench, corner = job
    out = os.path.join(OUT, "runs", label)
    logs = os.path.join(OUT, "logs")
    os.makedirs(logs, exist_ok=True)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", out]
    with open(os.path.join(logs, f"{label}.log"), "w+") as log_file:
        process = subprocess.Popen(command, stdout=log_file, stderr=subprocess.STDOUT)
        _, code, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(code)
        log_file.seek(0)
        log = log_file.read()
    status, detail = classify(log, bench, corner)
    if status == "FAILED" and detail == "no figures":
        detail = f"exit {process.returncode}, no figures"
    return label, status, detail, usage.ru_utime + usage.ru_stime


def run_jobs(jobs, workers):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(simulate, jobs))
    lines = [f"{label:34s} {status:12s} {cpu:7.0f} s  {detail}" for label, status, detail, cpu in results]
    return results, lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ctdsm.studies")
    parser.add_argument("study", choices=["perturbed", "range", "crossed"])
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="+", help="run only these labels")
    args = parser.parse_args(argv)

    try:
        if args.study in ("perturbed", "range"):
            jobs = []
            cases = PERTURBED if args.study == "perturbed" else RANGE
            for name, case in cases.items():
                config = write_case(name, case)
                jobs += [(f"{name}-{bench}-{corner}", config, bench, corner)
                         for bench, corner in case["runs"]]
        else:
            jobs = [(f"{bench}-{corner}", CROSSED, bench, corner)
                    for corner in CROSSED_CORNERS for bench in CROSSED_BENCHES]
            jobs += [(f"{bench}-{corner}", CROSSED, bench, corner)
                     for bench, corner in CROSSED_MODULATOR]
            jobs += [(f"{bench}-{corner}", CROSSED_QUANTIZER, bench, corner)
                     for corner in CROSSED_CORNERS for bench in CROSSED_DRAWN]
    except (OSError, StudyError) as error:
        print(f"studies: {error}", file=sys.stderr)
        return 2

    if args.only:
        unknown = set(args.only) - {job[0] for job in jobs}
        if unknown:
            print(f"studies: no run labelled {', '.join(sorted(unknown))}", file=sys.stderr)
            return 2
        jobs = [job for job in jobs if job[0] in args.only]
    results, lines = run_jobs(jobs, args.jobs)
    name = args.study if not args.only else f"{args.study}-only"
    write(os.path.join(OUT, f"{name}.txt"), "\n".join(lines) + "\n")
    print("\n".join(lines))
    failed = sum(status != "ran through" for _, status, _, _ in results)
    print(f"{len(results) - failed} ran through, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
