Integrator cell-count parameter read as a function
==================================================

The first integrator netlist named its integrating-capacitor cell count
``nint``. ngspice stopped with "Expression err: nint" on the MIM instances,
because ``nint`` is its nearest-integer function and the name cannot be
passed down as a subcircuit parameter. The parameters are now ``int_cells``,
``own_cells``, ``cross_cells`` and ``cells``, and they are written without
braces on ``m`` and ``mult``. The failure showed in a plain ngspice run of
the whole filter at tt.
