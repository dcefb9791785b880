Model hold error read on the output instead of the ADC's sampler
================================================================

The model bench first read int2's hold error on the integrator's output
node, 40 ns after the ADC's switch closed, against the output's settled
value. At ss_cold that table ran from +0.33 mV to -0.43 mV over the swing,
and the model gave -69.7 dBc against -63.5 dBc on transistors. The function
bench reads the filter through the ADC's sampler, whose held voltage lags
the recovering output through the switch and takes the switch's charge as
it opens. The transistor harmonics at ss_cold (third -64.6 dBc, fifth
-70.0 dBc, seventh -72.9 dBc) fall as 1/n, the pattern of an error that
takes the sign of the output.

The bench now closes the sampler's switch for 40 ns, reads the sampler
1 ns after the switch opens, and compares it with the output's settled
value. The table then runs from -2.4 mV to +0.4 mV at ss_cold and the model
reads -62.9 dBc (``signoff sim signoff/filter.toml model --corner
ss_cold``, before the common-mode fix in "Model common mode").
