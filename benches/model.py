#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    Block runs at the corner, then the real-number model
# ------------------------------------------------------------------------------
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from adc_trim.trim import TrimError                                        # noqa: E402
from cyclic_adc import LSB, spice                                          # noqa: E402
from cyclic_adc import comparator, noise                                   # noqa: E402
from cyclic_adc.blocks import (COMPARATOR_NOISE_V, corner_conversions, residue_params, trim_from,  # noqa: E402
                               write_pairs)
from cyclic_adc.comparator import ComparatorError                          # noqa: E402
from cyclic_adc.linearity import LinearityError, ramp_histogram, sine_spectrum  # noqa: E402
from cyclic_adc.model import (SINE_AMPLITUDE_V, SINE_CYCLES, SINE_POINTS, ModelError,  # noqa: E402
                              ModelParams, convert_ramp, convert_sine)
from cyclic_adc.netlist import NetlistError                                # noqa: E402
from cyclic_adc.residue import ResidueError, run_fixtures, tester_job      # noqa: E402
from cyclic_adc.state import require_op                                   # noqa: E402
from cyclic_adc.tracking import measure_tracking                           # noqa: E402

# ramp over both ends, about 32 hits a code
RAMP_V = 0.51
RAMP_CONVERSIONS = 8500

SEED = 1


def subfolder(folder, name):
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    return path


def main():
    header_file, netlist, folder = spice.environment()
    header = spice.read(header_file)
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # block runs at the corner beside the trim
    with ThreadPoolExecutor(max_workers=3) as pool:
        thresholds = pool.submit(comparator.measure, subfolder(folder, "comparator"), header, netlist, supply)
        tracking = pool.submit(measure_tracking, subfolder(folder, "tracking"), header, netlist, supply)
        noisy = pool.submit(noise.measure, header, netlist, subfolder(folder, "noise"), temp)

        # trim on the model tester at 1.2 V and 27 C, then the code held at the corner
        tester_run = run_fixtures([tester_job(header)], folder, netlist)[0]
        result = trim_from(tester_run, folder)
        conversions, repeated = corner_conversions(tester_run, result.code, header, netlist, folder, supply, temp)
        residues, residual = residue_params(conversions)
        write_pairs(os.path.join(folder, "residue_pairs.txt"), conversions)
        levels, taus = tracking.result()
        figures = thresholds.result()
        total_uv, parts, op_error = noisy.result()

    residue_noise_uv = math.sqrt(parts["amplify_sampled_uv"] ** 2 + parts["a2_reset_uv"] ** 2
                                 + parts["a1_reset_uv"] ** 2)
    params = ModelParams(**residues, th_hi_v=figures["th_hi_mv"] * 1e-3, th_lo_v=figures["th_lo_mv"] * 1e-3,
                         comparator_noise_v=COMPARATOR_NOISE_V,
                         sampled_noise_v=parts["sampled_input_uv"] * 1e-6, residue_noise_v=residue_noise_uv * 1e-6,
                         tau_vin_v=tuple(levels), tau_s=tuple(taus), seed=SEED)

    # ramp histogram and coherent sine on the model
    ramp = convert_ramp(params, -RAMP_V, RAMP_V, RAMP_CONVERSIONS, subfolder(folder, "ramp"))
    linearity = ramp_histogram(ramp.codes)
    sine = convert_sine(params, SINE_AMPLITUDE_V, SINE_CYCLES, SINE_POINTS, subfolder(folder, "sine"))
    spectrum = sine_spectrum(sine.codes, SINE_CYCLES)

    with open(os.path.join(folder, "model_params.json"), "w") as handle:
        json.dump(params.__dict__, handle, indent=1)
    for name, run in (("ramp", ramp), ("sine", sine)):
        with open(os.path.join(folder, f"{name}_codes.txt"), "w") as handle:
            handle.writelines(f"{vin:.7f} {code}\n" for vin, code in zip(run.sampled_v, run.codes))

    print(f"trim_code = {result.code}")
    print(f"gain_a = {params.gain_a:.6f}")
    print(f"gain_b = {params.gain_b:.6f}")
    print(f"dac_weight_a = {params.dac_weight_a:.5f}")
    print(f"dac_weight_b = {params.dac_weight_b:.5f}")
    print(f"constant_a_mv = {params.constant_a_v * 1e3:.4f}")
    print(f"constant_b_mv = {params.constant_b_v * 1e3:.4f}")
    print(f"input_offset_lsb = {params.input_offset_v / LSB:.4f}")
    print(f"vref_mv = {params.vref_v * 1e3:.3f}")
    print(f"residue_fit_uv = {residual * 1e6:.2f}")
    print(f"th_hi_mv = {figures['th_hi_mv']:.2f}")
    print(f"th_lo_mv = {figures['th_lo_mv']:.2f}")
    print(f"tau_max_ns = {max(taus) * 1e9:.3f}")
    print(f"tau_min_ns = {min(taus) * 1e9:.3f}")
    print(f"sampled_noise_uv = {parts['sampled_input_uv']:.2f}")
    print(f"residue_noise_uv = {residue_noise_uv:.2f}")
    print(f"input_noise_uv = {total_uv:.2f}")
    print(f"mean_hits = {linearity.mean_hits:.2f}")
    print(f"dnl_lsb = {linearity.dnl_lsb:.4f}")
    print(f"inl_lsb = {linearity.inl_lsb:.4f}")
    print(f"missing_codes = {linearity.missing_codes}")
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    print(f"thd_db = {spectrum.thd_db:.3f}")
    print(f"sfdr_db = {spectrum.sfdr_db:.3f}")
    print(f"enob = {spectrum.enob:.3f}")
    print(f"signal_dbfs = {spectrum.signal_dbfs:.3f}")
    print(f"runs_repeated = {repeated}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    require_op(op_error)


if __name__ == "__main__":
    spice.bench_main("model", main, (TrimError, ResidueError, ComparatorError, LinearityError, ModelError,
                                     NetlistError))
