import math

import numpy as np
import pytest
from scipy.linalg import expm

from model import bench
from model.buffer import Buffer, KickBench, Loop, Transfer, kick_train
from model.charge import droop
from model.measure import MeasureError, level_at

C_NET = 25.1e-12
C_DAC = 2e-12
LEVEL = 1.2
BETA = 26 / 30
SECOND_POLE = 300e6


def linear_buffer(tau, beta_fast=0.0, divider_tau=0.0, c_node=C_NET + C_DAC):
    """A linear buffer whose loop on c_node has the time constant tau = C / (gm beta)."""
    gm = c_node / (BETA * tau)
    loop = Loop(1e6, gm / (2 * math.pi * c_node), SECOND_POLE, BETA, c_node, beta_fast,
                divider_tau)
    return Buffer(loop, Transfer.linear(gm + 1 / (BETA * loop.r_out)))


def single_kick(tau, time):
    # With A0 large the loop is C v' = gm u and tau2 u' = -beta v - u. The kick sets v to -d
    # while u is still 0, so v = -d (s2 exp(s1 t) - s1 exp(s2 t)) / (s2 - s1), where s1 and s2
    # are the roots of tau tau2 s^2 + tau s + 1. As tau2 goes to 0 this is -d exp(-t / tau).
    tau2 = 1 / (2 * math.pi * SECOND_POLE)
    s1, s2 = np.roots([tau * tau2, tau, 1.0])
    step = droop(LEVEL, C_NET, C_DAC)
    return -step * (s2 * np.exp(s1 * time) - s1 * np.exp(s2 * time)) / (s2 - s1)


# single-pole loop

def test_kick_on_a_single_pole_loop_recovers_as_its_exponential():
    tau = 60e-9
    bench_train = KickBench(c_net=C_NET, c_dac=C_DAC, v_settled=LEVEL, kicks=1)
    time, level = kick_train(linear_buffer(tau), bench_train)
    for at in (20e-9, 80e-9, 200e-9, 400e-9):
        expected = single_kick(tau, at).real
        assert level_at(time, level, at) - LEVEL == pytest.approx(expected, rel=0.01)
    assert single_kick(tau, 400e-9).real == pytest.approx(
        -droop(LEVEL, C_NET, C_DAC) * math.exp(-400e-9 / tau), rel=0.1)


def test_every_kick_of_a_train_drops_by_charge_sharing():
    # the net recovers within a period, so every kick starts from the settled level
    tau = 60e-9
    bench_train = KickBench(c_net=C_NET, c_dac=C_DAC, v_settled=LEVEL)
    time, level = kick_train(linear_buffer(tau), bench_train)
    step = LEVEL * C_DAC / (C_NET + C_DAC)
    for k in range(10):
        assert level_at(time, level, k * 1e-6) - LEVEL == pytest.approx(-step, rel=1e-4)

    figures = bench.kick_figures(time, level, LEVEL, bench_train)
    assert figures["droop"] == pytest.approx(-step, rel=1e-4)
    assert figures["error_80ns"] == pytest.approx(single_kick(tau, 80e-9).real, rel=0.01)
    expected = tau * math.log(step / 1e-3)
    assert figures["settle"] == pytest.approx(expected, rel=0.02)


# divider doublet

def doublet_kick(buffer, time):
    # With A0 large the state (v, u, w) follows C v' = gm u - v / Rout,
    # tau2 u' = -(beta_fast v + (beta - beta_fast) w) - u and td w' = v - w, which is linear,
    # so it is exp(A t) applied to the kick's (-d, 0, 0).
    loop = buffer.loop
    c_node = C_NET + C_DAC
    matrix = np.array([
        [-1 / (loop.r_out * c_node), loop.gm / c_node, 0.0],
        [-loop.beta_fast / loop.tau2, -1 / loop.tau2, -loop.doublet / loop.tau2],
        [1 / loop.divider_tau, 0.0, -1 / loop.divider_tau],
    ])
    start = np.array([-droop(LEVEL, C_NET, C_DAC), 0.0, 0.0])
    return np.array([(expm(matrix * t) @ start)[0] for t in time])


@pytest.mark.parametrize("ratio", [0.97, 1.03])
def test_divider_doublet_tail_follows_the_linear_loop(ratio):
    buffer = linear_buffer(60e-9, BETA * ratio, 330e-9)
    bench_train = KickBench(c_net=C_NET, c_dac=C_DAC, v_settled=LEVEL, kicks=1)
    time, level = kick_train(buffer, bench_train)
    instants = np.array([100e-9, 300e-9, 500e-9])
    expected = doublet_kick(buffer, instants)
    found = np.array([level_at(time, level, t) for t in instants]) - LEVEL

    # the tail at 500 ns is a tenth of a millivolt, of the sign that the ratio gives
    assert np.sign(expected[-1]) == np.sign(1 - ratio)
    assert 0.05e-3 < abs(expected[-1]) < 0.5e-3
    assert found == pytest.approx(expected, rel=0.01, abs=1e-6)


# kick figures

def synthetic_train(taus):
    time = np.linspace(-1e-6, 10e-6, 110001)
    level = np.full(time.size, 1.2)
    for k, tau in enumerate(taus):
        inside = (time >= k * 1e-6) & (time < (k + 1) * 1e-6)
        level[inside] -= 80e-3 * np.exp(-(time[inside] - k * 1e-6) / tau)
    return time, level


TIMING = KickBench(c_net=C_NET, c_dac=C_DAC, v_settled=LEVEL)


@pytest.mark.parametrize("slow", [0, 9])
def test_kick_figures_pick_the_slowest_kick(slow):
    taus = [40e-9] * 10
    taus[slow] = 60e-9
    figures = bench.kick_figures(*synthetic_train(taus), 1.2, TIMING)
    assert figures["settle"] == pytest.approx(60e-9 * math.log(80), rel=1e-3)
    assert figures["droop"] == pytest.approx(-80e-3, rel=1e-3)
    assert figures["error_80ns"] == pytest.approx(-80e-3 * math.exp(-80 / 60), rel=1e-3)


def test_kick_figures_refuse_a_train_that_does_not_settle():
    with pytest.raises(MeasureError):
        bench.kick_figures(*synthetic_train([40e-9] * 9 + [300e-9]), 1.2, TIMING)


@pytest.mark.parametrize("model, transistor, expected", [
    (-28.0, -25.0, 12.0), (-22.0, -25.0, 12.0), (30.0, 20.0, 50.0), (297.8, 276.2, 7.82)])
def test_difference_against_the_transistors(model, transistor, expected):
    assert bench.difference_pct(model, transistor) == pytest.approx(expected, rel=1e-3)


def test_difference_against_a_zero_figure_fails():
    with pytest.raises(bench.BenchError):
        bench.difference_pct(-28.0, 0.0)
