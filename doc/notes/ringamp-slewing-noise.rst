Slewing pair raising the sampled noise
======================================

With the gated slewing pair at nfet_01v8_lvt 2/0.5 the noise estimate read
327 uVrms at ff_hot, over the 300 uVrms row, and 263 uVrms at tt, against
248 uVrms and 261 uVrms for the first cut. At its rest point the slewing
pair still carries a few microamperes (the NMOS 4.4 uA with 61 uS of gm at
ff_hot, against 22 uS for the holding NMOS), so the output stage has about
three times the first cut's gm. That widens the closed-loop bandwidth whose
noise C12 and the ADC sample, and the ADC term alone rose to 229 uVrms.
With the pair forced off in the same .noise deck, int2's holding noise fell
from 163 uV to 88 uV.

Longer outer resistors in the second-stage string push the slewing gates
further off but cost gain (44 dB to 55 dB at +0.35 V) and settling, and an
input NMOS of 16/2 moved the estimate by under 1 %. The slewing NMOS is now
1/0.5 with its series switch at 2/0.15. ``signoff sim signoff/filter.toml
noise --corner ff_hot --schematic`` reads 277.8 uVrms, and the whole-filter
settling bench reads 24.1 ns and 28.5 ns (int1, int2) at ss_hot and
23.8 ns and 27.5 ns at ss_cold on the schematic.
