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
                 3.3 V domain                          1.2 V domain (core)
  pixel rows    ┌──────────────┐  CSB   Cs     X               Y
  PD ─ SF ─ SEL │ sample_switch├───────┤├──────┬───[amplifier]───┬──────────┐
  ──────┬──── COL ─────────────┘               ├──┤├── Cf ───────┤          │
        │                                      ├── AZ switch ────┤ CLR      │
   column_sink ◄── ICOL ── bias ◄── IREF       │                 │          │
   (held gates, COL at     │ VG VC1 VC2        │             [comparator] ◄─┘
    VSS in power-down)     └──────────► [discharge] ── I_DIS     │ CMP
                                                                 ▼
                  sequencer (array): EN SAM AZ OFS DIS CLR ──► column logic: sync,
                                                               counter, D[9:0], VALID
```

## Results

The table comes from the whole `signoff run` named above it. The core (amplifier with its
capacitors, discharge sink, bias and comparator) is drawn, and every bench that instantiates the
core or the column simulates its extracted netlist, with capacitance only. The pixel, the column
sink, the sampling switch and the level shifters are schematics with estimated wire loads, and the
stability and noise benches include the core's subcells as schematics because they open its loops.
The logic rows come from Icarus and from the routed flow, and the model rows compare the
real-number SystemVerilog model with the transistors at each corner. Rows that are not met stand in
`signoff/pending` with their measured values, and the stretch rows gate nothing. The drawn core's own configuration, `signoff/core.toml`, checks
DRC, LVS, extraction and the bias start-up on the extracted core, and reports its area. The status
column reads "on the schematic" for every analog row of the column configuration because some of
its cells are schematics; the core inside those runs is the extracted one.

<!-- results: written by scripts/results_table.py -->
Run: `signoff run signoff/fatramp.toml` on commit beaf6a4: the extracted core wherever core or column is instantiated, schematics for the other cells.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dark, mid and full-well rows coded in order, each code valid (1 = yes) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| worst \|code - ideal\| of the three rows, ideal from the measured column step at 0.78125 mV/LSB | at most 5 | 2.257 | % FS | typical | 2.257 | 2.257 | met on the schematic |
| full-well row coded at every corner: \|code - ideal\| with the ideal from the measured column step | at most 5 | 2.183 | % FS | typical | 1.459 | 2.183 | met on the schematic |
| time-output INL at 17 levels, endpoint fit, extracted V-T core | at most 1 | 0.4195 | LSB | slow_cold | 0.1853 | 0.4195 | met on the schematic |
| enable to the first conversion within 2 LSB of steady state | at most 500 |  | ns |  |  |  | not measured |
| stretch goal for the wake time | at most 200 |  | ns |  |  |  | not measured (stretch) |
| bias starts from all nodes at 0 V and settles within 1% (1 = yes) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| amplifier loop phase margin, worst of its feedback configurations | at least 60 | 63.209 | deg | slow_cold | 63.209 | 66.742 | met on the schematic |
| input-referred, reset and signal samples together, worst of dark and full scale, .noise estimate | at most 400 | 354.52 | uV rms | fast_hot | 270.93 | 354.52 | met on the schematic |
| column offset after digital CDS, no trim, extracted core | at most 1 | 0.3962 | LSB | slow_cold, sigma of 20 samples | 0.3962 | 0.3962 | met on the schematic |
| full-scale gain, no trim, extracted core | at most 0.005 | 0.0031925 |  | slow_cold, sigma/mean of 20 samples | 0.0031925 | 0.0031925 | met on the schematic |
| average per column over an 8 us row, logic included | at most 150 | 97.41 | uW | typical | 97.41 | 97.41 | met on the schematic |
| power-down current per column, logic included | at most 1 | 0.7678 | uA | fast_hot | 0.7678 | 0.7678 | met on the schematic |
| real-number model codes against the transistors at 17 levels | at most 2 | 1 | LSB | slow_cold | 0.653 | 1 | met on the schematic |
| model DNL over 1024 levels | at most 0.5 | 0.0002 | LSB | slow_cold | 0.0001 | 0.0002 | met on the schematic (stretch) |
| self-checking bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| outputs unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| routed, slow corner, 5% derate | at least 0 | 0.2984 | ns | typical | 0.2984 | 0.2984 | met |
| routed, slow corner, 5% derate | at least 0 | 0.276 | ns | typical | 0.276 | 0.276 | met |
| routed, fast corner, 5% derate | at least 0 | 0.704 | ns | typical | 0.704 | 0.704 | met |
| routed, fast corner, 5% derate | at least 0 | 0.1165 | ns | typical | 0.1165 | 0.1165 | met |
| detailed-route violations | at most 0 | 0 |  | typical | 0 | 0 | met |
| pixel discharged to 0.2 V before the row, no light during it, code of the row | at least 1023 | 1023 |  | typical | 1023 | 1023 | met on the schematic |
| pixel discharged to 0.2 V before the row, 3 nA of photocurrent during it, code of the row | at least 1023 | 1023 |  | typical iph=3n | 1023 | 1023 | met on the schematic |
| pixel discharged to 0.2 V before the row, 20 nA of photocurrent during it, code of the row | at least 1023 | 1023 |  | typical iph=20n | 1023 | 1023 | met on the schematic |
| least dCOL/dPD over the PD swing that moves the column by 0.8 V down from its reset level | at least 0.8 | 0.82379 |  | slow_cold | 0.82379 | 0.83642 | met on the schematic |
| column line error at the 500 ns signal sample, mid and full-well rows on three pixels | at most 0.39 | 0.21855 | mV | fast_hot | 0.0957 | 0.21855 | met on the schematic |
<!-- end of results -->

The wake row reads "not measured" in that run: at fast_hot the two wake cases that start inside a
previous row fell back to a transient operating point, and one of their fifteen runs did not
cross. The wake deck now gives every node 1 Tohm to ground so that this operating point converges
(``doc/notes/column_sink_hold.rst``). `signoff sim signoff/fatramp.toml wake` on commit 7fd91c3 then gave
345 ns at typical, 433 ns at slow_cold and 345 ns at fast_hot (extracted core), against the 500 ns
row; the datasheet carries these figures.

The whole `.ci/run` of commit 25d7e5b, on a fresh clone with an empty HOME and an idle machine,
took 26.1 minutes on 8 cores and 159.7 CPU-minutes (9499 s of user and 83 s of system time by
`/usr/bin/time`), above the architecture's 140 CPU-minutes. signoff runs every bench only at the
corners of its rows, and the wake, linearity, model and power commands each start several ngspice
runs of their own. Each bench now runs with the solver settings of `doc/notes/solver_tolerance.rst`,
which take an estimated 31 CPU-minutes of ngspice time out of a run, so the next whole run should
read between about 115 and 129 CPU-minutes. Every ngspice run writes its CPU time into its log, and
`scripts/results_table.py` copies the CPU time of each bench from the same run as the results above:

<!-- cpu: written by scripts/results_table.py -->
No whole run has recorded its CPU time yet.
<!-- end of cpu -->

The analog column takes 43.3 uW of the 97.4 uW at typical and 0.50 uA of the 0.77 uA in power-down
at fast_hot; the rest is the column logic.

## Use

Two commands set up the machine and run everything, from the clone's root:

| command | what it does |
|---|---|
| `make signoff` | installs what the project uses, builds the logic, draws the core, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make test` | installs what the project uses, builds the logic, draws the core, and runs the project's own tests (pytest) |

CI runs `.ci/run`, which calls both. The core is drawn by `make layout` (GDS under build/), which
both commands run. These targets are not part of CI:

| command | what it does |
|---|---|
| `make layout_png` | redraws doc/core_layout.png from that GDS |
| `make crossed` | runs each block's shortest bench at the crossed corners and writes doc/crossed_corners.rst |
| `make model_sweep` | runs the model bench at every corner with its 1024-level sweep and writes doc/model_sweep.rst |
| `make plots` | draws the datasheet's plots into doc/plots/ from a whole signoff run that reads SIGNOFF PASS (`RUN=folder`) |

The EDA tools come with the machine image: ngspice 45, Icarus
Verilog, Yosys, OpenROAD with its flow (`$FLOW_HOME`) and the IHP SG13G2 kit (`$PDK_ROOT`).
`signoff` is a required tool: it is the project's sign-off, and only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Contents

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block: pixel, level_shifter, sample_switch, column_sink, amplifier, discharge, bias, comparator, logic_supply, and the assemblies core and column |
| `layout/` | the drawn core: a KLayout script that makes the kit's PCells, and the gdstk script that places and wires them (`make layout`, GDS under build/) |
| `corners/` | the crossed-corner configuration that `make crossed` runs outside CI |
| `rtl/` | conversion control in SystemVerilog: the array-level sequencer and the column logic (a counting part behind its supply header and an always-on output part), and the real-number column model |
| `benches/` | ngspice decks for every row of the specification, their post-processing, and the logic and flow benches |
| `scripts/` | gm/ID and delay table generators, the measurement functions, the netlist writer for the synthesized logic, the row timing reader, the results table writer, the CPU time of a run by bench, and the scripts behind `make crossed`, `make model_sweep` and `make plots` |
| `signoff/` | the column configuration (fatramp.toml), the drawn core's configuration (core.toml), the locked limits and the pending list |
| `doc/` | datasheet, design review, gm/ID and delay tables, and one note per design failure met |
| `tests/` | pytest tests of every measurement script, the logic testbench, and test inputs in `tests/cases/` |
| `flow/` | OpenROAD flow settings and constraints for the two column logic modules and the sequencer |
