"""A 10-bit charge-redistribution SAR converting against the modelled reference net."""

from dataclasses import dataclass

import numpy as np

from model.buffer import ModelError


@dataclass(frozen=True)
class Sar:
    """Binary-weighted DAC with bottom-plate sampling and a dummy unit, ideal comparator.

    The bottom plates sit on the input during acquisition. Each bit cycle then connects the
    trial code's plates to the reference and the others to ground, and the comparator
    decides at the end of the cycle whether the DAC level, code times VREF / 2^bits, lies
    at or below the input.
    """

    bits: int = 10
    c_total: float = 2e-12
    period: float = 1e-6
    acquisition: float = 200e-9

    @property
    def units(self):
        return 2 ** self.bits

    @property
    def bit_time(self):
        return (self.period - self.acquisition) / self.bits

    def __post_init__(self):
        if self.bits < 1 or self.c_total <= 0 or not 0 < self.acquisition < self.period:
            raise ModelError("SAR needs bits, a DAC and an acquisition shorter than its period")


def switched_level(c_net, level, inputs, unit, units, previous, trial, top, first):
    """Level of the net just after the DAC switches from the previous code to the trial code.

    The charge on the net is kept: its own, that of the plates already on it, and that of the
    plates joining it, which held the input (first trial) or ground against the top plate at
    top. Afterwards the top plate sits at D * level - input, D being the trial code's share.
    """
    c_on = trial * unit
    share = trial / units
    if first:
        joining = c_on * (inputs - top)
    else:
        joining = (trial & ~previous) * unit * (0.0 - top)
    kept = (trial & previous) * unit * (level - top)
    charge = c_net * level + kept + joining
    return (charge - c_on * inputs) / (c_net + c_on * (1 - share))


def convert(buffer, sar, c_net, v_settled, inputs, state, dt=1e-9):
    """One conversion of every input, each against its own copy of the reference net.

    Returns the codes, the net's error from v_settled at each decision (MSB first, one row a
    bit) and the state of the net at the end of the period.
    """
    inputs = np.asarray(inputs, dtype=float)
    unit = sar.c_total / sar.units
    code = np.zeros(inputs.shape, dtype=np.int64)
    errors = np.empty((sar.bits,) + inputs.shape)

    # acquisition: the DAC is off the net
    state, _ = buffer.advance(state, c_net, sar.acquisition, dt)

    # after acquisition every bottom plate holds the input and the top plate ground
    previous = np.zeros(inputs.shape, dtype=np.int64)
    top = np.zeros(inputs.shape)
    first = True
    for bit in range(sar.bits - 1, -1, -1):
        trial = code | (1 << bit)
        c_on = trial * unit
        share = trial / sar.units
        level = v_settled + state[0]

        new_level = switched_level(c_net, level, inputs, unit, sar.units, previous, trial, top,
                                   first)
        state = buffer.shift(state, new_level - level)

        # the DAC loads the net with C_on (1 - D) while the top plate follows D times it
        state, _ = buffer.advance(state, c_net + c_on * (1 - share), sar.bit_time, dt)
        level = v_settled + state[0]
        errors[sar.bits - 1 - bit] = state[0]
        top = share * level - inputs
        keep = top <= 0
        code = np.where(keep, trial, code)
        previous = trial
        first = False
    return code, errors, state


def ramp_codes(buffer, sar, c_net, v_settled, per_code=16, repeats=4, dt=1e-9):
    """Codes of a slow ramp over the whole scale, per_code inputs in each LSB.

    Each input is converted repeats times in a row and the last code counts, so every
    conversion starts from the state that conversions of nearly the same input leave, as
    in a slow ramp.
    """
    if per_code < 1 or repeats < 1:
        raise ModelError("the ramp needs at least one input a code and one conversion")
    lsb = v_settled / sar.units
    inputs = (np.arange(sar.units * per_code) + 0.5) / per_code * lsb
    state = buffer.rest(inputs.shape)
    for _ in range(repeats):
        codes, errors, state = convert(buffer, sar, c_net, v_settled, inputs, state, dt)
    worst = errors[np.arange(sar.bits), np.argmax(np.abs(errors), axis=1)]
    return inputs, codes, worst


def linearity(codes, units, per_code):
    """DNL and INL in LSB from the code density of a uniform ramp, end-point fit.

    The end codes hold the ramp's overrange and are left out. The density gives transitions
    only if the codes never fall along the ramp, so a code that falls is an error.
    """
    codes = np.asarray(codes)
    if codes.size != units * per_code:
        raise ModelError("the ramp must hold per_code inputs for every code")
    if codes.min() < 0 or codes.max() >= units:
        raise ModelError("a code lies outside the converter's range")
    falls = np.nonzero(np.diff(codes) < 0)[0]
    if falls.size:
        index = falls[0]
        raise ModelError(f"code {codes[index + 1]} follows code {codes[index]} on a rising ramp: "
                         "the converter is not monotonic, so it has no INL")
    hits = np.bincount(codes, minlength=units).astype(float)

    # transition levels in LSB: where code k begins along the ramp
    transitions = np.cumsum(hits)[:-1] / per_code
    first, last = transitions[0], transitions[-1]
    ideal = np.arange(1, units)
    fitted = first + (ideal - 1) * (last - first) / (units - 2)
    step = (last - first) / (units - 2)
    inl = (transitions - fitted) / step
    dnl = np.diff(transitions) / step - 1
    return dnl, inl
