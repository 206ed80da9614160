Reference noise through the 1:4 sink mirror
===========================================

The noise bench gives 111 to 126 uV rms from the reference diode and its filter, against a 30 uV line
in the noise budget.

Cause
-----

The reference diode carries IREF = I_DIS / 4 at the same current density as the sink, so its drain
current noise reaches the sink multiplied by 16 in power, four times the sink's own noise density.
Below the filter corner (5.0 to 6.3 kHz over the corners) this noise is nearly constant over a row,
so it does not cancel between the signal and reset windows and acts as a gain error on the full-scale
row. Its contribution is about the square root of the corner frequency. Reaching 30 uV would need a
corner near 300 Hz, whose time constant (0.5 ms) breaks the 200 us start-up limit.

Status
------

No fix is applied beyond the larger diode of gate_leakage.rst. The total stays within 400 uV at every
corner (357 uV at fast_hot), so the budget line is exceeded while the specification is met. A lower corner with a start-up bypass of the filter
resistor is the way to recover margin.
