# ------------------------------------------------------------------------------
# adc_trim    Residue gain trim of the cyclic ADC
# ------------------------------------------------------------------------------
"""The shippable trim of bottomplate_cyclic_adc: the converter's transfer, the
fit of the residue gain and the tester captures that it runs on."""

VREF = 0.5          # differential reference, V (VREFP - VREFN)
FULL_SCALE = 1.0    # differential peak to peak, V
LSB = FULL_SCALE / 256
TRIM_CODES = range(16)
RESET_CODE = 8
