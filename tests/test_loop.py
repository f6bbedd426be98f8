# ----------------------------------------------------------------------
# test_loop.py         Behavioural loop against known behaviour
# ----------------------------------------------------------------------
import numpy as np
import pytest

from ctdsm import loop, measure, sweep


@pytest.mark.parametrize("half_scale", [0.5, -0.5])
def test_dc_input_is_tracked(half_scale):
    u = np.full(32 * 2048, half_scale * loop.FULL_SCALE_LSB)
    codes, _ = loop.run(loop.Loop(), u)
    mean = np.mean(loop.LEVELS[codes[256:]])
    # the resonator leaks g x2 into INT1, and x2 sits near (1 + k0) v
    settings = loop.Loop()
    gain = settings.k1 / (settings.k1 + settings.g * (1 + settings.k0))
    assert mean == pytest.approx(gain * half_scale * loop.FULL_SCALE_LSB, abs=0.003)


def test_typical_sqnr_and_swing():
    value, peak = sweep.sqnr(loop.Loop())
    assert 66 < value < 75
    assert 2.0 < peak < 3.0


def test_no_threshold_shift_loses_resolution():
    value, _ = sweep.sqnr(loop.Loop(k0=0.0))
    reference, _ = sweep.sqnr(loop.Loop())
    assert value < reference - 3
