Fatramp datasheet
=================

Fatramp converts the difference between a 3T pixel's reset and signal levels into a 10-bit code in
one 8 us row, and powers down between rows. One column holds the sampling switch, the column sink,
an auto-zeroed common-source amplifier with the Cs/Cf network, a double-cascoded discharge sink, an
enable bias and a continuous-time zero-crossing comparator. The counter and the output latch sit in
the column logic, and an array-level sequencer drives every column.

Conversion
----------

The amplifier is auto-zeroed with Cs on the column line, so the signal level V_sig is stored on Cs.
C_ofs is then stepped from VSS to VDD, which adds a fixed charge, and the pixel is reset. The
upward step of the column line moves the charge Cs(V_rst - V_sig) onto Cf. When DIS is asserted,
I_DIS drains the summing node X until the amplifier output Y returns to its auto-zero level, where
the comparator trips. The signal conversion takes

   T_sig = [Cs(V_rst - V_sig) + C_ofs VDD] / I_DIS + t_d

The sampling switch opens at cycle 300, before the earliest crossing, so the column is held on Cs
from then on and light reaching the pixel during the row cannot pull the result down. The amplifier
is then auto-zeroed again with the reset level held on Cs, and the same discharge gives
T_rst = C_ofs VDD / I_DIS + t_d. The column logic counts both windows at 250 MHz, each in its own
ripple counter, and forms D = N_sig - N_rst + PEDESTAL, which is free of the offset charge, the
comparator delay and offset and the synchronizer latency. The result is clamped to 0 to 1023.

The gain is 4 ns per LSB with LSB = 0.78125 mV, so full scale (0.8 V) takes 4.096 us. The zero
crossing does not depend on the amplifier gain or on the parasitic capacitance of X, because the
crossing happens when exactly the transferred charge has been drained.

Changes from the reference design
---------------------------------

The reference design ("Power Efficient Analog-to-Digital Converters using Both Voltage and Time
Domain Information", section 4.3.2) is a pipelined converter with a voltage MDAC front end and
time-domain pipeline stages. In a column converter the MDAC and the time-domain stages are dropped,
and a counter quantizes the zero-crossing time directly. The pixel's own reset level serves as the
reference voltage, so no reference buffer is needed. The amplifier and comparator are switched off
between rows, while the discharge sink, its cascodes and the reference stay on so that the sink gate
is never disturbed.

CLR pulls Y down, and X with it through the closed auto-zero switch, while the column line moves
at wake and at the pixel reset, and at the start of the second auto-zero. The pull-down is driven by
X, so it is strong while a rising column pushes X up and balances the input device a little below
the auto-zero level. The charge of a rising column then enters Cf at once, X never reaches the well
diodes above VDD, and every auto-zero starts from nearly the same state.

Deviations from the plan
------------------------

The discharge sink strings, the reference diode and the two copies on its gate are thick-oxide
sg13_hv_nmos devices. The thin-oxide devices leak several nA of gate current at fast_hot, which
took a visible share of the 66 nA reference and raised the V-T gain by 9.7 %. As a result the IREF
pin sits at 0.73 to 0.92 V (fast_hot to slow_cold), and the chip's reference source must have
that compliance.

A 5.5 pF MIM load on Y sets the
crossover of both amplifier loops below the zero that Cf forms, for 60 degrees of phase margin.

Ports
-----

======  ======  =========  ==========================================================
port    domain  direction  function
======  ======  =========  ==========================================================
COL     3.3 V   in         column line from the pixel array
IREF    1.2 V   in         reference current, 73 nA times the MIM corner factor
EN      logic   in         power enable, high during the row read
SAM     logic   in         closes the sampling switch
AZ      logic   in         auto-zero of the amplifier
OFS     logic   in         offset charge step
DIS     logic   in         steers I_DIS into the summing node
CLR     logic   in         pulls Y down while the column line moves
CMP     logic   out        zero-crossing comparator output, high when Y is above X
VDD             supply     1.2 V (1.08 to 1.32 V)
VDDH            supply     3.3 V (3.0 to 3.6 V)
VSS             supply     ground
======  ======  =========  ==========================================================

Row timing
----------

A row is 2000 cycles of 4 ns. Cycle A to B means asserted at the clock edge that starts cycle A and
released at the edge that starts cycle B.

==================================  ===========================================
signal                              asserted cycles
==================================  ===========================================
EN, SAM, PX_SEL                     0 to 1875
AZ                                  0 to 125, 1510 to 1570
CLR                                 0 to 25, 132 to 190, 1510 to 1535
OFS                                 130 to 1510, 1575 to 1875
PX_RST                              135 to 185
LOAD (VALID released)               200 to 201
DIS and signal count (window)       230 to 1510
DIS and reset count (window)        1615 to 1871
LATCH                               1874 to 1875
==================================  ===========================================

D and VALID are taken in the low half of cycle 1874 and hold through the power-down until the next
row's LOAD releases VALID.

The synchronizer is clocked only from the start of each count window until the crossing, so it
holds the previous window's CMP for two edges. Each window ignores its first two edges, which
removes the same two counts from both windows.

The counting part of the column logic (synchronizer, window state and counters) runs from VDDC,
which a PMOS header (logic_supply) switches off while EN is low, so it loses its state between
rows and is loaded by LOAD. The output latches and VALID stay on VDD behind isolation gates held by
EN, so D and VALID hold through the power-down.

Performance
-----------

The figures are in the results table of the README, each with its run and view. Every figure so
far comes from the schematic, with estimated wire loads.

Power-on
--------

The reference, the sink gate filter and the cascode bias start from 0 V when the supplies come up.
The startup bench shows how long they take to settle within 1 %. Rows converted before then code
low and must be discarded.
