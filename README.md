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
                  COLUMN_CLK (stopped while EN is low) ──────► counter, D[9:0], VALID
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
Run: `signoff run signoff/fatramp.toml` on commit 088c83b, SIGNOFF PASS: the extracted core wherever core or column is instantiated, schematics for the other cells.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| dark, mid and full-well rows coded in order, each code valid (1 = yes) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| worst \|code - ideal\| of the three rows, ideal from the measured column step at 0.78125 mV/LSB | at most 5 | 3.072 | % FS | typical | 3.072 | 3.072 | met on the schematic |
| full-well row coded at every corner: \|code - ideal\| with the ideal from the measured column step | at most 5 | 3.074 | % FS | typical | 2.327 | 3.074 | met on the schematic |
| time-output INL at 17 levels, endpoint fit, extracted V-T core | at most 1 | 0.0871 | LSB | fast_hot | 0.0699 | 0.0871 | met on the schematic |
| enable to the first conversion within 2 LSB of steady state | at most 500 | 426 | ns | slow_cold | 346 | 426 | met on the schematic |
| stretch goal for the wake time | at most 200 | 426 | ns | slow_cold | 346 | 426 | missed on the schematic (stretch) |
| bias starts from all nodes at 0 V and settles within 1% (1 = yes) | at least 1 | 1 |  | typical | 1 | 1 | met on the schematic |
| amplifier loop phase margin, worst of its feedback configurations | at least 60 | 62.465 | deg | slow_cold | 62.465 | 64.407 | met on the schematic |
| input-referred, reset and signal samples together, worst of dark and full scale, .noise estimate | at most 400 | 388.01 | uV rms | fast_hot | 308.07 | 388.01 | met on the schematic |
| column offset after digital CDS, no trim, extracted core | at most 1 | 0.38623 | LSB | slow_cold, sigma of 20 samples | 0.38623 | 0.38623 | met on the schematic |
| full-scale gain, no trim, extracted core | at most 0.005 | 0.0032602 |  | slow_cold, sigma/mean of 20 samples | 0.0032602 | 0.0032602 | met on the schematic |
| average per column over an 8 us row, logic included | at most 150 | 116.33 | uW | typical | 116.33 | 116.33 | met on the schematic |
| power-down current per column, logic included | at most 1 | 0.7687 | uA | fast_hot | 0.7687 | 0.7687 | met on the schematic |
| real-number model codes against the transistors at 17 levels | at most 2 | 0.331 | LSB | typical | 0.294 | 0.331 | met on the schematic |
| model DNL over 1024 levels | at most 0.5 | 0.0002 | LSB | typical | 0.0001 | 0.0002 | met on the schematic (stretch) |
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
| column line error at the 500 ns signal sample, mid and full-well rows on three pixels | at most 0.39 | 0.27172 | mV | fast_hot | 0.0666 | 0.27172 | met on the schematic |
| reset conversion time, largest minus least over the 17 linearity levels, extracted core | at most 0.2 | 0.005 | ns | fast_hot | 0.0014 | 0.005 | met on the schematic |
<!-- end of results -->

Every row is met at every corner of its own in that run, and the drawn core's configuration ends
SIGNOFF PASS too (DRC, LVS, extraction, the start-up of the extracted bias and the layout fault).
Two stretch rows are missed, and they gate nothing: the wake time is 426 ns at slow_cold against
the stretch goal of 200 ns (346 and 349 ns at typical and fast_hot), set by the auto-zero after a
long power-down and the column line's settling, and the drawn core covers 189,029 um2 against the
20,000 um2 of core.area_um2, because it is still drawn in rows with wiring channels. Both stand in
`signoff/pending`. The rows of the eight crossed corners are in `doc/crossed_corners.rst` (INL at
most 0.136 LSB, noise at most 362.9 uV rms, every row met).

The signal conversion is straight and keeps no memory. The amplifier's load is cascoded, so X at
the column hold no longer carries a gain that changes with Y into the held plate
(`doc/notes/signal_conversion_bow.rst`), and a latch in the discharge cell stops each conversion at
its own crossing, so the second auto-zero starts from the same state after every level
(`doc/notes/stop_latch.rst`). The comparator's output is held low during auto-zero
(`doc/notes/comparator_output_coupling.rst`), and its slow third stage is shorted then, so that it
leaves every auto-zero from balance. The INL is at most 0.087 LSB and the spread of the reset
conversion over the 17 levels at most 0.005 ns. The V-T gain is 1.9 to 2.6 % above its design
value, because Y couples onto the held plate in the present drawing, and the full-well conversion
error is at most 3.1 % FS against 5 % FS.

The noise row counts the charge that each auto-zero opening freezes on X, read as the integral of
the auto-zero switch's current, with the wire loads of the extracted core on X, Y and VG. At
fast_hot it is 388.0 uV rms against 400: 238.2 uV from the two samples, 192.9 and 177.5 uV from
the discharge sink and its reference over the full-scale windows, 115.6 uV from the column line
and 108.4 uV from the comparator (`doc/notes/sampled_charge_noise.rst`).

The whole `.ci/run` of commit 088c83b, on a fresh clone with an empty HOME and with nothing else
running on this machine's 8 cores, took 18.2 minutes and 110.9 CPU-minutes (6603 s of user and 50 s
of system time by `/usr/bin/time`), within the specification's 30 minutes and the architecture's
140 CPU-minutes. 103.5 of those CPU-minutes are ngspice runs, each of which records its own CPU time
in its log, and the rest is signoff's extraction, DRC and LVS, the logic flow, Icarus and the tests. A
2-core machine needs about 56 minutes of CI's 120 at that CPU time. Whole runs of the same circuits,
benches and results table on 50731f1, 6d755ef, c7483f4 and 4cd7ff4 took 97.5 to 115.3 CPU-minutes, so
the CPU time of one whole run on this shared machine varies by about 18 %. Each bench runs with the solver
settings of the convergence study in `doc/notes/solver_tolerance.rst`. The CPU time of each bench in
that run, by `python3 scripts/bench_cpu.py` over the run's folders (one line for the drawn core's
start-up, 0.65 CPU-minutes, comes from `build/signoff/core`):

<!-- cpu: written by scripts/results_table.py -->
CPU time of the ngspice runs of that run on commit 088c83b, by bench, from the records in their logs (`python3 scripts/bench_cpu.py build/signoff/fatramp` in the clone that ran it):

| Bench | Run | Points | ngspice runs | Unrecorded | CPU s | CPU min |
|---|---|---|---|---|---|---|
| power | rows | 1 | 5 | 0 | 1020.7 | 17.01 |
| wake | rows | 3 | 45 | 0 | 987.2 | 16.45 |
| model | rows | 3 | 60 | 0 | 835.1 | 13.92 |
| convert_over | rows | 9 | 9 | 0 | 803.4 | 13.39 |
| linearity | rows | 3 | 51 | 0 | 609.5 | 10.16 |
| model | faults/output_clear_long | 3 | 60 | 0 | 522.7 | 8.71 |
| matching | rows | 20 | 20 | 0 | 393.0 | 6.55 |
| convert_full | rows | 3 | 3 | 0 | 301.6 | 5.03 |
| convert_rows | rows | 1 | 1 | 0 | 297.9 | 4.97 |
| column_line | rows | 3 | 3 | 0 | 172.5 | 2.88 |
| powerdown | rows | 1 | 1 | 0 | 74.0 | 1.23 |
| startup | rows | 3 | 3 | 0 | 58.9 | 0.98 |
| noise | rows | 3 | 3 | 0 | 52.9 | 0.88 |
| pixel_transfer | rows | 3 | 3 | 0 | 22.8 | 0.38 |
| stability | rows | 3 | 3 | 0 | 9.1 | 0.15 |
| stability | faults/output_load_unit | 3 | 3 | 0 | 8.3 | 0.14 |
| total | | | 273 | 0 | 6169.7 | 102.83 |
<!-- end of cpu -->

The analog column takes 59.5 uW of the 116.3 uW at typical, and the rest is the column logic with
its clock input. In power-down at fast_hot the analog column draws 0.50 uA of the 0.769 uA, the
column logic and its header 0.27 uA and the column's clock input buffer 0.006 uA, because the
sequencer stops the columns' clock while EN is low (`doc/notes/column_clock_power_down.rst`). These
shares come from the same whole run, with the core extracted and the other cells as schematics.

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
| `rtl/` | conversion control in SystemVerilog: the array-level sequencer, which also gates the columns' clock with EN, the column logic (a counting part behind its supply header and an always-on output part), the clock gate that both use, and the real-number column model |
| `benches/` | ngspice decks for every row of the specification, their post-processing, and the logic and flow benches |
| `scripts/` | gm/ID and delay table generators, the measurement functions, the netlist writer for the synthesized logic, the row timing reader, the results table writer, the CPU time of a run by bench, and the scripts behind `make crossed`, `make model_sweep` and `make plots` |
| `signoff/` | the column configuration (fatramp.toml), the drawn core's configuration (core.toml), the locked limits and the pending list |
| `doc/` | datasheet, design review, gm/ID and delay tables, and one note per design failure met |
| `tests/` | pytest tests of every measurement script, the logic testbench, and test inputs in `tests/cases/` |
| `flow/` | OpenROAD flow settings and constraints for the two column logic modules and the sequencer |
