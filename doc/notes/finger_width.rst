Wide single-finger devices
==========================

The amplifier input device was first drawn as one 24 um finger (``w=24u l=0.5u``). At slow_cold it
carried 9.2 uA at a source-gate voltage of 0.545 V, which put the auto-zero level at 0.54 V, below the
0.60 V that the output swing needs. The gm/ID tables predict about 11 uA per 24 um at 0.48 V.

Cause
-----

The tables in ``doc/tables`` are taken at ``w = 10 um``, which is the widest single finger that the
kit's lv models are specified for (0.15 to 10 um). A single finger outside that range does not scale
with the tables.

Fix
---

Every device wider than 10 um is split with ``ng`` so that each finger stays within 10 um
(``xmp``: ``ng=4``, ``xmn``: ``ng=2``, ``xazp``: ``ng=2``). The auto-zero level at slow_cold is then
0.635 V at 4.9 uA.
