import math

import numpy as np
import pytest

from model.buffer import Buffer, KickBench, Loop, ModelError, Transfer, kick_train
from model.charge import droop, shared_level, single_pole_settling
from model.measure import (MeasureError, integrated_noise, level_at, loop_parameters,
                           settling_time, worst)
from model.noise import noise_figures, output_noise
from model.sar import Sar, convert, linearity, ramp_codes, switched_level


def flat_buffer(gm=0.45e-3, beta=26 / 30, second_pole=300e6, dc_gain=1e6, c_load=27e-12):
    """A linear buffer whose loop is one pole: tau = C / (gm beta)."""
    gbw = gm / (2 * math.pi * c_load)
    loop = Loop(dc_gain, gbw, second_pole, beta, c_load)
    return Buffer(loop, Transfer.linear(gm + 1 / (beta * loop.r_out)))


# charge sharing

def test_droop_of_a_discharged_dac():
    assert droop(1.2, 25e-12, 2e-12) == pytest.approx(1.2 * 2 / 27)
    assert shared_level(1.2, 25e-12, 2e-12) == pytest.approx(1.2 * 25 / 27)


def test_no_droop_from_a_charged_dac():
    assert droop(1.2, 25e-12, 2e-12, v_dac=1.2) == pytest.approx(0.0)
    assert droop(1.2, 25e-12, 2e-12, v_dac=1.5) < 0


def test_single_pole_settling():
    assert single_pole_settling(70e-9, 88.9e-3, 1e-3) == pytest.approx(70e-9 * math.log(88.9))
    assert single_pole_settling(70e-9, -88.9e-3, 1e-3) == pytest.approx(314.1e-9, rel=1e-3)
    assert single_pole_settling(70e-9, 0.5e-3, 1e-3) == 0.0


# settling measurement

def exponential(tau, step, sign=-1.0, level=1.2):
    time = np.linspace(-100e-9, 1e-6, 11001)
    value = np.where(time < 0, level, level + sign * step * np.exp(-np.clip(time, 0, None) / tau))
    return time, value


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_settling_of_an_exponential(sign):
    time, value = exponential(50e-9, 80e-3, sign)
    found = settling_time(time, value, 0.0, 1.2, 1e-3, 590e-9)
    assert found == pytest.approx(50e-9 * math.log(80), rel=2e-3)


def test_settling_counts_a_late_excursion():
    time, value = exponential(20e-9, 80e-3)
    value = value + np.where((time > 300e-9) & (time < 310e-9), 2e-3, 0.0)
    assert settling_time(time, value, 0.0, 1.2, 1e-3, 590e-9) == pytest.approx(310e-9, abs=1e-9)


def test_settling_without_a_kick_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError, match="no kick"):
        settling_time(time, np.full(101, 1.2), 0.0, 1.2, 1e-3, 590e-9)


def test_settling_that_never_ends_fails():
    time, value = exponential(500e-9, 80e-3)
    with pytest.raises(MeasureError, match="end of the window"):
        settling_time(time, value, 0.0, 1.2, 1e-3, 590e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_settling_of_a_garbled_waveform_fails(garble):
    time, value = exponential(50e-9, 80e-3)
    if garble == "nan":
        value[500] = np.nan
    elif garble == "short":
        time, value = time[:300], value[:300]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        settling_time(time, value, 0.0, 1.2, 1e-3, 590e-9)


@pytest.mark.parametrize("values", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1], [-0.3, 0.2, 0.1]])
def test_worst_keeps_sign_in_any_order(values):
    assert worst(values)[0] == -0.3


def test_level_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        level_at([0.0, 1.0], [1.0, 2.0], 1.5)


# buffer model

def test_linear_buffer_recovers_with_its_time_constant():
    buffer = flat_buffer()
    bench = KickBench(c_net=25e-12, c_dac=2e-12, v_settled=1.2, kicks=1)
    time, level = kick_train(buffer, bench, dt=0.5e-9)
    tau = 27e-12 / (0.45e-3 * 26 / 30)
    step = droop(1.2, 25e-12, 2e-12)
    assert level_at(time, level, 0.0) == pytest.approx(1.2 - step)
    expected = single_pole_settling(tau, step, 1e-3)
    assert settling_time(time, level, 0.0, 1.2, 1e-3, 590e-9) == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("ratio, sign", [(0.97, 1.0), (1.03, -1.0)])
def test_divider_doublet_leaves_a_slow_tail(ratio, sign):
    gm, beta, c = 0.45e-3, 26 / 30, 27e-12
    loop = Loop(1e6, gm / (2 * math.pi * c), 300e6, beta, c, beta * ratio, 350e-9)
    buffer = Buffer(loop, Transfer.linear(gm))
    bench = KickBench(c_net=25e-12, c_dac=2e-12, v_settled=1.2, kicks=1)
    time, level = kick_train(buffer, bench)
    assert sign * (level_at(time, level, 600e-9) - 1.2) > 0.05e-3


def test_class_ab_transfer_recovers_faster_than_its_slope():
    error = np.linspace(-0.2, 0.2, 81)
    gm = 0.45e-3
    expansive = Transfer(error, gm * error * (1 + (error / 0.05) ** 2))
    loop = Loop(1e6, gm / (2 * math.pi * 27e-12), 300e6, 26 / 30, 27e-12)
    bench = KickBench(c_net=25e-12, c_dac=2e-12, v_settled=1.2, kicks=1)
    settle = []
    for transfer in (Transfer.linear(gm), expansive):
        time, level = kick_train(Buffer(loop, transfer), bench)
        settle.append(settling_time(time, level, 0.0, 1.2, 1e-3, 590e-9))
    assert settle[1] < 0.9 * settle[0]


def test_transfer_balance_and_slope():
    error = np.linspace(-0.1, 0.1, 101)
    transfer = Transfer(error, 0.4e-3 * (error - 4e-3))
    assert transfer.balance == pytest.approx(4e-3)
    assert transfer.slope == pytest.approx(0.4e-3)
    reversed_sweep = Transfer(error[::-1], 0.4e-3 * (error[::-1] - 4e-3))
    assert reversed_sweep.balance == pytest.approx(4e-3)


@pytest.mark.parametrize("current", [
    lambda e: -(e - 0.01),                 # falls with the error: sign swapped
    lambda e: e * e + 1e-3,                # never crosses zero
    lambda e: np.where(np.abs(e) < 0.05, e, 0.05 * np.sign(e)),   # flat: not rising
])
def test_garbled_transfer_fails(current):
    error = np.linspace(-0.1, 0.1, 41)
    with pytest.raises(ModelError):
        Transfer(error, current(error))


def test_transfer_with_nan_fails():
    error = np.linspace(-0.1, 0.1, 41)
    current = error.copy()
    current[3] = np.nan
    with pytest.raises(ModelError):
        Transfer(error, current)


def test_loop_refuses_nonsense():
    with pytest.raises(ModelError):
        Loop(260, 2.5e6, 7.5e6, 1.3, 27e-12)
    with pytest.raises(ModelError):
        Loop(260, -2.5e6, 7.5e6, 0.87, 27e-12)
    with pytest.raises(ModelError):
        Loop(260, 2.5e6, 7.5e6, 0.87, 27e-12, beta_fast=0.85)


# loop gain extraction

def two_pole_loop(dc_gain=260.0, gbw=2.5e6, f2=7.5e6, beta=0.8667, ratio=0.974, tau=350e-9):
    freq = np.logspace(1, 9, 161)
    s = 2j * np.pi * freq
    fp = 1 / (2 * np.pi * tau)
    fz = fp / ratio
    beta_f = beta * (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))
    gain = dc_gain / ((1 + s * dc_gain / (2 * np.pi * gbw)) * (1 + s / (2 * np.pi * f2)))
    return freq, gain * beta_f, beta_f


def test_loop_parameters_of_a_two_pole_loop():
    freq, loop, beta = two_pole_loop()
    found = loop_parameters(freq, loop, beta, 27e-12)
    assert found["dc_gain"] == pytest.approx(260.0, rel=1e-3)
    assert found["gbw_hz"] == pytest.approx(2.5e6, rel=0.01)
    assert found["second_pole_hz"] == pytest.approx(7.5e6, rel=0.01)
    assert found["beta_fast"] / found["beta"] == pytest.approx(0.974, abs=2e-3)
    assert found["divider_tau"] == pytest.approx(350e-9, rel=0.03)
    assert found["gm"] == pytest.approx(2 * np.pi * 2.5e6 * 27e-12, rel=0.01)
    assert 60 < found["margin_deg"] < 90


@pytest.mark.parametrize("ratio", [0.9975, 1.0025])
def test_loop_parameters_take_a_nearly_flat_divider_as_flat(ratio):
    freq, loop, beta = two_pole_loop(ratio=ratio)
    found = loop_parameters(freq, loop, beta, 27e-12)
    assert (found["beta_fast"], found["divider_tau"]) == (0.0, 0.0)
    assert found["beta"] == pytest.approx(0.8667, rel=1e-6)


@pytest.mark.parametrize("ratio", [0.99, 1.01])
def test_loop_parameters_fit_a_doublet_just_off_flat(ratio):
    found = loop_parameters(*two_pole_loop(ratio=ratio)[:3], 27e-12)
    assert found["beta_fast"] / found["beta"] == pytest.approx(ratio, abs=1e-3)
    assert found["divider_tau"] == pytest.approx(350e-9, rel=0.05)


def test_loop_parameters_tell_second_poles_apart():
    near = loop_parameters(*two_pole_loop(f2=4e6)[:3], 27e-12)
    far = loop_parameters(*two_pole_loop(f2=16e6)[:3], 27e-12)
    assert near["second_pole_hz"] == pytest.approx(4e6, rel=0.01)
    assert far["second_pole_hz"] == pytest.approx(16e6, rel=0.01)
    assert near["margin_deg"] < far["margin_deg"]


@pytest.mark.parametrize("garble", ["nan", "no_crossing", "inverted", "short"])
def test_garbled_loop_gain_fails(garble):
    freq, loop, beta = two_pole_loop()
    if garble == "nan":
        loop[40] = np.nan
    elif garble == "no_crossing":
        loop = loop * 1e6
        loop[-1] = 1e3
    elif garble == "inverted":
        loop = -loop
    else:
        freq, loop, beta = freq[:5], loop[:5], beta[:5]
    with pytest.raises(MeasureError):
        loop_parameters(freq, loop, beta, 27e-12)


# noise

def test_white_noise_integrates_over_the_band():
    freq = np.logspace(1, 6, 101)
    found = integrated_noise(freq, np.full(101, 100e-9), 10, 1e6)
    assert found == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-6)


def test_flicker_noise_integrates_to_its_log():
    freq = np.logspace(1, 6, 2001)
    found = integrated_noise(freq, 1e-6 / np.sqrt(freq), 10, 1e6)
    assert found == pytest.approx(1e-6 * math.sqrt(math.log(1e5)), rel=1e-3)


def test_noise_outside_the_band_fails():
    freq = np.logspace(2, 6, 41)
    with pytest.raises(MeasureError):
        integrated_noise(freq, np.full(41, 1e-7), 10, 1e6)
    with pytest.raises(MeasureError):
        integrated_noise(freq, np.full(40, 1e-7), 100, 1e6)


def test_core_noise_passes_the_buffer_gain():
    freq = np.logspace(1, 6, 51)
    buffer_out, core_out = output_noise(freq, np.full(51, 60e-9), np.full(51, 50e-9),
                                        freq, np.full(51, 100e-9))
    assert core_out == pytest.approx(np.full(51, 120e-9))
    figures = noise_figures(freq, buffer_out, core_out)
    assert figures["total"] == pytest.approx(math.hypot(60e-9, 120e-9) * math.sqrt(1e6 - 10))


# SAR

def test_ideal_reference_gives_ideal_codes():
    sar = Sar()
    buffer = flat_buffer()
    lsb = 1.2 / 1024
    inputs = np.array([0.3, 12.7, 511.5, 512.2, 1000.9, 1023.6]) * lsb
    codes, errors, _ = convert(buffer, sar, 1.0, 1.2, inputs, buffer.rest(inputs.shape))
    assert list(codes) == [0, 12, 511, 512, 1000, 1023]
    assert np.max(np.abs(errors)) < 1e-9


def nodal_level(c_net, level, inputs, unit, units, previous, trial, first):
    """The same switching solved as a network of plates, the ref node and the top plate."""
    bits = units.bit_length() - 1
    weights = np.array([1 << i for i in range(bits)] + [1]) * unit   # dummy unit last
    on_new = np.array([trial >> i & 1 for i in range(bits)] + [0])
    on_old = np.array([previous >> i & 1 for i in range(bits)] + [0])
    if first:
        bottom_old = np.full(bits + 1, inputs)
        top_old = 0.0
    else:
        bottom_old = np.where(on_old == 1, level, 0.0)
        top_old = (np.sum(weights * bottom_old) - units * unit * inputs) / (units * unit)

    # charge kept on the ref node with the plates that end on it, and on the top plate
    q_ref = c_net * level + np.sum(weights * on_new * (bottom_old - top_old))
    q_top = np.sum(weights * (top_old - bottom_old))
    c_on = np.sum(weights * on_new)
    matrix = np.array([[c_net + c_on, -c_on], [-c_on, units * unit]])
    return np.linalg.solve(matrix, [q_ref, q_top])[0]


@pytest.mark.parametrize("previous, trial, first", [
    (0, 512, True), (512, 768, False), (512, 256, False), (640, 704, False), (640, 608, False),
])
def test_switched_level_keeps_the_charge(previous, trial, first):
    c_net, level, inputs, unit, units = 25e-12, 1.19, 0.47, 2e-12 / 1024, 1024
    top = 0.0 if first else previous / units * level - inputs
    found = switched_level(c_net, level, inputs, unit, units, np.int64(previous),
                           np.int64(trial), top, first)
    assert found == pytest.approx(nodal_level(c_net, level, inputs, unit, units, previous,
                                              trial, first), rel=1e-12)


def test_first_trial_draws_half_the_msb_charge():
    level = switched_level(25e-12, 1.2, 0.3, 2e-12 / 1024, 1024, np.int64(0), np.int64(512),
                           0.0, True)
    assert 1.2 - level == pytest.approx(1.2 * 0.5e-12 / 25.5e-12)


def ideal_ramp(per_code=4, units=1024):
    return np.repeat(np.arange(units), per_code)


def test_ideal_ramp_has_no_nonlinearity():
    dnl, inl = linearity(ideal_ramp(), 1024, 4)
    assert np.max(np.abs(dnl)) < 1e-12 and np.max(np.abs(inl)) < 1e-12


@pytest.mark.parametrize("moved_to, sign", [(511, 1.0), (513, -1.0)])
def test_missing_code_shows_in_both_directions(moved_to, sign):
    codes = ideal_ramp()
    codes[codes == 512] = moved_to
    dnl, inl = linearity(codes, 1024, 4)
    assert worst(inl)[0] == pytest.approx(sign, abs=1e-3)
    assert np.min(dnl) == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("swap", [(2047, 2048), (2048, 2047)])
def test_codes_that_fall_along_the_ramp_fail(swap):
    codes = ideal_ramp()
    first, second = swap
    codes[first], codes[second] = 512, 511
    if first < second:
        with pytest.raises(ModelError, match="not monotonic"):
            linearity(codes, 1024, 4)
    else:
        linearity(codes, 1024, 4)


class SinglePole:
    """Linear buffer of one pole on the node it drives (tau = C / gm), with the interface
    that model/sar.py uses."""

    def __init__(self, gm):
        self.gm = gm

    @staticmethod
    def rest(shape=()):
        return (np.zeros(shape),)

    def advance(self, state, c_node, duration, dt=1e-9):
        return (state[0] * np.exp(-duration * self.gm / c_node),), None

    @staticmethod
    def shift(state, dv):
        return (state[0] + dv,)


@pytest.mark.parametrize("sar, c_dac", [(Sar(), 2e-12), (Sar(c_total=4e-12), 4e-12)])
def test_inl_of_a_single_pole_buffer(sar, c_dac):
    # The MSB trial puts C/2 on the net with its top plate at ground, so Cnet V spreads over
    # Cnet + C/2 (1 - 1/2) and the net is off by e1 = -V (C/4) / (Cnet + C/4) exp(-tb/tau) at
    # the decision. The 511-512 transition moves from V/2 to (V + e1)/2, so INL(512) = 512 e1/V.
    c_net, level, gm, bit_time = 25.1e-12, 1.195, 25.6e-12 / 30e-9, 80e-9
    tau = (c_net + c_dac / 4) / gm
    e1 = -level * (c_dac / 4) / (c_net + c_dac / 4) * math.exp(-bit_time / tau)

    _, codes, errors = ramp_codes(SinglePole(gm), sar, c_net, level, per_code=256)
    dnl, inl = linearity(codes, sar.units, 256)
    assert errors[0] == pytest.approx(e1, rel=1e-3)
    assert inl[511] == pytest.approx(512 * e1 / level, rel=0.02)


def test_ramp_of_the_wrong_length_fails():
    with pytest.raises(ModelError):
        linearity(ideal_ramp()[:-1], 1024, 4)
    codes = ideal_ramp()
    codes[0] = 1024
    with pytest.raises(ModelError):
        linearity(codes, 1024, 4)
