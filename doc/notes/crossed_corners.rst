Crossed corners
===============

Each block's shortest bench ran once at eight crossings of the specification's ranges: slow
process hot at high supply, fast process cold at low supply, sf and fs at both supply ends, and
the passives at the corner opposite to the transistors. The record is doc/crossed_corners.rst,
written by ``make crossed``.

Every row that is met at the three locked corners is also met at the crossings. Linearity comes
closest to its limit at fast_cold_low (0.97 LSB against 1 LSB, extracted core), and the full-well
conversion error is largest with slow transistors and fast passives (1.40 % FS). The noise row
(413 to 483 uV) and the column settling row (2.1 to 7.9 mV) are missed at every crossing as at the
locked corners, for the causes in column_line_noise.rst and wake_line_settling.rst, and both stand
in the pending list. No block stopped working at a crossing, so no crossing became a row of its
own.
