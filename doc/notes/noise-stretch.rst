Noise stretch goal not reached
==============================

The noise row (300 uVrms at 125 C) is met at every corner, but the stretch
goal of 200 uVrms is not. The estimate prints each term on its own, and the
ringamps' sampled noise dominates it, above all the ADC's sample of int2
holding. The attempts are recorded below with the command that made each
figure, ``signoff sim signoff/filter.toml noise --corner CORNER
--schematic``.

1. Each term taken in the network of its own sampling instant: int1 driving
   C12's branch, Cd counted once in int2's feedback, and the ADC sampling
   int2 holding with its 2 pF. With the first cut's ringamp the estimate
   fell from 260.6 uVrms to 214.5 uVrms at tt and from 248.2 uVrms to
   211.6 uVrms at ff_hot. The ADC term was 140 uVrms of it.
2. A capacitor scale of five cells (0.625 pF) in place of four, tried on
   the netlists with the gated slewing pair at 2 um: 305 uVrms at ff_hot
   against 327 uVrms, with the ADC term unchanged at 227 uVrms, because the
   ADC's own 2 pF sets that network's load. The scale stays at four cells,
   which keeps the settling loads and the array's area.
3. An input NMOS of 16/2 in place of 8/1, to cut its flicker noise:
   326.7 uVrms at ff_hot, under 1 % lower, because the sampled bandwidth and
   not the flicker corner sets the term.
4. The slewing NMOS narrowed from 2 um to 1 um, which lowers the output
   stage's rest gm: 277.8 uVrms at ff_hot, 234.5 uVrms at tt and
   203.9 uVrms at ss_hot (see "Slewing pair raising the sampled noise").

The remaining lever is the output stage's rest gm at the instants when C12
and the ADC sample, for example turning the slewing pair off some
nanoseconds before each sampling edge. That needs a delayed phase in the
clock generator and is not built.
