import math

import numpy as np
import pytest

from model import bench
from model.buffer import Buffer, KickBench, Loop, Transfer, kick_train
from model.measure import MeasureError, level_at

# Figures of the model bench at typical with the extracted ref_buffer (signoff sim): the
# block runs' loop and DC sweep, and the transistor kick train of the whole macro.
AOL_DB = 48.3289
GBW_HZ = 2.57156e6
SECOND_POLE_HZ = 7.4838e6
BETA = 0.86669
DIVIDER_FAST_RATIO = 0.973786
DIVIDER_TAU = 346.268e-9
C_LOAD = 27.036e-12
C_NET = 25.021e-12 + 0.08e-12
C_DAC = 2.0042e-12
V_SETTLED = 1.19485

# DC sweep: input error (mV) and port current (uA), output held
SWEEP = [
    (-173.33, -71.67), (-124.80, -52.51), (-76.27, -33.22), (-27.73, -13.94),
    (-10.40, -6.643), (-5.20, -4.367), (0.00, -2.040), (3.47, -0.459), (5.20, 0.342),
    (10.40, 2.785), (20.80, 7.87), (45.07, 21.00), (69.33, 36.30), (93.60, 54.27),
    (117.87, 75.33), (142.13, 99.84), (173.33, 136.87),
]

TRANSISTOR_ERROR_950NS_TENTH = 0.177e-3
TRANSISTOR_ERROR_500NS = (0.210e-3, 0.317e-3)      # first and tenth kick
TRANSISTOR_SETTLE = 195.6e-9


def typical_buffer(transfer=None):
    loop = Loop(10 ** (AOL_DB / 20), GBW_HZ, SECOND_POLE_HZ, BETA, C_LOAD,
                BETA * DIVIDER_FAST_RATIO, DIVIDER_TAU)
    if transfer is None:
        error, current = np.array(SWEEP).T
        transfer = Transfer(error * 1e-3, current * 1e-6)
    return Buffer(loop, transfer)


def typical_train(buffer):
    return kick_train(buffer, KickBench(c_net=C_NET, c_dac=C_DAC, v_settled=V_SETTLED))


def test_kick_train_shows_no_static_droop():
    time, level = typical_train(typical_buffer())
    end = level_at(time, level, 9e-6 + 950e-9) - V_SETTLED
    assert abs(end - TRANSISTOR_ERROR_950NS_TENTH) < 0.2e-3

    # a static reading of the 48 dB gain: the average kick current through the closed
    # loop's output resistance
    loop = typical_buffer().loop
    average_current = C_DAC * V_SETTLED * C_NET / (C_NET + C_DAC) / 1e-6
    static = average_current * loop.r_out / (1 + loop.dc_gain * loop.beta)
    assert static > 5e-3
    assert abs(end) < static / 20

    for kick, transistor in zip((0, 9), TRANSISTOR_ERROR_500NS):
        model = level_at(time, level, kick * 1e-6 + 500e-9) - V_SETTLED
        assert 0 < model < 2 * transistor


def test_kick_train_carries_its_charge_in_the_recovery():
    # the kick charge is returned while the error is large, so the period's mean error
    # is near the static reading although the net ends each period settled
    time, level = typical_train(typical_buffer())
    inside = (time >= 0) & (time < 10e-6)
    t, error = time[inside], level[inside] - V_SETTLED
    mean = np.sum(np.diff(t) * (error[1:] + error[:-1]) / 2) / 10e-6
    assert -8e-3 < mean < -4e-3


def test_model_settles_near_the_transistors():
    time, level = typical_train(typical_buffer())
    figures = bench.kick_figures(time, level, V_SETTLED)
    assert figures["settle"] == pytest.approx(TRANSISTOR_SETTLE, rel=0.2)


def test_class_ab_sweep_settles_faster_than_its_slope():
    buffer = typical_buffer()
    slope = buffer.transfer.slope
    linear = Transfer(buffer.transfer.error,
                      slope * (buffer.transfer.error - buffer.transfer.balance))
    class_ab = bench.kick_figures(*typical_train(buffer), V_SETTLED)["settle"]
    plain = bench.kick_figures(*typical_train(typical_buffer(linear)), V_SETTLED)["settle"]
    assert class_ab < 0.95 * plain


def synthetic_train(taus):
    time = np.linspace(-1e-6, 10e-6, 110001)
    level = np.full(time.size, 1.2)
    for k, tau in enumerate(taus):
        inside = (time >= k * 1e-6) & (time < (k + 1) * 1e-6)
        level[inside] -= 80e-3 * np.exp(-(time[inside] - k * 1e-6) / tau)
    return time, level


@pytest.mark.parametrize("slow", [0, 9])
def test_kick_figures_pick_the_slowest_kick(slow):
    taus = [40e-9] * 10
    taus[slow] = 60e-9
    figures = bench.kick_figures(*synthetic_train(taus), 1.2)
    assert figures["settle"] == pytest.approx(60e-9 * math.log(80), rel=1e-3)
    assert figures["droop"] == pytest.approx(-80e-3, rel=1e-3)


def test_kick_figures_refuse_a_train_that_does_not_settle():
    with pytest.raises(MeasureError):
        bench.kick_figures(*synthetic_train([40e-9] * 9 + [300e-9]), 1.2)
