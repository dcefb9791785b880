Settling read through the switch edge
=====================================

The first settling bench took each phase's final value where the phase line
crossed vdd/2 on its way down. At tt it gave 48.8 ns for int1 and 49.5 ns
for int2, the whole phase, although both outputs were within 1 mV after
15 ns to 22 ns (``signoff sim signoff/filter.toml settling --corner tt``).
The top-plate switches start to open before their line reaches vdd/2, and
the ADC switch opens 4 ns before p2 ends and kicks int2's output by 14 mV,
so the final value was taken on those glitches. A phase now ends 1 ns before
its line falls, and int2's hold ends 1 ns before sample falls, when the ADC
takes its value. The same run then gave 15.5 ns and 21.1 ns.
