Icarus $isunknown on a concatenation
====================================

The first ``tb/sequencer_tb.sv`` counted 2085 unknown outputs although every
output was 0 or 1. Icarus Verilog 13.0 returns 1 from
``$isunknown({run, reset, ready})`` for known values, which a one-line module
with ``a = 0, b = 1, c = 0`` reproduces. The testbench now tests
``^{run, reset, ready} === 1'bx`` instead, and it samples the outputs 1 ns
after each clock edge to avoid racing the flops. The fixed testbench reports
no unknown outputs on the RTL and 39998 on a build that holds ready unknown.
