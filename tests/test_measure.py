# ----------------------------------------------------------------------
# test_measure.py      Known answers for the measurement code
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from ctdsm import measure
from ctdsm.measure import MeasureError


# ---- Loop gain ---------------------------------------------------------

def two_pole(freq, dc_gain=1e4, pole1=1e4, pole2=1e8):
    return dc_gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def test_two_pole_margins():
    freq = np.logspace(3, 10, 701)
    ugb, margin = measure.loop_margins(freq, two_pole(freq))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    expected = 1e8 * x
    assert ugb == pytest.approx(expected, rel=2e-3)
    phase = math.degrees(math.atan(expected / 1e4) + math.atan(x))
    assert margin == pytest.approx(180 - phase, abs=0.2)


def test_third_pole_lowers_margin():
    freq = np.logspace(3, 10, 701)
    gain = two_pole(freq) / (1 + 1j * freq / 2e8)
    _, margin = measure.loop_margins(freq, gain)
    _, reference = measure.loop_margins(freq, two_pole(freq))
    assert margin < reference - 10


def test_notch_below_unity_is_passed_over():
    freq = np.logspace(3, 10, 701)
    s = 1j * freq / 10 ** 6.3
    gain = 50 * two_pole(freq) * (1 + 0.0004 * s + s ** 2) / (1 + 2 * s + s ** 2)
    ugb, margin = measure.loop_margins(freq, gain)
    notch = np.min(np.abs(gain))
    assert notch < 1
    reference_ugb, reference_margin = measure.loop_margins(freq, 50 * two_pole(freq))
    assert ugb == pytest.approx(reference_ugb, rel=0.01)
    assert margin == pytest.approx(reference_margin, abs=1.0)


def test_lag_beyond_180_gives_negative_margin():
    freq = np.logspace(3, 10, 701)
    gain = two_pole(freq) / (1 + 1j * freq / 3e7) ** 2
    _, margin = measure.loop_margins(freq, gain)
    assert margin < 0


def test_positive_feedback_fails():
    freq = np.logspace(3, 10, 701)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, -two_pole(freq))


def test_loop_gain_that_never_crosses_fails():
    freq = np.logspace(3, 6, 61)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, two_pole(freq))


def test_falling_frequencies_fail():
    freq = np.logspace(10, 3, 701)
    with pytest.raises(MeasureError):
        measure.loop_margins(freq, two_pole(freq))



# ---- Comparator state --------------------------------------------------

@pytest.mark.parametrize("left, right", [([0.027, 0.0, 0.11], [0.03, 0.01, 0.0]),
                                         ([0.03, 0.01, 0.0], [0.027, 0.0, 0.11])])
def test_evaluating_pairs_pass(left, right):
    measure.check_evaluating(left, right, 1.2)


@pytest.mark.parametrize("left, right", [([0.03, 1.2, 0.0], [0.03, 1.2, 0.0]),
                                         ([0.03, 0.0, 0.13], [0.03, 0.0, 0.01]),
                                         ([0.03, 0.0, 0.01], [0.03, 0.0, 0.13])])
def test_pair_in_reset_fails(left, right):
    with pytest.raises(MeasureError):
        measure.check_evaluating(left, right, 1.2)


def test_pairs_without_supply_or_drains_fail():
    with pytest.raises(MeasureError):
        measure.check_evaluating([0.0], [0.0], 0.0)
    with pytest.raises(MeasureError):
        measure.check_evaluating([], [], 1.2)

# ---- Gain against swing -----------------------------------------------

def test_gain_within_swing():
    vid = np.linspace(-2e-3, 2e-3, 401)
    vod = 0.8 * np.tanh(1000 * vid / 0.8)
    least, middle = measure.gain_within(vod, vid, 0.6)
    assert 20 * math.log10(middle) == pytest.approx(60.0, abs=0.05)
    assert least == pytest.approx(1000 * (1 - 0.75 ** 2), rel=0.02)


def test_short_sweep_fails():
    vid = np.linspace(-2e-4, 2e-4, 41)
    with pytest.raises(MeasureError):
        measure.gain_within(1000 * vid, vid, 0.6)



def shaped_sweep(gain, low=-1.0, high=1.0, step=1e-3):
    """Sweep whose slope between points is exactly gain(midpoint)."""
    vod = np.arange(low, high + step / 2, step)
    middle = 0.5 * (vod[1:] + vod[:-1])
    vid = np.concatenate([[0.0], np.cumsum(np.diff(vod) / gain(middle))])
    return vod, vid - np.interp(0.0, vod, vid)


def lopsided(v, soft_side=1):
    k = np.where(np.sign(v) == soft_side, 1.0, 0.5)
    return 1000 * (1 - k * v ** 2)


@pytest.mark.parametrize("soft_side", [1, -1])
def test_gain_at_takes_lesser_side(soft_side):
    vod, vid = shaped_sweep(lambda v: lopsided(v, soft_side))
    assert measure.gain_at(vod, vid, 0.8) == pytest.approx(360, rel=1e-3)
    assert measure.gain_at(vod, vid, 0.4) == pytest.approx(840, rel=1e-3)


def test_gain_at_beyond_sweep_fails():
    vod, vid = shaped_sweep(lopsided, low=-0.85, high=0.85)
    with pytest.raises(MeasureError):
        measure.gain_at(vod, vid, 0.9)


@pytest.mark.parametrize("fold", [0.7, -0.6])
def test_monotonic_reach_stops_at_fold(fold):
    gain = lambda v: np.where(v * np.sign(fold) > abs(fold), -200.0, 1000.0)
    vod, vid = shaped_sweep(gain)
    assert measure.monotonic_reach(vod, vid, 0.9) == pytest.approx(abs(fold), abs=2e-3)


def test_monotonic_reach_without_fold_is_limit():
    vod, vid = shaped_sweep(lopsided)
    assert measure.monotonic_reach(vod, vid, 0.9) == 0.9


def test_monotonic_reach_of_inverting_sweep():
    vod, vid = shaped_sweep(lambda v: np.where(v > 0.5, 300.0, -1000.0))
    assert measure.monotonic_reach(vod, vid, 0.9) == pytest.approx(0.5, abs=2e-3)


def test_monotonic_reach_beyond_sweep_fails():
    vod, vid = shaped_sweep(lopsided, low=-0.5, high=0.5)
    with pytest.raises(MeasureError):
        measure.monotonic_reach(vod, vid, 0.9)


# ---- Settling ----------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_settling(sign):
    t = np.linspace(0, 20e-9, 20001)
    tau, start = 0.4e-9, 2e-9
    y = np.where(t < start, 0.0, sign * 0.1 * (1 - np.exp(-(t - start) / tau)))
    settle = measure.settling_time(t, y, start, 2e-3, final=sign * 0.1)
    assert settle == pytest.approx(tau * math.log(0.1 / 2e-3), rel=5e-3)


def test_unsettled_end_fails():
    t = np.linspace(0, 5e-9, 501)
    y = 0.01 * np.exp(-t / 10e-9)
    with pytest.raises(MeasureError):
        measure.settling_time(t, y, 0.0, 1e-3, final=0.0)


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_in_both_orders(values):
    assert measure.worst(values) == 2.0


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])


# ---- Codes -------------------------------------------------------------

def clocked_bits(codes, period=5e-9, step=0.05e-9, vdd=1.2):
    t = np.arange(0, (len(codes) + 1) * period, step)
    clock = np.where((t % period) < period / 2, vdd, 0.0)
    clock[0] = 0.0
    index = np.clip((t / period - 0.5).astype(int), 0, len(codes) - 1)
    value = np.asarray(codes)[index]
    return t, clock, [vdd * (value >> 1 & 1), vdd * (value & 1)]


def test_codes_read_before_each_edge():
    codes = [0, 1, 2, 3, 3, 2, 1, 0]
    t, clock, bits = clocked_bits(codes)
    _, read = measure.sample_codes(t, clock, bits, 0.6)
    assert list(read) == codes[:len(read)]
    assert len(read) >= len(codes) - 1


def test_code_mean_window():
    codes = np.array([0] * 4 + [3, 2] * 8)
    assert measure.code_mean(codes, 4, 16) == pytest.approx(2.5)


def test_code_mean_short_record_fails():
    with pytest.raises(MeasureError):
        measure.code_mean(np.zeros(100), 32, 256)


# ---- Spectrum ----------------------------------------------------------

def tone(n, bin_, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n + 0.3)


def test_sndr_of_tone_and_spur():
    x = tone(1024, 5) + tone(1024, 11, 0.01)
    assert measure.sndr_db(x, 5, 15) == pytest.approx(40.0, abs=0.01)


def test_sndr_counts_third_harmonic_in_band():
    x = tone(1088, 5) + tone(1088, 15, 0.02) + tone(1088, 9, 0.001)
    assert measure.sndr_db(x, 5, 16) == pytest.approx(33.97, abs=0.05)


def test_sndr_ignores_spur_out_of_band():
    x = tone(1024, 5) + tone(1024, 40, 0.1) + tone(1024, 9, 0.001)
    assert measure.sndr_db(x, 5, 15) == pytest.approx(60.0, abs=0.01)


def test_sndr_without_noise_fails():
    with pytest.raises(MeasureError):
        measure.sndr_db(tone(1024, 5), 5, 15)


# ---- Tables ------------------------------------------------------------

def test_table_reads_columns(tmp_path):
    path = tmp_path / "x.dat"
    path.write_text(" frequency real(t) imag(t)\n 1.0 2.0 3.0\n 2.0 4.0 5.0\n")
    data = measure.read_table(path, ["frequency", "real(t)", "imag(t)"])
    assert list(data["imag(t)"]) == [3.0, 5.0]


@pytest.mark.parametrize("text", ["", " a b\n 1 2\n 3 4\n", " frequency real(t) imag(t)\n 1 x 3\n 2 3 4\n",
                                  " frequency real(t) imag(t)\n 1 2 3\n", " frequency real(t) imag(t)\n 1 2\n 2 3 4\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "x.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["frequency", "real(t)", "imag(t)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.dat", ["time"])


# ---- DAC edges ---------------------------------------------------------

def test_edge_charge_error_sums_unequal_edges():
    # runs of four periods, the rising edge costs 3 and the falling edge gives 1
    high, low = [7.0, 10.0, 10.0, 10.0], [-9.0, -10.0, -10.0, -10.0]
    charges = [10.0] * 4 + high + low + high + low
    assert measure.edge_charge_error(charges, [1.0] * len(charges)) == pytest.approx(-2.0)


def test_edge_charge_error_scales_steady_rate_by_span():
    charges = [10.0] * 4 + [-10.0, -10.0, -10.0, -11.0] + [10.0, 10.0, 10.0, 11.0]
    spans = [1.0] * 7 + [1.1] + [1.0] * 3 + [1.1]
    assert measure.edge_charge_error(charges, spans) == pytest.approx(0.0, abs=1e-12)


def test_edge_charge_error_needs_matching_spans():
    with pytest.raises(MeasureError):
        measure.edge_charge_error([10.0] * 4 + [-10.0] * 4 + [10.0] * 4, [1.0] * 5)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        measure.edge_charge_error([10.0] * 4 + [-10.0] * 2 + [10.0] * 4, [1.0] * 10)
