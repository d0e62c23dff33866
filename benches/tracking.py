#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tracking.py    Input tracking time constant in the product fixture
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))

from cyclic_adc import spice                                                # noqa: E402
from cyclic_adc.linearity import LinearityError, sine_spectrum             # noqa: E402
from cyclic_adc.model import (SINE_AMPLITUDE_V, SINE_CYCLES, SINE_POINTS, ModelError,  # noqa: E402
                              ModelParams, convert_sine)
from cyclic_adc.tracking import TrackingError, extremes, measure_tracking   # noqa: E402


def main():
    header_file, netlist, folder = spice.environment()
    levels, taus = measure_tracking(folder, spice.read(header_file), netlist, float(os.environ["SIGNOFF_VDD"]))
    for index, (level, tau) in enumerate(zip(levels, taus)):
        print(f"tau_ns_{index} = {tau * 1e9:.3f}")
        print(f"vin_mv_{index} = {level * 1e3:.1f}")
    found = extremes(levels, taus)
    print(f"tau_max_ns = {found['tau_max_s'] * 1e9:.3f}")
    print(f"tau_min_ns = {found['tau_min_s'] * 1e9:.3f}")
    print(f"tau_spread_ns = {found['tau_spread_s'] * 1e9:.3f}")

    # the model's sine with this tracking and every other block ideal
    params = ModelParams(tau_vin_v=tuple(levels), tau_s=tuple(taus))
    sine = convert_sine(params, SINE_AMPLITUDE_V, SINE_CYCLES, SINE_POINTS, folder, name="tracking_sine")
    spectrum = sine_spectrum(sine.codes, SINE_CYCLES)
    print(f"model_sndr_db = {spectrum.sndr_db:.3f}")
    print(f"model_thd_db = {spectrum.thd_db:.3f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    spice.bench_main("tracking", main, (TrackingError, ModelError, LinearityError))
