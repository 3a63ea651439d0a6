"""Charge sharing between the reference net and a DAC capacitor."""

import math


def shared_level(v_ref, c_dec, c_dac, v_dac=0.0):
    """Level of the reference net once a capacitor at v_dac has joined it."""
    if c_dec <= 0 or c_dac < 0:
        raise ValueError("capacitances must be positive")
    return (c_dec * v_ref + c_dac * v_dac) / (c_dec + c_dac)


def droop(v_ref, c_dec, c_dac, v_dac=0.0):
    """Drop of the reference net, Q / (Cdec + Cdac) with Q = Cdac (v_ref - v_dac)."""
    return v_ref - shared_level(v_ref, c_dec, c_dac, v_dac)


def single_pole_settling(tau, step, tolerance):
    """Time for an exponential recovery with time constant tau to come within tolerance."""
    if tau <= 0 or tolerance <= 0:
        raise ValueError("tau and tolerance must be positive")
    if abs(step) <= tolerance:
        return 0.0
    return tau * math.log(abs(step) / tolerance)
