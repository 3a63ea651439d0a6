"""ref_buffer driving the reference net: class-AB transfer, two-pole loop and its recovery."""

import math
from dataclasses import dataclass

import numpy as np

from model.charge import shared_level


class ModelError(ValueError):
    """A parameter or an input that the model cannot use."""


@dataclass(frozen=True)
class Loop:
    """Small-signal loop of the buffer, as the AC run gives it."""

    dc_gain: float          # open-loop gain at DC, V/V
    gbw_hz: float           # open-loop unity-gain frequency into c_load
    second_pole_hz: float
    beta: float             # divider ratio at DC
    c_load: float           # load of the AC run, F
    beta_fast: float = 0.0  # divider ratio well above its doublet; 0 for a flat divider
    divider_tau: float = 0.0

    def __post_init__(self):
        for name in ("dc_gain", "gbw_hz", "second_pole_hz", "beta", "c_load"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"loop parameter {name} must be positive, got {value}")
        if self.beta > 1 or self.beta_fast > 1:
            raise ModelError("feedback factor above 1")
        if self.beta_fast < 0 or self.divider_tau < 0:
            raise ModelError("divider doublet must not be negative")
        if (self.beta_fast > 0) != (self.divider_tau > 0):
            raise ModelError("divider doublet needs both its ratio and its time constant")

    @property
    def gm(self):
        return 2 * math.pi * self.gbw_hz * self.c_load

    @property
    def r_out(self):
        return self.dc_gain / self.gm

    @property
    def tau2(self):
        return 1 / (2 * math.pi * self.second_pole_hz)

    @property
    def doublet(self):
        """Share of the tap that follows the output only through the divider's time constant."""
        return self.beta - self.beta_fast if self.divider_tau > 0 else 0.0


class Transfer:
    """Output current against input error with the output held, from the DC sweep.

    The error is inp - tap. Current is positive when the buffer sources into the net, and the
    port current holds the divider's share.
    """

    def __init__(self, error, current):
        error = np.asarray(error, dtype=float)
        current = np.asarray(current, dtype=float)
        if error.ndim != 1 or error.shape != current.shape or error.size < 5:
            raise ModelError("transfer needs two equal columns of five points or more")
        if not (np.all(np.isfinite(error)) and np.all(np.isfinite(current))):
            raise ModelError("transfer holds a value that is not a number")
        order = np.argsort(error)
        error, current = error[order], current[order]
        if np.any(np.diff(error) <= 0):
            raise ModelError("transfer repeats an error value")
        if np.any(np.diff(current) <= 0):
            raise ModelError("transfer current does not rise with the error")
        if not (current[0] < 0 < current[-1]):
            raise ModelError("transfer never crosses zero current")
        self.error = error
        self.current = current
        self.balance = float(np.interp(0.0, current, error))

        # slope at the balance from the two points around it
        upper = int(np.searchsorted(error, self.balance))
        lower = max(upper - 1, 0)
        self.slope = float((current[upper] - current[lower]) / (error[upper] - error[lower]))

    @classmethod
    def linear(cls, slope, span=0.2, points=41):
        error = np.linspace(-span, span, points)
        return cls(error, slope * error)

    def at(self, error):
        return np.interp(error, self.error, self.current)


class Buffer:
    """Transconductor with the class-AB shape of the DC sweep and the loop of the AC run.

    The output current is gm * s(u) - v / r_out, where v is the net's deviation from its
    settled level, u is the input error delayed by the second pole, and s is the sweep's
    current shape scaled to a slope of one at the balance. The input error is minus the tap's
    deviation, beta_fast * v + (beta - beta_fast) * w, where w follows v with the divider's
    time constant. For small errors this is the two-pole loop of the AC run with its divider
    doublet; for large ones the current follows the sweep and stays at its end values beyond
    it, which is the slew limit.
    """

    def __init__(self, loop, transfer):
        self.loop = loop
        self.transfer = transfer
        offset = transfer.error - transfer.balance

        # The sweep moves the output with the error, so its port current also carries the
        # output conductance; take that part out before the shape is scaled.
        conductance = 1 / (loop.beta * loop.r_out)
        core = transfer.current - offset * conductance
        core_slope = transfer.slope - conductance
        if core_slope <= 0:
            raise ModelError("transfer slope at the balance is below the output conductance")
        self.offset = offset
        self.shape = core / core_slope
        self.core_slope = core_slope

    def current(self, u, v):
        return self.loop.gm * np.interp(u, self.offset, self.shape) - v / self.loop.r_out

    def derivatives(self, state, c_node):
        v, u, w = state
        loop = self.loop
        if loop.divider_tau > 0:
            tap = loop.beta_fast * v + loop.doublet * w
            dw = (v - w) / loop.divider_tau
        else:
            tap = loop.beta * v
            dw = 0.0 * v
        return (self.current(u, v) / c_node, (-tap - u) / loop.tau2, dw)

    def advance(self, state, c_node, duration, dt=1e-9, record=False):
        """Fourth-order Runge-Kutta over duration; state is (v, u, w), scalars or arrays.

        Returns the new state and, with record, the net's deviation at every step.
        """
        # RK4 needs steps well inside the fastest time constant, the second pole's
        steps = max(1, int(round(duration / dt)), math.ceil(duration / (0.5 * self.loop.tau2)))
        h = duration / steps
        trace = [state[0]] if record else None
        for _ in range(steps):
            k1 = self.derivatives(state, c_node)
            k2 = self.derivatives(tuple(x + h / 2 * k for x, k in zip(state, k1)), c_node)
            k3 = self.derivatives(tuple(x + h / 2 * k for x, k in zip(state, k2)), c_node)
            k4 = self.derivatives(tuple(x + h * k for x, k in zip(state, k3)), c_node)
            state = tuple(x + h / 6 * (a + 2 * b + 2 * c + d)
                          for x, a, b, c, d in zip(state, k1, k2, k3, k4))
            if record:
                trace.append(state[0])
        if not all(np.all(np.isfinite(x)) for x in state):
            raise ModelError("the net's recovery diverged")
        return state, trace

    @staticmethod
    def rest(shape=()):
        zero = np.zeros(shape) if shape else 0.0
        return (zero, zero, zero)

    @staticmethod
    def shift(state, dv):
        """The net jumps by dv (charge sharing); the divider's slow node keeps its level."""
        v, u, w = state
        return (v + dv, u, w)


@dataclass(frozen=True)
class KickBench:
    """The transistor kick bench: a discharged DAC joins the net once a period."""

    c_net: float            # decoupling and wiring on the reference net, F
    c_dac: float
    v_settled: float        # level of the net before the first kick
    kicks: int = 10
    period: float = 1e-6
    connected: float = 600e-9


def kick_train(buffer, bench, dt=1e-9, idle=1e-6):
    """Waveform of the net through the kick train; time zero is the first kick.

    Every sample at a kick holds the level just after the charge sharing.
    """
    times, levels = [], []
    state = buffer.rest()

    def run(start, duration, c_node):
        nonlocal state
        state, trace = buffer.advance(state, c_node, duration, dt, record=True)
        steps = len(trace) - 1
        times.extend(start + duration * np.arange(steps) / steps)
        levels.extend(bench.v_settled + np.asarray(trace[:-1]))

    run(-idle, idle, bench.c_net)
    for k in range(bench.kicks):
        start = k * bench.period
        level = bench.v_settled + state[0]
        state = buffer.shift(state, shared_level(level, bench.c_net, bench.c_dac) - level)
        run(start, bench.connected, bench.c_net + bench.c_dac)
        run(start + bench.connected, bench.period - bench.connected, bench.c_net)
    times.append(bench.kicks * bench.period)
    levels.append(bench.v_settled + state[0])
    return np.asarray(times), np.asarray(levels)
