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
at the crossings, and ``make crossed``'s script with all seven benches then ran on commit 79cad05
(``python3 scripts/crossed_corners.py 8``), which wrote the record now in doc/crossed_corners.rst.
Noise is met at all eight crossings, at most 325.2 uV (slow_hot_high, 400.6 uV before), and the
column line error at most 0.249 mV (fast_hot_passives_slow, 0.33 to 2.73 mV before). Linearity
(0.344 LSB at fs_low), full-well conversion (2.44 % FS), stability (63.7 deg) and pixel transfer
(0.823) are met at every crossing.

The start-up bench gave no value at fast_hot_passives_slow: its operating point failed and so did
the transient one that ngspice fell back to. It is met at the other seven crossings and at the
three locked corners. The start-up deck ties the sink's SAMHB high, so the sink is cut and its
inner nodes rest on leakage, the state that failed the stability and wake operating points at
fast_hot; those benches now keep the sink's nodes defined, and the start-up deck, which the core's
own configuration shares, was not changed when the record was written. The start-up deck now
gives every node 1 Tohm to ground, as the wake deck does, and ``signoff sim corners/crossed.toml
startup --corner fast_hot_passives_slow`` on commit 77ee408 met the row there (I_DIS within 1 % after
195.9 us). The same command at the three locked corners gave the figures of the CI run of commit
beaf6a4 to 0.1 us, and ``signoff run signoff/core.toml`` passed. The record itself still shows
the run before this change.

Straight conversion
-------------------

With the cascoded amplifier, the stop latch and the comparator's output held during auto-zero,
``python3 scripts/crossed_corners.py 8`` on commit 74fde94 wrote the record now in
doc/crossed_corners.rst. Every row is met at all eight crossings. The INL is at most 0.111 LSB
(slow_hot_high), against 0.344 LSB before, and the spread of T_rst over the 17 levels at most
0.121 ns (fast_hot_passives_slow). Noise is at most 331.4 uV, column settling at most 0.257 mV,
stability at least 63.0 deg and the full-well conversion error at most 3.35 % FS (fast_cold_low),
up from 2.44 % FS because the V-T gain is now about 2.5 % high at every corner (the datasheet's
Conversion section gives the cause). A first run of the same script on commit 95968e8 gave 183.4
uV of noise at slow_cold_passives_fast, where the noise bench's copy of the sink had its stop latch
set and read no sink noise (``stop_latch.rst``, section Noise bench); the bench now holds that
latch cleared.
