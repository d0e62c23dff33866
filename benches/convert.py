#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# convert.py    Trim, then the whole converter on eight DC inputs
# ------------------------------------------------------------------------------
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from adc_trim.transfer import dc_inputs, lsb_error                         # noqa: E402
from adc_trim.trim import TrimError                                        # noqa: E402
from cyclic_adc import LSB, spice                                          # noqa: E402
from cyclic_adc.blocks import corner_conversions, residue_params, trim_from  # noqa: E402
from cyclic_adc.comparator import ComparatorError, measure                  # noqa: E402
from cyclic_adc.converter import report, run_converter                    # noqa: E402
from cyclic_adc.model import ModelParams, convert_dc                      # noqa: E402
from cyclic_adc.residue import ResidueError, residue_gain, run_fixtures, tester_job, thresholds  # noqa: E402


# The supply ramps in 200 ns as in the residue fixture, because power-up is
# power_up's subject, and two converters of four inputs take less CPU than four
# of two, each run spending 1.1 us before its first sample.
RAMP_S = 200e-9


def main():
    header_file, netlist, folder = spice.environment()
    header = spice.read(header_file)
    supply = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    comparator_folder = os.path.join(folder, "comparator")
    os.makedirs(comparator_folder, exist_ok=True)

    # trim on the model tester from the tester codes at 1.2 V and 27 C
    with ThreadPoolExecutor(max_workers=2) as pool:
        comparing = pool.submit(measure, comparator_folder, header, netlist, supply)
        tester_run = run_fixtures([tester_job(header)], folder, netlist)[0]
        result = trim_from(tester_run, folder)

        # converter and residue fixture side by side at the corner with the code held
        converting = pool.submit(run_converter, "convert", folder, header, netlist, result.code, runs=2,
                                 ramp_s=RAMP_S, supply=supply)
        conversions, _ = corner_conversions(tester_run, result.code, header, netlist, folder, supply, temp)
        run = converting.result()
        comparator = comparing.result()

    # The model runs noiseless here, because the transistor transient is
    # noiseless too and the inputs sit at code centres.
    residues, _ = residue_params(conversions)
    params = ModelParams(**residues, th_hi_v=comparator["th_hi_mv"] * 1e-3, th_lo_v=comparator["th_lo_mv"] * 1e-3)
    model_codes = convert_dc(params, dc_inputs(), folder).codes
    model_errors = model_codes - run.codes

    errors = lsb_error(dc_inputs(), run.codes, offset=result.offset_v)
    fixture = residue_gain(conversions)
    converter = residue_gain(run.conversions, coverage=False)
    brackets = thresholds(run.conversions)

    report(run.codes, errors, run.reversals, run.repeated)
    for index, code in enumerate(model_codes, start=1):
        print(f"model_code_{index} = {code}")
    print(f"model_error_lsb = {abs(model_errors).max()}")
    print(f"trim_code = {result.code}")
    print(f"trim_offset_lsb = {result.offset_v / LSB:.3f}")
    print(f"converter_gain_error_a_pct = {converter.error_a_pct():.4f}")
    print(f"converter_gain_error_b_pct = {converter.error_b_pct():.4f}")
    print(f"fixture_gain_error_a_pct = {fixture.error_a_pct():.4f}")
    print(f"fixture_gain_error_b_pct = {fixture.error_b_pct():.4f}")
    difference_a = converter.error_a_pct() - fixture.error_a_pct()
    difference_b = converter.error_b_pct() - fixture.error_b_pct()
    print(f"gain_difference_a_pct = {difference_a:.4f}")
    print(f"gain_difference_b_pct = {difference_b:.4f}")
    print(f"gain_difference_pct = {max(abs(difference_a), abs(difference_b)):.4f}")
    print(f"converter_offset_a_mv = {converter.offset_a_v * 1e3:.4f}")
    print(f"converter_offset_b_mv = {converter.offset_b_v * 1e3:.4f}")
    print(f"converter_fit_residual_uv = {converter.residual_v * 1e6:.2f}")
    for name, (below, above) in brackets.items():
        print(f"th_{name}_below_mv = {below * 1e3:.2f}")
        print(f"th_{name}_above_mv = {above * 1e3:.2f}")
    print(f"th_hi_mv = {comparator['th_hi_mv']:.2f}")
    print(f"th_lo_mv = {comparator['th_lo_mv']:.2f}")
    print(f"power_analog_mw = {run.power_mw:.4f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main("convert", main, (TrimError, ResidueError, ComparatorError))
