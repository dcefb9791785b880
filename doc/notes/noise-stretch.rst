Noise stretch goal
==================

The noise row (300 uVrms at 125 C) is met at every corner, and the stretch
goal of 200 uVrms is met at every corner since int2's ringamps took their
own output stage, with 9 uVrms to spare at ff_hot. The estimate prints each
term on its own, and the ringamps' sampled noise dominates it, above all
the ADC's sample of int2 holding. Attempts 1 to 4 below were made on the
earlier estimate, which took each ringamp's .noise from 1 kHz and turned
its rms into white charge once a cycle, with ``signoff sim
signoff/filter.toml noise --corner CORNER --schematic``.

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
   326.7 uVrms at ff_hot, under 1 % lower. The estimate of the time left
   flicker noise out, so this attempt could not show its effect (see 5).
4. The slewing NMOS narrowed from 2 um to 1 um, which lowers the output
   stage's rest gm: 277.8 uVrms at ff_hot, 234.5 uVrms at tt and
   203.9 uVrms at ss_hot (see "Slewing pair raising the sampled noise").
5. Flicker noise taken in. The estimate now takes each ringamp's summing-node
   spectrum from 1 Hz, shapes it by the node's transfer to the output and
   folds it at the clock, and int1's network carries int1's extracted
   wiring. It needs that extraction, so it runs without ``--schematic``:
   ``signoff sim signoff/filter.toml noise --corner CORNER``. It reads
   206.5 uVrms at tt and 235.8 uVrms at ff_hot, against 198.8 uVrms and
   230.0 uVrms before, so the stretch goal is now missed at tt as well.
   ss_cold and ss_hot have not been run on it.

The terms at tt are listed in the table below, each with its part from
summing-node frequencies below 1 MHz. int2's integrating and holding terms
are correlated, because the ADC's sample of int2 holding takes back the
node noise that int2 settled with, so only the pair enters the total.

==================================  ===========  ===========  ================
Term, uVrms                         0 to 5 MHz   below 1 MHz  1 Hz to 20 kHz
==================================  ===========  ===========  ================
kT/C of int1                        70.1                      21.0
kT/C of int2                        98.1                      1.7
int1's ringamps                     84.8         59.5         50.4
int2's ringamps, integrating        78.9         51.8         36.1
int2 holding, sampled by the ADC    129.2        49.7         35.7
int2's two terms together           144.6        57.3         12.0
total                               206.5                     55.9
==================================  ===========  ===========  ================

Below 20 kHz, where the monitor reads, int1's flicker noise sets the
estimate, and int2's cancels. A larger input pair in int1 now lowers it,
at the cost of summing-node capacitance, which raises the white part of
int1's term. int2's flicker reaches the output through the loop's band
around the corner, so its input pair counts in the 0 to 5 MHz row too. The
other lever is still the output stage's rest gm at the instants when C12
and the ADC sample, for example turning the slewing pair off some
nanoseconds before each sampling edge. That needs a delayed phase in the
clock generator and is not built.

The goal was then met by int2's own output stage. int2's ringamps take
their own second-stage string and slewing NMOS (wn5 = 2, lrsp = 8,
lrsn = 20), chosen for their recovery from the ADC's kick (design note
"int2 recovery from the ADC's kick"). The longer NMOS-side resistor keeps
the slewing NMOS off at rest at ff_hot, so the output stage's rest gm
falls, and ``signoff sim signoff/filter.toml noise --corner ff_hot`` read
199.0 uVrms against 235.8 uVrms before. Most of int2's remaining share was
the flicker noise of its 8/1 input NMOS in the ADC's sample of int2
holding, so int2's ringamps now take int1's 16/2 input NMOS as well.
``signoff sim signoff/filter.toml noise --corner tt,ss_cold,ss_hot,ff_hot
-j 1`` then reads 175.7, 177.6, 177.6 and 190.7 uVrms. At ff_hot int2's two
terms together read 100.0 uVrms, and int2's kT/C (105.2 uVrms) and int1's
ringamps (98.2 uVrms) are now the largest terms. Scaling every capacitor of
int2 by one factor keeps the loop's coefficients and is the next lever for
margin, at the cost of int1's load and int2's settling.

The estimate now starts at 1 mHz, and from there the goal is missed at
ff_hot (204.6 uVrms) and met at the other corners (design note "Noise
estimate from 1 mHz").
