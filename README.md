# Fatramp

Fatramp is a 10-bit column converter for a CMOS image sensor on IHP SG13G2. Each column samples its
pixel's signal level on Cs while the amplifier is auto-zeroed, moves the charge of the pixel's reset
step onto Cf, and then drains the summing node with a constant current until the amplifier output
returns to its auto-zero level. The zero-crossing time, T = Cs(V_rst - V_sig)/I_DIS, does not depend
on the amplifier's gain. A 250 MHz counter counts the signal conversion up and a reset conversion
down, so the code is the difference of the two and offsets cancel. This three-phase voltage-to-time
conversion comes from the time-based pipelined converter of "Power Efficient Analog-to-Digital
Converters using Both Voltage and Time Domain Information" (T. Oh, section 4.3.2), here reduced to
one column with no pipeline stages.

```
             VDDH (3.3 V)                          VDD (1.2 V)
   pixel  ┌──────────────┐                   ┌───────────────────────────────────────────┐
  PD ─ SF │ sample_switch│ CSB  Cs   X       │                                           │
 ──┬──────┤  (hv TG)     ├──┤├──┬──┤├──┐     │  amplifier  ┌─────────┐     comparator     │
   │ COL  └──────────────┘      │  Cf  │     │  (PMOS CS)  │  3 low- │                    │
 column_sink (hv, holds COL     ├──────┼─Y───┼─────────────┤  gain   ├── CMP ──► column   │
 at VSS in power-down)          │  AZ  │     │             │  stages │          logic     │
   ▲ ICOL                       ├─/ ───┘     │             └─────────┘   (sync, counter,  │
   │                        discharge        │                            latch D, VALID) │
 bias (IREF, rppd/MIM       (I_DIS into X    │                                           │
 filter, EN mirrors)         or the dump)    │  sequencer (array): EN SAM AZ OFS DIS CLR │
                                             └───────────────────────────────────────────┘
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the whole `signoff run`
named above the table. Rows that are not met stand in `signoff/pending` with their reason.

<!-- results: written by scripts/results_table.py -->
<!-- end of results -->

## Use

Two commands set up the machine and run everything, from the clone's root:

| command | what it does |
|---|---|
| `make signoff` | installs what the project uses, builds the logic, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make test` | installs what the project uses, builds the logic, and runs the project's own tests (pytest) |

CI runs `.ci/run`, which calls both. The EDA tools come with the machine image: ngspice 45, Icarus
Verilog, Yosys, OpenROAD with its flow (`$FLOW_HOME`) and the IHP SG13G2 kit (`$PDK_ROOT`).
`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: pixel, level_shifter, sample_switch, column_sink, amplifier, discharge, bias, comparator, and the assemblies core and column |
| `rtl/` | conversion control in SystemVerilog: the array-level sequencer and the column logic |
| `benches/` | ngspice decks for every row of the specification, their post-processing, and the logic and flow benches |
| `scripts/` | gm/ID and delay table generators, the measurement functions, the netlist writer for the synthesized logic |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, gm/ID and delay tables, and one note per design failure met |
| `tests/` | pytest tests of every measurement script, the logic testbench, and test inputs in `tests/cases/` |
| `flow/` | OpenROAD flow settings for the column logic |
