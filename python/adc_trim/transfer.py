# ------------------------------------------------------------------------------
# transfer.py    Ideal and gain-error transfer of the cyclic ADC
# ------------------------------------------------------------------------------
"""The converter's transfer as the logic computes it.

A 1.5-bit stage decides D in {-1, 0, +1} against +/- VREF/4 and forms the residue
r' = G (r - w D VREF / 2): the DAC charge passes through the same closed loop as
the held sample, so the DAC step follows the residue gain G, and the DAC weight w
is 1 when it does so exactly. The logic adds the decisions as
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


def convert(vin, gain=2.0, offset=0.0, gain_b=None, threshold_hi=VREF / 4, threshold_lo=-VREF / 4,
            dac_weight_a=1.0, dac_weight_b=1.0):
    """DOUT of the converter for differential inputs vin (V).

    gain is the residue gain of bank A (cycles 1, 3, 5, 7), gain_b that of bank B
    (cycles 2, 4, 6), equal to gain when not given; dac_weight_a and dac_weight_b
    are the banks' DAC weights w. offset is the input-referred mid-scale offset
    (V). gain may be an array of shape (n, 1) to evaluate n gains.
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
            stage_gain, weight = (gain_a, dac_weight_a) if stage % 2 == 1 else (gain_b, dac_weight_b)
            residue = stage_gain * (residue - weight * level * VREF / 2)
    return dout_from_decisions(np.stack(decisions, axis=-1))


def code_edges(start, stop, gain=2.0, gain_b=None, dac_weight_a=1.0, dac_weight_b=1.0):
    """Code edges (V) of the transfer over inputs start to stop, exact: edge j
    (DOUT j - 1 to j, j = 0 to 256) is start plus the length of the inputs that
    convert below j, which is where DOUT passes to j when it rises monotonically.

    Each stage's residue is linear in the input between the inputs where an
    earlier decision changes, so the inputs are split at every decision threshold
    and each piece carries its residue a x + b and its decisions' sum."""
    gain_b = gain if gain_b is None else gain_b
    low, high = np.array([float(start)]), np.array([float(stop)])
    slope, intercept, twice_sum = np.ones(1), np.zeros(1), np.zeros(1, dtype=np.int64)
    for stage in range(1, STAGES + 1):
        lower = (-VREF / 4 - intercept) / slope            # input where the residue meets each threshold
        upper = (VREF / 4 - intercept) / slope
        pieces = []
        for level, left, right in ((-1, low, np.minimum(high, lower)),
                                   (0, np.maximum(low, lower), np.minimum(high, upper)),
                                   (1, np.maximum(low, upper), high)):
            keep = right > left
            pieces.append((level, left[keep], right[keep], slope[keep], intercept[keep], twice_sum[keep]))
        low = np.concatenate([piece[1] for piece in pieces])
        high = np.concatenate([piece[2] for piece in pieces])
        levels = np.concatenate([np.full(piece[1].size, piece[0]) for piece in pieces])
        slope = np.concatenate([piece[3] for piece in pieces])
        intercept = np.concatenate([piece[4] for piece in pieces])
        twice_sum = np.concatenate([piece[5] for piece in pieces]) + levels * 2 ** (STAGES - stage)
        if stage < STAGES:
            stage_gain, weight = (gain, dac_weight_a) if stage % 2 == 1 else (gain_b, dac_weight_b)
            slope = stage_gain * slope
            intercept = stage_gain * (intercept - weight * levels * VREF / 2)
    dout = np.clip((twice_sum + 256) // 2, 0, 255)
    below = np.concatenate([[0.0], np.cumsum(np.bincount(dout, weights=high - low, minlength=256))])
    return float(start) + below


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


__all__ = ["convert", "code_edges", "ideal_code", "code_centre", "dc_inputs", "dout_from_decisions", "lsb_error", "DC_CODES", "LSB"]
