Clock generator lead that could not fail
========================================

The planted fault that gates sample by run in place of the inverted clock
made sample fall 0.31 ns after p2 at ff_hot, yet the clkgen bench printed
sample_lead_ns = 1e9 and the row passed. The bench gathered each cycle's
figures with ``compose NAME values $&a $&b``, and compose reads a list
such as ``1 -3.1e-10`` as the single difference 0.99999999969. A negative
lead, gap or clearance therefore merged into the starting value of 1 s.

The running minima and maxima are now taken from vectors filled element by
element. ``signoff sim signoff/filter.toml clkgen --corner ff_hot`` reads
3.46 ns on the design and -0.31 ns with the fault applied to a copy.
