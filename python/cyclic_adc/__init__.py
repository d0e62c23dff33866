# ------------------------------------------------------------------------------
# cyclic_adc    Bench helpers of the cyclic ADC
# ------------------------------------------------------------------------------
"""Bench harness of bottomplate_cyclic_adc: the ngspice runner, the netlist and
state readers and the measurements that the command benches print. The
converter's constants, transfer and trim live in adc_trim."""

from adc_trim import FULL_SCALE, LSB, RESET_CODE, TRIM_CODES, VREF

__all__ = ["FULL_SCALE", "LSB", "RESET_CODE", "TRIM_CODES", "VREF"]
