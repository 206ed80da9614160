Fatramp datasheet
=================

Fatramp is a 10-bit column converter for a CMOS image sensor on IHP SG13G2. It converts the
difference between a 3T pixel's reset and signal levels into a code in one 8 us row, and powers
down between rows. One column holds the sampling switch, the column sink, an auto-zeroed
common-source amplifier with a cascoded load and the Cs/Cf network, a double-cascoded discharge
sink, an enable bias and a continuous-time zero-crossing comparator. The counter and the output
latch are placed in the column logic, and an array-level sequencer drives every column.

The figures in this manual come from the run named in `Electrical characteristics`_, unless a
figure names its own run.

Conversion
----------

The amplifier is auto-zeroed with Cs on the column line, so the signal level V_sig is stored on Cs.
C_ofs is then stepped from VSS to VDD, which adds a fixed charge, and the pixel is reset. The upward
step of the column line moves the charge Cs(V_rst - V_sig) onto Cf. When DIS is asserted, I_DIS
drains the summing node X until the amplifier output Y returns to its auto-zero level, where the
comparator trips. A latch in the discharge cell then steers I_DIS into the dump for the rest of the
window, so every conversion leaves Y a few mV past its auto-zero level, whatever the signal. The
signal conversion takes

   T_sig = [Cs(V_rst - V_sig) + C_ofs VDD] / I_DIS + t_d

The sampling switch opens at cycle 300, before the earliest crossing, so the column is held on Cs
from then on and light reaching the pixel during the row cannot pull the result down. The amplifier
is then auto-zeroed again with the reset level held on Cs, and the same discharge gives
T_rst = C_ofs VDD / I_DIS + t_d. The column logic counts both windows at 250 MHz, each in its own
ripple counter, and forms D = N_sig - N_rst + PEDESTAL, which is free of the offset charge, the
comparator delay and offset and the synchronizer latency. The result is clamped to 0 to 1023.

The zero crossing does not depend on the amplifier gain or on the parasitic capacitance of X,
because the crossing happens when exactly the transferred charge has been drained. The reference
current IREF scales with the MIM capacitance at each corner, as a switched-capacitor reference on
the same layer would, so the V-T gain holds over process.

A gain that changes with Y does move the crossing. At the column hold X sits off its auto-zero
level by Y's offset divided by the gain, and the held CSB plate carries that offset into the
crossing, so a gain that varied over Y's swing bowed the signal conversion. The amplifier's load is
therefore cascoded and its input device is 1 um long. The open-loop gain is 150 to 300 over the
swing at every corner, and X bends by at most 0.09 mV over Y's range at the hold (schematic,
``doc/notes/signal_conversion_bow.rst``).

========================================  ==============================================
quantity                                  value
========================================  ==============================================
input range, V_rst - V_sig at the column  0 to 0.8 V
LSB                                       0.78125 mV
V-T gain                                  4 ns per LSB, full scale 4.096 us
Cs, Cf, C_ofs                             1.5 pF (12 units of 125 fF), 3 pF (24), 125 fF (1)
I_DIS                                     4 x IREF, 293 nA at typical
signal window, reset window               1280 cycles, 256 cycles
comparator delay t_d                      118 to 152 ns
column line                               1 pF plus the junctions of the pixel rows
========================================  ==============================================

Cf is twice Cs, so the amplifier output swings 0.4 V at full scale and stays within the discharge
sink's compliance at slow_cold. On the extracted core the linearity bench of the run named below
measures 4.077 to 4.104 ns per LSB, 1.9 to 2.6 % above the design value, mostly because Y still
couples about 40 fF onto the held CSB plate in the capacitor array. With the amplifier's gain near
250, X no longer moves that plate the other way, which made up about 1 % of it before.

Discharge
---------

The discharge sink draws I_DIS = 4 x IREF at all times. Two strings of nine hv units set the
current, two lv cascodes hold the strings' drain, and a steering pair sends the current either into
the summing node X (xon) or into VDD (xdump, the dump). The stop latch beside the pair chooses the
branch. It is set while DIS and CMP are both high and cleared while DIS is low, with no clock.

==========================================  ==========  ==============================
condition                                   latch       I_DIS
==========================================  ==========  ==============================
DIS low (between windows, power-down)       cleared     dump
DIS high, CMP not yet high in this window   cleared     X
DIS high, CMP has risen in this window      set         dump, until DIS falls
==========================================  ==========  ==============================

Each conversion therefore stops once CMP has risen, t_d after the crossing, and Y parks about 14 mV
past its auto-zero level (t_d of about 150 ns on a 0.09 V/us ramp at slow_cold). The second
auto-zero and the next row then start from the same state after every signal level. A comparator
that never trips, as in an over-range or overexposed row, leaves the discharge on for the whole
window, and one that is already high when DIS rises stops it at once, so the code clamps to 0. The
latch is cleared throughout power-down, so it starts every row in the same state. After a long
power-down the V-T gain settles over the first rows, as VG's filter recovers from the charge that EN
and DIS return in each row.

Blocks
------

Each block is one SPICE subcircuit in ``cells/``. The amplifier, discharge sink, bias and comparator
form the core, which is drawn as one cell (see `Layout`_).

=============  ===========================================================================
cell           contents
=============  ===========================================================================
pixel          3T pixel, hv PMOS hard reset of the photodiode to VDDH, hv NMOS follower and
               select; the photodiode is a bench model
column_sink    cascoded 11 uA hv sink whose gates are held from wake to the column hold and
               track an always-on replica on ICOL otherwise; cut in power-down and after the
               column hold, holds COL at VSS in power-down
sample_switch  hv transmission gate from COL to the bottom plate of Cs (CSB)
level_shifter  1.2 V to 3.3 V shifter for EN and SAM
amplifier      PMOS common-source stage (xmp, 64/1 um) on an NMOS load (xmn, 16/2 um) under
               an NMOS cascode (xmnc, 24/0.5 um, gate VCN), transmission-gate auto-zero
               switch, Cs, Cf, C_ofs, a 5.5 pF MIM load on Y and the CLR clamp
discharge      two strings of nine hv NMOS units with two lv cascodes, a steering pair and the
               stop latch, which holds I_DIS in the dump from CMP's first rise in a window
               until DIS falls
bias           hv reference diode on IREF, rppd and 1.5 pF low-pass to the sink gate VG,
               always-on cascode bias, mirrors switched by EN, and ICOL, an always-on copy
               of IREF for the column sink's replica. The amplifier load's diode takes
               about 6 uA, of which 2 uA flow through a 45 kohm rppd (xrcn) and set VCN
               90 mV above VBN.
comparator     three rppd-loaded NMOS differential stages and an output stage, inputs Y and X;
               the third stage's outputs are shorted while AZ is high
core           amplifier, discharge, bias and comparator
column         core, sample switch, level shifters, column sink and wire estimates
logic_supply   PMOS header from VDD to VDDC, the supply of the counting logic, off while
               EN is low
=============  ===========================================================================

Ports
-----

The analog column (``cells/column.spice``) has these ports.

======  ======  =========  ==========================================================
port    domain  direction  function
======  ======  =========  ==========================================================
COL     3.3 V   in         column line from the pixel array
IREF    1.2 V   in         reference current, 73 nA times the MIM corner factor
EN      logic   in         power enable, high during the row read
SAM     logic   in         closes the sampling switch
AZ      logic   in         auto-zero of the amplifier
OFS     logic   in         offset charge step
DIS     logic   in         opens the discharge window; I_DIS drains the summing node
                           until CMP rises
CLR     logic   in         pulls Y down while the column line moves
CMP     logic   out        zero-crossing comparator output, high when Y is above X
VDD             supply     1.2 V (1.08 to 1.32 V)
VDDH            supply     3.3 V (3.0 to 3.6 V)
VSS             supply     ground
======  ======  =========  ==========================================================

The IREF pin sits at 0.73 to 0.92 V (fast_hot to slow_cold), and the chip's reference source must
have that compliance. The column logic (``fatramp_column_logic``) runs on the sequencer's column
clock COLUMN_CLK. Its counting part (``fatramp_column_count``) runs from VDDC behind the header,
and its output latches and VALID (``fatramp_column_hold``) from VDD behind isolation gates held by
EN.

=========  ==========  =========  ========================================================
port       width       direction  function
=========  ==========  =========  ========================================================
CLK        1           in         column clock (COLUMN_CLK), 250 MHz while EN is high, low
                                  while EN is low
RST_N      1           in         asynchronous reset, active low
EN         1           in         row enable; low turns VDDC off and isolates D and VALID
CMP        1           in         comparator output, synchronized by two flops
PEDESTAL   6           in         static offset added to the code, 0 to 63, 0 in every
                                  specified row
LOAD       1           in         loads the counter with PEDESTAL before the signal window
UP, DOWN   1, 1        in         signal and reset count windows from the sequencer
LATCH      1           in         latches the clamped code into D
D          10          out        output code, held through the power-down
VALID      1           out        D holds the code of the last row; released by LOAD
=========  ==========  =========  ========================================================

Row timing
----------

A row is 2000 cycles of 4 ns. Cycle A to B means asserted at the clock edge that starts cycle A and
released at the edge that starts cycle B. The cycle numbers are those of ``benches/row_timing.inc``,
which the benches and the logic bench read.

==================================  ===========================================
signal                              asserted cycles
==================================  ===========================================
EN, PX_SEL                          0 to 1875
SAM                                 0 to 300, 1875 to 2000
AZ                                  0 to 125, 1510 to 1570, 1875 to 2000
CLR                                 0 to 25, 132 to 190, 1510 to 1535
OFS                                 130 to 1510, 1575 to 1875
PX_RST                              135 to 185
LOAD (VALID released)               200 to 201
DIS and signal count (window)       230 to 1510
DIS and reset count (window)        1615 to 1871
LATCH                               1874 to 1875
power-down, COL held at VSS         1875 to 2000
==================================  ===========================================

I_DIS drains X from the rise of DIS until CMP rises, and flows into the dump for the rest of each
window and between windows. The signal level is sampled when AZ is released at cycle 125 and the
reset level at cycle 1570.
OFS follows each release by 5 cycles and leads DIS by at least 40 cycles, because the comparator
must settle after the offset step before the count window opens. SAM and AZ stay asserted through
power-down and while the array is idle, so CSB follows the held column line to VSS and X stays tied
to Y, and every row starts from the same state. D and VALID are taken in the low half of cycle 1874
and hold through the power-down until the next row's LOAD releases VALID.

The sequencer's 250 MHz clock runs at all times. A clock gate in the sequencer (sg13g2_lgcp_1)
latches EN while the clock is low and passes the edges that start cycles 1 to 1875 to every column
as COLUMN_CLK. The last of them is the edge on which EN falls, which closes the output latches.
COLUMN_CLK then stays low until the next row, so no clock pin of a column moves in power-down.

The synchronizer is clocked only from the start of each count window until the crossing, so it
holds the previous window's CMP for two edges. Each window ignores its first two edges, which
removes the same two counts from both windows. The counting part loses its state while EN is low
and is loaded by LOAD, after VDDC has settled.

Column line
-----------

Every row starts with the line at VSS, held there by the column sink in power-down. At wake the
selected pixel's follower lifts the line, and the sink must draw its current at once, because the
signal level is sampled when AZ is released at cycle 125 and the reset level is held on Cs when SAM
is released at cycle 300. The sink's gate C and cascode gate G therefore never lose their level.
An always-on replica fed from IREF through ICOL drives them while EN is low and after the column
hold, and from wake to the column hold both are held on their own capacitors. The sink draws its
current from the first nanosecond of wake, after a power-down of any length, and the replica's
noise is frozen before the first sample, so it cancels in the difference of the two samples.

=========================  ===============  ==========================================
interval (cycles)          sink             gates C and G
=========================  ===============  ==========================================
power-down                 cut, COL at VSS  track the replica
0 to 300                   on, 11 uA        held on 1 pF and 0.25 pF
300 to the end of the row  cut after 70 ns  track the replica
=========================  ===============  ==========================================

The sink is cut about 70 ns after the column hold, when the sampling switch is open and the line
no longer matters. The line then rises to the follower's zero-current level, which is the same
after every pixel reset, and couples about 0.2 mV onto the held CSB as a fixed offset. The replica
draws about 40 nA from VDDH at all times.

The picture shows the line and the steps of the two held gates across wake in the first row after
a long power-down, from the column line bench. The step at the switch's opening and the sink's own
channel charge set each gate a few mV above its tracked level, the same in every row, and the
gates then keep their level through the hold.

.. image:: plots/column.png

Electrical characteristics
--------------------------

Run: ``signoff run signoff/fatramp.toml`` within ``.ci/run`` on a fresh clone of commit 50731f1,
verdict SIGNOFF PASS. Each value is the worst over the row's corners, with the corner where it
occurs. Every figure in the table and in the plots below comes from this run. The view column says
whether a figure comes from the extracted core (capacitance only, with the pixel, column sink, sampling switch
and level shifters as schematics with estimated wire loads), from the schematic, from the
real-number model or from the logic flow. The noise and stability benches open the core's loops,
so they include its subcells as schematics, and the noise bench loads X, Y and VG with the wiring
of the extracted core. Noise is an estimate from .noise, because ngspice has no periodic noise
analysis. Stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 18 40 14 10 8 10

   * - row
     - condition
     - limit
     - value
     - unit
     - view
   * - conversion_order
     - dark, mid and full-well rows coded in order, every code valid (1 = yes), typical
     - at least 1
     - 1 (typical)
     -
     - extracted core
   * - conversion_error
     - worst code error of those three rows, typical
     - at most 5
     - 3.072 (typical)
     - % FS
     - extracted core
   * - conversion_full_well
     - full-well row, every corner
     - at most 5
     - 3.074 (typical)
     - % FS
     - extracted core
   * - overexposed
     - pixel at 0.2 V before the row, 0, 3 and 20 nA of light during it
     - at least 1023
     - 1023 (every corner and case)
     - code
     - extracted core
   * - pixel_transfer
     - least dCOL/dPD over the 0.8 V swing below the reset level
     - at least 0.8
     - 0.8238 (slow_cold)
     -
     - schematic
   * - column_settling
     - column line error at the 500 ns signal sample
     - at most 0.39
     - 0.2717 (fast_hot)
     - mV
     - extracted core
   * - linearity
     - time-output INL at 17 levels, endpoint fit, each level converted as the first row after a
       long power-down
     - at most 1
     - 0.087 (fast_hot)
     - LSB
     - extracted core
   * - reset_time_spread
     - T_rst, largest minus least over the 17 linearity levels, each level converted as the first
       row after a long power-down
     - at most 0.2
     - 0.005 (fast_hot)
     - ns
     - extracted core
   * - wake
     - enable to the first conversion within 2 LSB of steady state
     - at most 500
     - 426 (slow_cold)
     - ns
     - extracted core
   * - wake_stretch
     - as wake (stretch)
     - at most 200
     - 426 (slow_cold)
     - ns
     - extracted core
   * - startup
     - bias from all nodes at 0 V settles within 1 % (1 = yes)
     - at least 1
     - 1 (typical)
     -
     - extracted core
   * - stability
     - amplifier loop phase margin, worst feedback configuration
     - at least 60
     - 62.47 (slow_cold)
     - deg
     - schematic
   * - noise
     - input-referred, both samples, worse of dark and full scale
     - at most 400
     - 388.0 (fast_hot)
     - uV rms
     - schematic
   * - matching_offset
     - offset sigma after digital CDS, no trim, slow_cold, 20 seeds
     - at most 1
     - 0.3862 (slow_cold, sigma of 20 samples)
     - LSB
     - extracted core
   * - matching_gain
     - full-scale gain sigma/mean, no trim, slow_cold, 20 seeds
     - at most 0.005
     - 0.00326 (slow_cold, sigma/mean of 20 samples)
     -
     - extracted core
   * - power
     - average per column over an 8 us row, logic included, typical
     - at most 150
     - 116.33 (typical)
     - uW
     - extracted core
   * - powerdown
     - power-down current per column, logic and clock input included, clock running, fast_hot
     - at most 1
     - 0.769 (fast_hot)
     - uA
     - extracted core
   * - model_agreement
     - real-number model against the transistors at 17 levels
     - at most 2
     - 0.331 (typical)
     - LSB
     - model
   * - model_dnl
     - model DNL over 1024 levels (stretch)
     - at most 0.5
     - 0.0002 (typical)
     - LSB
     - model
   * - logic_bench, logic_reset
     - failures of the self-checking bench, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     - Icarus
   * - flow
     - setup and hold slack at slow and fast corners, 5 % derate; route violations
     - at least 0; 0
     - 0.117; 0
     - ns
     - routed

The time output and its INL at every corner are shown below. The transfer is signal minus reset,
as the code is.

.. image:: plots/transfer.png

The wake bench converts the first row after three kinds of power-down (1 us, 50 us, and a long one
that starts the run) with the signal sample 200, 350 and 500 ns after EN, against the same row
1.5 us after EN. A conversion 5 us after EN checks that the 1.5 us reference has settled. The
photodiode leaks for a different time before each signal sample, so every signal window is moved
to the photodiode level of the reference row, through the pixel's slope from that row's reset step.

.. image:: plots/wake.png

The noise estimate splits into six paths: the charge frozen on X at the two auto-zero openings,
the column line from the first sample to the hold on Cs, the kT/C of the sink's held gates, the
discharge sink in both windows, the reference diode and the filter on VG, and the comparator at the
two decisions. The sampling path is the integral of the auto-zero switch's current, read through
a 0 V source on the amplifier's XAZ port and referred through Cs, so it holds the switch's own
kT/C across Cf and every capacitance on X. The
held gates' kT/C is frozen before the first sample, so only the change of the line's response to
it between the reset and full-scale levels enters. The bench gives the total for a row in steady
operation and for the first row after a long power-down, with the gates held at the level of the
power-down operating point, and the worse counts.

.. image:: plots/noise.png

The average power is split between the analog column (both supplies) and the column logic with
its clock input.

.. image:: plots/power.png

Between rows the sequencer's clock keeps running, and its column clock gate holds COLUMN_CLK low.
The powerdown bench runs the 250 MHz clock through that gate and the column's clock input buffer
(sg13g2_buf_1, counted with the column) into the column logic. It starts from the operating point
with EN low, which a power-down of any length reaches once VDDC has decayed through the header.
At fast_hot the analog column draws 0.460 uA from VDD with IREF and 0.036 uA from VDDH, the hold
part 0.245 uA, the header 0.021 uA and the clock input buffer 0.006 uA (extracted core, with the
logic cells and the rest of the column as schematics, in the run named above). The sequencer's
clock gate draws 3.77 uA in the same run, once for the whole array.

``make plots`` draws these five pictures from the whole run in ``build/signoff/fatramp``, or in
another folder given as ``RUN=folder``. It draws nothing from a run whose verdict is not SIGNOFF
PASS or from a ``signoff sim`` folder. Each picture names the run's configuration, commit and view
at its foot.

Power-on
--------

The reference, the sink gate filter and the cascode bias start from 0 V when the supplies come up.
After IREF comes up, VG settles through the filter with a time constant of about 25 us. The startup
bench ramps the supplies and IREF in 1 us from 0 V with AZ closed, and reads the bias as currents
through small replicas against the operating point. The power-on time is the time for I_DIS to come
within 1e-4 of its final value, which is 0.1 LSB at full scale.

======================================  =========  ========  =====  ==============
figure                                  corner     value     unit   view
======================================  =========  ========  =====  ==============
bias within 1 % (settle_dis_us)         typical    189.3     us     extracted core
bias within 1 % (settle_dis_us)         slow_cold  196.7     us     extracted core
bias within 1 % (settle_dis_us)         fast_hot   184.9     us     extracted core
power-on time (full_scale_settled_us)   typical    311.3     us     extracted core
power-on time (full_scale_settled_us)   slow_cold  321.8     us     extracted core
power-on time (full_scale_settled_us)   fast_hot   307.1     us     extracted core
======================================  =========  ========  =====  ==============

Rows converted before the power-on time code low and must be discarded. Between rows the reference,
the sink (steered into the dump) and the cascode bias stay on, so the power-on time applies only
after the supplies or IREF have been off.

Layout
------

The core is drawn by ``layout/core_layout.py`` with gdstk, from the kit's PCells made one at a time
in KLayout. The discharge cell runs along the bottom, and the bias, comparator and amplifier cells
are placed side by side above it. Cs (12 units), Cf (24) and C_ofs (1) share one array of 8 x 5
units of 125 fF, inside a ring of dummy units tied to VSS, and the inner units are filled in
point-symmetric pairs so that Cs and Cf both have their centroid at the array's centre. The 18 sink
units and the 18 reference units are interleaved in one row with a dummy at each end, and the
comparator's input pair is common-centroid with dummies. Magic extracts capacitance only.

.. image:: core_layout.png

The picture shows the drawing layers of ``build/layout/core.gds`` and is renewed by
``make layout_png``.

``signoff run signoff/core.toml`` in the same CI run (commit 50731f1, SIGNOFF PASS) found no DRC
violation, matched the core in LVS, extracted it, met the start-up row on the extracted core at
every corner and caught the layout fault. The core area is 189,029 um2 against a stretch row of
20,000 um2, which is missed. It was 164,696 um2 before the stop latch and the cascoded load (the
latch's rows add about 12,000 um2, ``doc/notes/stop_latch.rst``), and 178,851 um2 before the
bias and comparator changes for the noise (``doc/notes/sampled_charge_noise.rst``). Much of it is wiring: CMP, VG, IREF, PC, VC1, VC2 and CSB run
between VSS wires and keep four pitches from other spines, because their coupling onto the
auto-zero and the reference moved the conversions (``doc/notes/comparator_output_coupling.rst``,
``cascode_gate_coupling.rst``, ``wake_reference.rst``).

Changes from the reference design
---------------------------------

The reference design ("Power Efficient Analog-to-Digital Converters using Both Voltage and Time
Domain Information", section 4.3.2) is a pipelined converter with a voltage MDAC front end and
time-domain pipeline stages. These changes were made for a column converter:

============================================  ===============================================
change                                        reason
============================================  ===============================================
MDAC and time-domain stages dropped, the      one column needs 10 bits in 8 us, which a
zero-crossing time is counted at 250 MHz      single counted discharge gives
the pixel's own reset level is the            no reference buffer per column, and the result
reference voltage (Vin = V_rst, Vr = V_sig)   is the correlated double sample of the pixel
offset charge C_ofs VDD in both conversions   the discharge always runs in one direction, so
and a reset conversion counted down           a dark pixel still crosses; the count down
                                              removes the offset charge, t_d and the
                                              comparator offset
amplifier and comparator off between rows     power; the reference, the sink with its
                                              cascodes and VG stay on, so the sink gate is
                                              never disturbed at wake
SAM and AZ held through power-down            every row starts with CSB at VSS and X tied to
                                              Y, so the line settles from below at wake
stop latch on the discharge steering          the discharge ends t_d after the crossing in
                                              every conversion, so the second auto-zero
                                              starts from the same state after any signal
CLR clamp on Y, driven by X                   the column line moves at wake and at the pixel
                                              reset; the clamp holds X a little below its
                                              auto-zero level, so the charge of a rising
                                              column enters Cf at once and X never reaches
                                              the well diodes above VDD
============================================  ===============================================

Two devices differ from the plan. The discharge strings, the reference diode and the two copies on
its gate are thick-oxide sg13_hv_nmos devices, because the thin-oxide devices leak several nA of
gate current at fast_hot, which took a visible share of the reference current and raised the V-T
gain (9.7 % at fast_hot in the schematic run that ``doc/notes/gate_leakage.rst`` records). A 5.5 pF
MIM load on Y sets the crossover of both amplifier loops below the zero that Cf forms, for 60
degrees of phase margin.

Rows not met
------------

Every row of the column configuration is met at every corner, and at the eight crossed corners
(``doc/crossed_corners.rst``). Two stretch rows gate nothing and are missed, and ``signoff/pending``
lists them: the wake time is 426 ns at slow_cold against 200 ns, and the core area is 189,029 um2
against 20,000 um2.
