# ------------------------------------------------------------------------------
# transfer.py    Ideal and gain-error transfer of the cyclic ADC
# ------------------------------------------------------------------------------
"""The converter's transfer as the logic computes it.

A 1.5-bit stage decides D in {-1, 0, +1} against +/- VREF/4 and forms the residue
r' = G (r - D VREF / 2): the DAC charge passes through the same closed loop as
the held sample, so the DAC step follows the residue gain G. The logic adds the decisions as
S = sum(D_i 2^(7-i), i = 1..7) + D8 / 2 and DOUT = clamp(floor(S + 128), 0, 255).
Inputs are differential volts; vectors of inputs are evaluated at once, and a
leading axis of gains evaluates many gains at once.
"""
import numpy as np

from . import LSB, VREF

STAGES = 8


def dout_from_decisions(decisions):
    """DOUT from decisions D1..D8, last axis of length 8."""
    decisions = np.asarray(decisions, dtype=np.int64)
    if decisions.shape[-1] != STAGES:
        raise ValueError(f"need {STAGES} decisions, got {decisions.shape[-1]}")
    weights = 2 ** np.arange(STAGES - 1, -1, -1)             # 2 S = sum D_i 2^(8-i)
    twice_sum = (decisions * weights).sum(axis=-1)
    return np.clip((twice_sum + 256) // 2, 0, 255)


def decide(residue, threshold_hi=VREF / 4, threshold_lo=-VREF / 4):
    return np.where(residue > threshold_hi, 1, np.where(residue < threshold_lo, -1, 0))


def convert(vin, gain=2.0, offset=0.0, gain_b=None, threshold_hi=VREF / 4, threshold_lo=-VREF / 4):
    """DOUT of the converter for differential inputs vin (V).

    gain is the residue gain of bank A (cycles 1, 3, 5, 7), gain_b that of bank B
    (cycles 2, 4, 6), equal to gain when not given. offset is the input-referred
    mid-scale offset (V). gain may be an array of shape (n, 1) to evaluate n gains.
    """
    gain_a = np.asarray(gain, dtype=float)
    gain_b = gain_a if gain_b is None else np.asarray(gain_b, dtype=float)
    residue = np.asarray(vin, dtype=float) - offset
    residue = np.broadcast_to(residue, np.broadcast(residue, gain_a).shape).copy()
    decisions = []
    for stage in range(1, STAGES + 1):
        level = decide(residue, threshold_hi, threshold_lo)
        decisions.append(level)
        if stage < STAGES:
            stage_gain = gain_a if stage % 2 == 1 else gain_b
            residue = stage_gain * (residue - level * VREF / 2)
    return dout_from_decisions(np.stack(decisions, axis=-1))


def ideal_code(vin):
    """Code of an ideal converter: floor(128 x + 128.25) with x = vin / VREF, clamped."""
    x = np.asarray(vin, dtype=float) / VREF
    return np.clip(np.floor(128 * x + 128.25), 0, 255).astype(np.int64)


def code_centre(code):
    """Differential input (V) at the centre of an ideal code."""
    return (np.asarray(code, dtype=float) + 0.5 - 128.25) / 128 * VREF


DC_CODES = (13, 46, 79, 112, 145, 178, 211, 243)    # eight inputs over +/-0.45 V, both ends included


def dc_inputs():
    return code_centre(DC_CODES)


def lsb_error(vin, dout, offset=0.0):
    """Code error in LSB against the ideal code, after removing an input offset (V)."""
    return np.asarray(dout) - ideal_code(np.asarray(vin) - offset)


__all__ = ["convert", "ideal_code", "code_centre", "dc_inputs", "dout_from_decisions", "lsb_error", "DC_CODES", "LSB"]
