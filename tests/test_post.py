# ----------------------------------------------------------------------
# test_post.py         Bench figures from known output files
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from ctdsm import measure, post


def write(folder, name, columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(rows)]
    (folder / name).write_text("\n".join(lines) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ---- Loop gain ---------------------------------------------------------

def loop_file(folder, name, vector, gain_scale=1.0, pole2=1e8):
    freq = np.logspace(3, 10, 701)
    gain = gain_scale * 1e4 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / pole2))
    write(folder, name, ["frequency", f"real({vector})", f"imag({vector})"],
          [freq, gain.real, gain.imag])


def test_loopgain(folder, capsys):
    loop_file(folder, "dm_loop.dat", "tdm")
    loop_file(folder, "cm_loop.dat", "tcm", pole2=1e9)
    assert post.main(["loopgain"]) == 0
    got = figures(capsys)
    assert got["ugb_mhz"] == pytest.approx(78.6, rel=3e-3)
    assert got["pm_deg"] == pytest.approx(51.8, abs=0.3)
    assert got["cmfb_pm_deg"] > 80


def test_loopgain_without_cmfb_file_fails(folder):
    loop_file(folder, "dm_loop.dat", "tdm")
    assert post.main(["loopgain"]) == 1


def test_loopgain_with_swapped_vector_fails(folder):
    loop_file(folder, "dm_loop.dat", "tcm")
    loop_file(folder, "cm_loop.dat", "tcm")
    assert post.main(["loopgain"]) == 1




def drains_file(folder, left, right):
    write(folder, "drains.dat", ["comparator", "left", "right"], [np.arange(len(left)), left, right])


def test_evaluation_loopgain(folder, capsys):
    loop_file(folder, "dm_loop.dat", "tdm")
    loop_file(folder, "cm_loop.dat", "tcm", pole2=1e9)
    drains_file(folder, [0.027, 0.028, 0.03], [0.03, 0.029, 0.027])
    assert post.main(["evaluation_loopgain", "--vdd", "1.2"]) == 0
    got = figures(capsys)
    assert got["ugb_mhz"] == pytest.approx(78.6, rel=3e-3)
    assert got["pm_deg"] == pytest.approx(51.8, abs=0.3)


@pytest.mark.parametrize("left, right", [([0.03, 1.2, 0.03], [0.03, 1.2, 0.03]), ([0.03, 0.03], [0.03, 0.03])])
def test_evaluation_loopgain_in_reset_or_short_fails(folder, left, right):
    loop_file(folder, "dm_loop.dat", "tdm")
    loop_file(folder, "cm_loop.dat", "tcm", pole2=1e9)
    drains_file(folder, left, right)
    assert post.main(["evaluation_loopgain", "--vdd", "1.2"]) == 1


def test_evaluation_loopgain_without_drains_file_fails(folder):
    loop_file(folder, "dm_loop.dat", "tdm")
    loop_file(folder, "cm_loop.dat", "tcm", pole2=1e9)
    assert post.main(["evaluation_loopgain", "--vdd", "1.2"]) == 1

# ---- Gain against swing ------------------------------------------------

def swing_file(folder, gain, low=-1.0, high=1.0, columns=("vod", "vid")):
    vod = np.arange(low, high + 5e-4, 1e-3)
    middle = 0.5 * (vod[1:] + vod[:-1])
    vid = np.concatenate([[0.0], np.cumsum(np.diff(vod) / gain(middle))])
    write(folder, "swing.dat", list(columns), [vod, vid - np.interp(0.0, vod, vid)])


def test_swing_points(folder, capsys):
    swing_file(folder, lambda v: np.where(v < -0.7, -100.0, 1000 * (1 - np.where(v > 0, 1.0, 0.5) * v ** 2)))
    assert post.main(["swing"]) == 0
    got = figures(capsys)
    assert got["gain_db"] == pytest.approx(60.0, abs=0.01)
    assert got["swing_gain_db"] == pytest.approx(20 * math.log10(640), abs=0.02)
    assert got["gain_at_200mv_db"] == pytest.approx(20 * math.log10(840), abs=0.01)
    assert got["gain_at_300mv_db"] == pytest.approx(20 * math.log10(640), abs=0.01)
    assert got["gain_at_450mv_db"] == pytest.approx(20 * math.log10(100), abs=0.01)
    assert got["monotonic_mv"] == pytest.approx(350, abs=1)


def test_swing_short_sweep_fails(folder):
    swing_file(folder, lambda v: 1000 + 0 * v, low=-0.8, high=0.8)
    assert post.main(["swing"]) == 1


def test_swing_swapped_columns_fail(folder):
    swing_file(folder, lambda v: 1000 + 0 * v, columns=("vid", "vod"))
    assert post.main(["swing"]) == 1


# ---- Start-up ----------------------------------------------------------

def startup_file(folder, taus, finals=(20e-6, 20e-6, 20e-6)):
    t = np.linspace(0, 3e-6, 3001)
    rows = [t]
    for tau, final in zip(taus, finals):
        supply = np.minimum(t / 0.1e-6, 1.0) * 1.2
        current = final * (1 - np.exp(-np.maximum(t - 0.1e-6, 0) / tau))
        rows += [supply, current]
    write(folder, "startup.dat", ["time", "vdd_a", "i_a", "vdd_b", "i_b", "vdd_c", "i_c"], rows)


@pytest.mark.parametrize("taus", [(0.1e-6, 0.2e-6, 0.1e-6), (0.2e-6, 0.1e-6, 0.1e-6)])
def test_startup_takes_worst_case(folder, capsys, taus):
    startup_file(folder, taus)
    assert post.main(["startup"]) == 0
    got = figures(capsys)
    start = 0.098e-6
    expected = 0.1e-6 - start + 0.2e-6 * math.log(20)
    assert got["settle_us"] == pytest.approx(expected * 1e6, rel=0.01)


def test_dead_bias_fails(folder):
    startup_file(folder, (0.1e-6, 0.1e-6, 0.1e-6), finals=(20e-6, 20e-6, 1e-9))
    assert post.main(["startup"]) == 1


# ---- Threshold settling ------------------------------------------------

def settle_file(folder, taus, steps=(0.19, -0.19, 0.06, -0.06), kick=0.0, late=0.0):
    period, step = 5e-9, 5e-12
    t = np.arange(0, period * (len(steps) + 1), step)
    clock = np.where((t % period) >= period / 2, 1.2, 0.0)
    comparator_clock = 1.2 - clock
    rows = [t, clock, comparator_clock]
    for tau in taus:
        value = np.zeros_like(t)
        level = 0.0
        for n, jump in enumerate(steps):
            edge = n * period + period / 2
            after = t >= edge
            target = level + jump
            value[after] = target + (level - target) * np.exp(-(t[after] - edge - late) / tau) * (t[after] - edge >= late) \
                + (level - target) * (t[after] - edge < late)
            # comparator kickback just after the sampling instant
            kicked = (t >= edge + period / 2 + 0.02e-9) & (t < edge + period / 2 + 0.3e-9)
            value[kicked] += kick
            level = target
        rows.append(value)
    write(folder, "settle.dat", ["time", "clk", "clkc", "th0", "th1", "th2"], rows)
    return math.log(0.19 / 2e-3)


@pytest.mark.parametrize("taus", [(0.1e-9, 0.3e-9, 0.2e-9), (0.3e-9, 0.1e-9, 0.2e-9)])
def test_settle_takes_worst_step(folder, capsys, taus):
    ratio = settle_file(folder, taus)
    assert post.main(["settle", "--dvdd", "1.2"]) == 0
    assert figures(capsys)["settle_ns"] == pytest.approx(0.3 * ratio, rel=0.02)


def test_kickback_after_sampling_is_passed_over(folder, capsys):
    ratio = settle_file(folder, (0.1e-9, 0.1e-9, 0.1e-9), kick=0.02)
    assert post.main(["settle", "--dvdd", "1.2"]) == 0
    assert figures(capsys)["settle_ns"] == pytest.approx(0.1 * ratio, rel=0.02)


def test_threshold_unsettled_at_sampling_counts_past_it(folder, capsys):
    settle_file(folder, (0.1e-9, 0.1e-9, 0.1e-9), kick=0.02, late=2.2e-9)
    assert post.main(["settle", "--dvdd", "1.2"]) == 0
    assert figures(capsys)["settle_ns"] > 2.8


def test_settle_without_clock_edges_fails(folder):
    write(folder, "settle.dat", ["time", "clk", "clkc", "th0", "th1", "th2"],
          [np.linspace(0, 1e-9, 200)] + [np.zeros(200)] * 5)
    assert post.main(["settle", "--dvdd", "1.2"]) == 1


# ---- Output codes ------------------------------------------------------

def code_file(folder, name, codes, int2_amplitude=0.1, vdd=1.2, int1_cm=0.0, int2_cm=0.0):
    period, step = 5e-9, 0.1e-9
    release = 2 * period + 1e-9
    t = np.arange(0, (len(codes) + 3) * period, step)
    clock = np.where((t % period) >= period / 2, vdd, 0.0)
    reset = np.where(t >= release, vdd, 0.0)
    # codes change after each falling edge, the first one after the edge at 3.5 Ts
    index = np.clip(np.floor((t - 0.5 * period) / period).astype(int) - 2, 0, len(codes) - 1)
    value = np.where(t < 3.5 * period, 2, np.asarray(codes)[index])
    int2 = int2_amplitude * np.sin(2 * np.pi * t / (40 * period))
    write(folder, name, ["time", "clk", "rst_n", "dout1", "dout0", "int1p", "int1n", "int2p", "int2n"],
          [t, clock, reset, vdd * (value >> 1 & 1), vdd * (value & 1), 0.6 + int1_cm - 0.5 * int2,
           0.6 + int1_cm + 0.5 * int2, 0.6 + int2_cm + int2, 0.6 + int2_cm - int2])


@pytest.mark.parametrize("code, error", [(2.25, 0.0), (2.0, 25 / 3), (0.75, 50.0)])
def test_dc_error(folder, capsys, code, error):
    pattern = {2.25: [2, 2, 2, 3], 2.0: [2], 0.75: [0, 1, 1, 1]}[code]
    codes = (pattern * 300)[:300]
    code_file(folder, "dc.dat", codes)
    assert post.main(["dc", "--dvdd", "1.2", "--skip", "4", "--count", "256"]) == 0
    got = figures(capsys)
    assert got["code_mean"] == pytest.approx(code)
    assert got["error_pct"] == pytest.approx(error, abs=1e-4)


def test_dc_short_record_fails(folder):
    code_file(folder, "dc.dat", [2] * 100)
    assert post.main(["dc", "--dvdd", "1.2"]) == 1


def test_dc_without_supply_value_fails(folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DVDD", raising=False)
    code_file(folder, "dc.dat", [2] * 300)
    assert post.main(["dc"]) == 2


def test_sine_figures(folder, capsys):
    n = 1088
    wave = 1.5 + 1.49 * np.sin(2 * np.pi * 5 * np.arange(n + 80) / n)
    codes = np.clip(np.round(wave), 0, 3).astype(int)
    code_file(folder, "sine.dat", codes, int2_amplitude=0.15)
    assert post.main(["sine", "--dvdd", "1.2", "--skip", "8", "--count", str(n)]) == 0
    got = figures(capsys)
    # the first sampled code is the reset code, the first loop code the next
    expected = measure.sndr_db((codes[7:7 + n] - 1.5) / 1.5, 5, 16)
    assert got["sndr_db"] == pytest.approx(expected, abs=1e-3)
    assert got["int2_peak_mv"] == pytest.approx(150, rel=0.01)
    assert got["int1_peak_mv"] == pytest.approx(75, rel=0.01)


def test_sine_separates_common_mode(folder, capsys):
    n = 1088
    codes = np.clip(np.round(1.5 + 1.49 * np.sin(2 * np.pi * 5 * np.arange(n + 80) / n)), 0, 3).astype(int)
    code_file(folder, "sine.dat", codes, int2_amplitude=0.15, int1_cm=-0.01, int2_cm=0.03)
    assert post.main(["sine", "--dvdd", "1.2", "--skip", "8", "--count", str(n)]) == 0
    got = figures(capsys)
    assert got["int2_peak_mv"] == pytest.approx(180, rel=0.01)
    assert got["int2_half_diff_mv"] == pytest.approx(150, rel=0.01)
    assert got["int2_cm_mv"] == pytest.approx(30, rel=0.01)
    assert got["int1_peak_mv"] == pytest.approx(85, rel=0.01)
    assert got["int1_half_diff_mv"] == pytest.approx(75, rel=0.01)
    assert got["int1_cm_mv"] == pytest.approx(10, rel=0.01)


def fitted_tone(levels, cycles_per_record):
    n = np.arange(len(levels))
    basis = np.column_stack([np.sin(2 * np.pi * cycles_per_record * n / len(levels)),
                             np.cos(2 * np.pi * cycles_per_record * n / len(levels))])
    (a, b), *_ = np.linalg.lstsq(basis, levels, rcond=None)
    return np.hypot(a, b), np.degrees(np.arctan2(b, a))


@pytest.mark.parametrize("dbfs, phase", [(-3.0, 0.0), (-9.0, 60.0), (-3.0, -90.0)])
def test_loop_codes_follow_the_tone(dbfs, phase):
    n = 1088
    codes = post.loop_codes(32 + n, 0.0, 5 / n * post.CLOCK_HZ, dbfs, phase)
    amplitude, start = fitted_tone(post.level(codes[32:]), 5)
    # the loop's signal transfer is close to one in band, with a small lag
    assert amplitude == pytest.approx(10 ** (dbfs / 20), rel=0.03)
    expected = phase + 360 * 5 * 32 / n
    assert (start - expected + 180) % 360 - 180 == pytest.approx(0, abs=6)


def test_sine_prints_the_loop_figure(folder, capsys):
    n = 1088
    codes = np.clip(np.round(1.5 + 1.49 * np.sin(2 * np.pi * 5 * np.arange(n + 80) / n)), 0, 3).astype(int)
    code_file(folder, "sine.dat", codes)
    results = []
    for phase in ("0", "60"):
        assert post.main(["sine", "--dvdd", "1.2", "--skip", "8", "--count", str(n), "--phase-deg", phase]) == 0
        results.append(figures(capsys)["sndr_loop_db"])
    assert 60 < results[0] < 80 and 60 < results[1] < 80
    assert results[0] != results[1]


# ---- DAC edges ---------------------------------------------------------

UNIT_AMPS = 8.33e-6


def ramp(t, instant, width=20e-12):
    return np.clip((t - instant) / width + 0.5, 0.0, 1.0)


def edges_file(folder, skews, columns=None):
    """Bit runs of four periods behind register edges at 5 ns steps.

    skews maps each load to its (rise, fall) delay after the clock falls.
    """
    period, step = 5e-9, 5e-12
    t = np.arange(0, 101e-9 + step / 2, step)
    phase = t % period
    distance = np.where(phase < period / 4, -phase, np.minimum(phase - period / 2, period - phase))
    clock = 1.2 * np.clip(0.5 + distance / 50e-12, 0, 1)
    bits = [1] * 4 + ([0] * 4 + [1] * 4) * 2
    rows = [t, clock]
    names = ["time", "clk"]
    for load, (rise, fall) in skews.items():
        level = np.ones_like(t)
        for k in range(1, len(bits)):
            if bits[k] != bits[k - 1]:
                instant = (k + 1) * period + (rise if bits[k] else fall)
                edge = ramp(t, instant)
                level = np.where(t >= instant - 20e-12, edge if bits[k] else 1 - edge, level)
        signed = 2 * level - 1
        rows += [-UNIT_AMPS * signed - 16.7e-6, UNIT_AMPS * signed + 16.7e-6,
                 0.6 - 0.25 * signed, 0.6 + 0.25 * signed]
        names += [f"ip{load}", f"in{load}", f"swp{load}", f"swn{load}"]
    write(folder, "edges.dat", columns or names, rows)


def test_edges_skew_gives_charge_and_delays(folder, capsys):
    edges_file(folder, {"20": (600e-12, 630e-12), "40": (700e-12, 700e-12), "80": (800e-12, 770e-12)})
    assert post.main(["edges", "--dvdd", "1.2"]) == 0
    got = figures(capsys)
    swing = 4 * UNIT_AMPS * 1e15
    assert got["charge_diff_20f_fc"] == pytest.approx(swing * 30e-12, rel=0.01)
    assert got["charge_diff_40f_fc"] == pytest.approx(0.0, abs=0.01)
    assert got["charge_diff_80f_fc"] == pytest.approx(-swing * 30e-12, rel=0.01)
    assert got["delay_rise_20f_ps"] == pytest.approx(600, abs=1)
    assert got["delay_fall_20f_ps"] == pytest.approx(630, abs=1)
    assert got["delay_fall_80f_ps"] == pytest.approx(770, abs=1)


@pytest.mark.parametrize("skews", [{"20": (600e-12, 660e-12), "40": (600e-12, 610e-12)},
                                   {"20": (600e-12, 610e-12), "40": (660e-12, 600e-12)}])
def test_edges_takes_worst_load(folder, capsys, skews):
    edges_file(folder, skews)
    assert post.main(["edges", "--dvdd", "1.2", "--loads", "20,40"]) == 0
    assert figures(capsys)["charge_diff_fc"] == pytest.approx(4 * UNIT_AMPS * 60e-12 * 1e15, rel=0.01)


def test_edges_without_file_fails(folder):
    assert post.main(["edges", "--dvdd", "1.2"]) == 1


def test_edges_with_missing_load_fails(folder):
    edges_file(folder, {"20": (600e-12, 600e-12), "40": (600e-12, 600e-12)})
    assert post.main(["edges", "--dvdd", "1.2"]) == 1


def test_edges_with_steady_bit_fails(folder):
    edges_file(folder, {"20": (600e-12, 600e-12)})
    lines = (folder / "edges.dat").read_text().splitlines()
    first = lines[1].split()
    steady = [" ".join(line.split()[:2] + first[2:]) for line in lines[1:]]
    (folder / "edges.dat").write_text("\n".join([lines[0]] + steady) + "\n")
    assert post.main(["edges", "--dvdd", "1.2", "--loads", "20"]) == 1
