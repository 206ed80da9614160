Synthesis of the conversion control logic
=========================================

Three problems came up while mapping the logic to the SG13G2 cells with Yosys and its slang
frontend.

Instance named cell
-------------------

read_slang stopped with "expected a declaration name" on the clock gate instance. The instance was
named ``cell``, which is a keyword of SystemVerilog configurations, although Icarus accepts it. The
instance is now named ``icg``.

Port order
----------

read_slang does not keep the declared port order, so the written Verilog and a netlist built from
the module's own port list come out in an arbitrary order. The order of the SPICE subcircuits is
therefore given in mk/logic.mk and checked against the module by scripts/logic_spice.py, which
refuses a list that differs from the module's ports.

Clock gate cell
---------------

The platform of the stock flow lists sg13g2_lgcp_1 as a cell not to use, so neither ABC nor the
flow's resizer picks it. The column instantiates it under the SYNTHESIS define, and the behavioral
latch and AND gate are used in simulation. The synthesis script also keeps ABC from using it.
