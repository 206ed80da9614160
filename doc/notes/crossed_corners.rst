Crossed corners
===============

Each block's shortest bench ran once at eight crossings of the specification's ranges: slow
process hot at high supply, fast process cold at low supply, sf and fs at both supply ends, and
the passives at the corner opposite to the transistors. The record is doc/crossed_corners.rst,
written by ``make crossed``.

The record now in doc/crossed_corners.rst comes from ``make crossed`` on commit c1f8809, with the
shielded core, SAM and AZ held through power-down and the sink mirror left unswitched. The next
commit pulls the mirror's P node up in power-down again (wake_line_settling.rst), which the
crossing run does not include.

Every row that is met at the three locked corners is also met at the crossings. Linearity is at
most 0.35 LSB (fs_low), after the shields on the discharge cascode gates removed a bow that had
reached 0.97 LSB at fast_cold_low in the first crossing run (cascode_gate_coupling.rst). The
full-well conversion error is largest at slow_hot_high (2.90 % FS). The noise row misses at one
crossing, slow_hot_high (400.6 uV against 400 uV), and the column settling row misses at six of the
eight (0.33 to 2.73 mV, worst at slow_hot_high), for the causes in column_line_noise.rst and
wake_line_settling.rst, and both rows stand in the pending list. No block stopped working at a
crossing, so no crossing became a row of its own.

Held column sink gates
----------------------

With the column sink's gates held from wake to the column hold, ``python3
scripts/crossed_corners.py 8 column_line noise`` on commit cf5c9d3 ran the two rows that had missed
at the crossings. Both are met at all eight: noise is at most 325.2 uV (slow_hot_high, 400.6 uV
before) and the column line error at most 0.249 mV (fast_hot_passives_slow, 0.33 to 2.73 mV
before). The record in doc/crossed_corners.rst now holds these two benches only. The other five
benches of ``make crossed`` (pixel transfer, stability, start-up, linearity and full-well
conversion) were not rerun at the crossings after the sink change; their last crossed figures
are those of commit c1f8809, in the record's history.
