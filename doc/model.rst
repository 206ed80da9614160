Real-number model of the column
===============================

The column is modelled in SystemVerilog with real-valued charges and times
(rtl/fatramp_column_model.sv). The model follows the charge on the summing node X from the last
auto-zero: the sampling plate CSB follows COL while SAM is high, the offset step adds C_ofs VDD,
the pixel's reset step adds Cs (V_rst - V_sig), and the discharge removes I_DIS while DIS is high.
The comparator decides when Y - X reaches its offset, and CMP follows t_d later. A decision that
reverts within t_d, such as the one between an auto-zero release and the offset step, never reaches
CMP, because the comparator's last pole swallows it. As in the discharge
cell's stop latch, CMP high in a window stops the discharge until DIS falls, so Y stays where it was
when CMP rose. With CSB held and the amplifier ideal this gives the architecture's equations,

T_sig = [Cs (V_rst - V_sig) + C_ofs VDD] / I_DIS + t_d and T_rst = C_ofs VDD / I_DIS + t_d.

The drawn core adds three effects that the model carries. SAM opens at cycle 300, inside the
signal window, and from then on CSB is held: Y couples into it through the extracted C_YC, X moves
it through Cs as X follows Y with the amplifier's finite gain A, and OFSQ couples into it through
C_OC. Every charge on X is then divided by 1 + Cs (C_YC - Cs/A) / (C_CSB Cf'), where
Cf' = Cf + (C_X - Cf)/A. The two auto-zero releases leave different residues, because the first one
follows the wake and the clear during the pixel reset, so each has its own.

Ports
-----

======  =========  ==========================================================
port    type       function
======  =========  ==========================================================
en      logic      power enable; low clears the model and holds CMP low
sam     logic      sampling switch; CSB follows col while high
az      logic      auto-zero; X and Y shorted while high
ofs     logic      offset step, C_ofs from VSS to VDD
dis     logic      discharge of X at I_DIS, stopped once cmp is high in the window
clr     logic      output clear; holds Y low and CMP low
col     real       column level in volts
cmp     logic      comparator output, high once Y - X has passed the offset, low during auto-zero
======  =========  ==========================================================

Parameters
----------

Every parameter is in SI units. The model bench (benches/model.py) sets them for each corner from
the run's netlist and from block runs on the extracted core.

========  ==================================================================  =========================
name      meaning                                                             source
========  ==================================================================  =========================
CS        X to CSB: Cs units and wiring                                       netlist, unit simulated
CF        X to Y: Cf units and wiring                                         netlist, unit simulated
C_OFS     X to OFSQ                                                           netlist, unit simulated
C_X       everything on X                                                     netlist, unit simulated
C_CSB     everything on CSB                                                   netlist, unit simulated
C_YC      CSB to Y                                                            netlist
C_OC      CSB to OFSQ                                                         netlist
VDD       supply, the height of the offset step                               corner
A         open-loop gain, secant over a full-scale swing of Y                 DC sweep of X (model_dc)
I_DIS     discharge current, mean from the dark crossing to the window's end  row with X and Y held (model_sink)
T_D       comparator delay after Y - X reaches V_OS                           dark row (model_row)
V_OS      comparator offset                                                   DC sweep of Y (model_dc)
Q_AZ1     charge left on X by the first release, up to the crossing           dark row (model_row)
Q_AZ2     charge left on X by the second release, up to the crossing          dark row (model_row)
V_AZ      auto-zero level of X and Y                                          DC, AZ closed (model_dc)
========  ==================================================================  =========================

The residues hold everything that happens between a release and the crossing that the model does
not describe on its own, such as the charge that the discharge and sampling switches inject. They
are taken from a dark row whose second auto-zero is moved to cycle 480 to keep the run short.

The discharge current is not the DC value. At the wake X falls from its power-down level (1.12 V
at typical) to the auto-zero level and COL rises from VSS, and both steps couple into the sink's
filtered gate, whose time constant is longer than a row. The current therefore differs from its DC
value by a few tenths of a percent through the whole row, and the model takes it from a row of the
core in which X, Y and COL make these steps. DIS follows the row's phase table in that run, and Y is
held 10 mV below X as before a crossing, so that CMP stays low and the stop latch keeps the current
on X.

Instantiation
-------------

.. code-block:: systemverilog

   fatramp_column_model #(
       .CS(1.5180e-12), .CF(3.0910e-12), .C_OFS(153.96e-15), .C_X(4.9875e-12),
       .C_CSB(1.6796e-12), .C_YC(40.43e-15), .C_OC(2.69e-15), .VDD(1.2), .A(238.4),
       .I_DIS(291.7e-9), .T_D(130.8e-9), .V_OS(-50e-6), .Q_AZ1(-0.47e-15), .Q_AZ2(-14.9e-15),
       .V_AZ(0.8499)
   ) column (
       .en(EN), .sam(SAM), .az(AZ), .ofs(OFS), .dis(DIS), .clr(CLR), .col(col_level), .cmp(CMP)
   );

The values above are rounded from the typical corner of the model bench in the CI run of commit
50731f1. A bench that needs the values of one corner reads them from model_parameters.txt in that
corner's run folder.

Model bench
-----------

The bench converts the 17 levels of the linearity deck (0 to 0.8 V, signal minus reset, reset level
1.9 V) on the extracted core, with the row timing of benches/row_timing.inc and a 4 ns maximum
step, and runs the model in Icarus on the COL levels that each transistor run had at the signal
sample (cycle 125) and at the hold (cycle 299). Codes are (T_sig - T_rst) / 4 ns for both, without
the counter's rounding, so a difference between the two is the model's and not the clock's phase.
The bench prints the worst difference over the 17 levels (error_lsb) and the DNL of the model's
codes over 1024 levels of 0.78125 mV (dnl_lsb). It runs MODEL_PROCESSES ngspice runs side by side,
3 unless the variable is set.

`make model_sweep` runs the bench at every corner and writes the model's sweep and transfer curve
to doc/model_sweep.rst.
