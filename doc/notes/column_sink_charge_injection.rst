Column sink: charge injection into the cascode gate
====================================================

The cascode gate G of the column sink is set by two diode-connected hv NMOS
devices fed from a long hv PMOS (0.3/40 um). It also biases the ICOL input
device, so the ICOL node sits one gate-source voltage below G, between 0.45
and 0.75 V.

Failure
-------

In the first version the long PMOS was switched by its own gate (ENHB). At the
end of a row, ENHB rises before ENH falls, and the 12 um2 channel of the long
device dumped its charge into G. G jumped to 2.7 V for about 1 ns, and the ICOL
node followed it to 1.57 V, above the 1.0 V that the core's lv NMOS at that pin
may see (benches/column_line.sp, typical, figure ``icol_max_v``).

Fix
---

The long PMOS now has its gate tied to VSS and is switched at its source by a
small 0.5/0.4 um PMOS. The switch injects its charge into the source node Q,
and the long channel empties slowly enough for the G pull-down to absorb it.
The ICOL node now peaks at 0.71 V (typical), 0.76 V (slow_cold) and 0.64 V
(fast_hot).

Simulation note
---------------

With the default trapezoidal integration, the current into an ideal source on
COL drifted by 2 % over 800 ns while every node voltage and device current was
constant. The drift was an integration artifact. The sink benches run with
``.option method=gear``.
