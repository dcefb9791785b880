Planted slewing NMOS fault inside the THD row
=============================================

The planted fault output_nmos_half_width draws the slewing pair's output
NMOS at half its width. It was caught by the model's thd row at ss_hot
(-49.6 dBc) while int2's slewing NMOS was 1 um. int2's ringamps now take
2 um behind a longer NMOS-side resistor (design note "int2 recovery from
the ADC's kick"), and the same slip leaves 1 um, the first cut's width.
With the patch applied, ``signoff sim signoff/filter.toml model --corner
ss_hot`` reads the THD in dBc given in the table below, inside the -60 dBc row
and outside the -70 dBc stretch goal.

=========  =============  ===========
Corner     without fault  with fault
=========  =============  ===========
ss_hot     -73.75         -66.33
=========  =============  ===========

ss_hot was the corner where the slip showed most before. The design was
not weakened to catch it, so the fault is no longer caught by the thd row.

The circuit fault that the thd row catches is now dead_zone_resistor_short,
R_B drawn at 1.2 um instead of 12 um. With its patch applied, ``signoff sim
signoff/filter.toml model --corner ss_cold,ss_hot`` reads -18.39 dBc at
ss_cold and -46.71 dBc at ss_hot. Two other slips were tried first and stay
inside the row: int2's string lengths swapped (lrsp = 20, lrsn = 8), at
-66.01 dBc at ss_cold, and the slewing PMOS at half width, at -71.03 dBc.
A clamp NMOS at 15 um instead of 1.5 um was also caught (-11.39 dBc at
ss_cold). The half-width NMOS stays as a listed miss in signoff/pending.
