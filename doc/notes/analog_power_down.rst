Analog power-down current
=========================

Between rows the reference, the sink (steered into the dump) and the cascode bias stay on, and
everything else is off. The analog column's own target at fast_hot is 0.60 uA.

Failure
-------

The powerdown bench at fast_hot gave 0.72 uA for the analog column (schematic). A run with every
block of the core on its own supply split it as 266 nA for the sink into the dump, 152 nA for the
bias with IREF, 154 nA for the amplifier and 144 nA for the comparator.

Cause
-----

The amplifier's 24 um load (xmn) sits off with Y at VDD, because the input device is on with X
near 0.6 V, and leaks about 5 nA per um at 85 C. The comparator's five tail devices leak in the
same way into the pairs, the rppd loads and the output stage.

Fix
---

A 4/0.13 um switch on EN in series with the load's source (xmns), and one 8/0.13 um switch on EN
under all of the comparator's tails (xts), stack the leaking devices off. The amplifier then draws
12 nA and the comparator 12 nA, and the powerdown bench gives 0.451 uA for the analog column at
fast_hot (`signoff sim signoff/fatramp.toml powerdown --corner fast_hot`, extracted core). The
switches drop 2 and 5 mV in operation. Stability stays at 63.2 deg or more.
