# ------------------------------------------------------------------------------
# noise.py    Input-referred noise of the cyclic ADC from sampled parts
# ------------------------------------------------------------------------------
"""Input-referred noise estimate of the converter from integrated .noise.

Every edge samples the noise of the phase that it ends. The input sample
keeps the track-phase noise of bank A in full. Residue k (k = 1 to 7) keeps
the amplify-phase noise sampled on the tracking bank and the reset noise of
A2's summing nodes and of A1's inputs, and is referred to the input by the
residue gain 2^k. Each edge resets the amplifiers, so the residues' parts add
as uncorrelated.

The reset of A2 leaves a charge on its summing nodes that offsets VX by the
charge over Cb, which the bench integrates directly. A1's inputs see only
their own reset switches, so their noise is kT/C of the node. The charge
sqrt(2 kT C) then lands on Cf, and with C = 2 kT / e^2 from the measured
differential voltage e that is 2 kT / (e Cf) on the residue.
"""
import math
import os

from . import RESET_CODE, spice
from .state import check_op, hold_params, probed_netlists, steady_state

BOLTZMANN = 1.380649e-23
RESIDUES = 7
RECIRCULATION = sum(4.0 ** -k for k in range(1, RESIDUES + 1))


def _check(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"noise part {name} is not a non-negative number: {value!r}")


def charge_on_cf_uv(node_uv, temp_c, cf):
    """Residue noise (uV) of a kT/C node of differential noise node_uv dumped on Cf."""
    _check("node", node_uv)
    if node_uv == 0:
        raise ValueError("a kT/C node cannot be noiseless")
    return 2 * BOLTZMANN * (temp_c + 273.15) / (node_uv * 1e-6 * cf) * 1e6


def input_noise_uv(track_uv, amplify_uv, a2_reset_uv, a1_reset_uv):
    """Total and parts (uV rms, differential, input-referred); the last three in residue volts."""
    for name, value in (("track", track_uv), ("amplify", amplify_uv), ("a2_reset", a2_reset_uv),
                        ("a1_reset", a1_reset_uv)):
        _check(name, value)
    per_residue = amplify_uv ** 2 + a2_reset_uv ** 2 + a1_reset_uv ** 2
    parts = {"sampled_input_uv": track_uv,
             "residues_uv": math.sqrt(RECIRCULATION * per_residue),
             "amplify_sampled_uv": amplify_uv,
             "a2_reset_uv": a2_reset_uv,
             "a1_reset_uv": a1_reset_uv}
    return math.sqrt(track_uv ** 2 + RECIRCULATION * per_residue), parts


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

RESULTS = ("bank_a_uv", "bank_b_uv", "a2_charge_uv", "a1_node_uv")
CF = 200e-15                     # feedback capacitor of a bank, per side


def measure(header, netlist, folder, temp_c):
    """Steady state of the macro fixture, then .noise of its reset and amplify
    phases: the total (uV), its parts and the operating-point error (mV)."""
    tran = steady_state(header, netlist, folder, (RESET_CODE,))[RESET_CODE]
    includes = probed_netlists(netlist, folder)
    deck = spice.read(os.path.join(spice.ROOT, "benches", "noise_ac.sp"))
    runs, op_error = {}, 0.0
    for state in ("reset", "amplify"):
        runs[state] = spice.run(f"noise_{state}", deck, folder, header, os.path.join(folder, "cells_probed.spice"),
                                includes=includes, overrides=hold_params(tran[state], RESET_CODE),
                                expect=RESULTS)
        op_error = max(op_error, check_op(tran[state], runs[state]))

    a1_reset = charge_on_cf_uv(runs["reset"]["a1_node_uv"], temp_c, CF)
    total, parts = input_noise_uv(track_uv=runs["reset"]["bank_a_uv"], amplify_uv=runs["amplify"]["bank_b_uv"],
                                  a2_reset_uv=runs["reset"]["a2_charge_uv"], a1_reset_uv=a1_reset)
    return total, parts, op_error
