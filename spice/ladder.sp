* ------------------------------------------------------------------------------
* ladder.sp    Threshold taps at VCM +/- 62.5 mV
* ------------------------------------------------------------------------------

.subckt ladder vrefp vrefn thp thn vss

* resistor string
* Eight equal rppd bars, three below thn, two between the taps and three above
* thp, so the taps sit at 3/8 and 5/8 of VREFP - VREFN. Each bar is about 13 kohm
* (50 squares), giving 4.8 uA from 0.5 V at tt.
XR1   vrefn  n1     vss  rppd w=1u l=50u  b=0
XR2   n1     n2     vss  rppd w=1u l=50u  b=0
XR3   n2     thn    vss  rppd w=1u l=50u  b=0
XR4   thn    n4     vss  rppd w=1u l=50u  b=0
XR5   n4     thp    vss  rppd w=1u l=50u  b=0
XR6   thp    n6     vss  rppd w=1u l=50u  b=0
XR7   n6     n7     vss  rppd w=1u l=50u  b=0
XR8   n7     vrefp  vss  rppd w=1u l=50u  b=0

* tap decoupling
* The taps see only the gates of the preamplifiers' reference pairs. 1 pF on
* each keeps the coupling from the latches and the DAC's reference steps to a
* fraction of a millivolt.
XCP   thp    vss    cap_cmim w=26u l=26u
XCN   thn    vss    cap_cmim w=26u l=26u

.ends ladder
