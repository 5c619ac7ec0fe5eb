# beryl-mac

beryl-mac is a current-mode compute-in-memory column for SKY130. It holds
16 rows of 1-bit weights, takes 16 1-bit activations, and converts the
summed bitline current into an 8-bit count over 128 clocks at 10 MHz. The
bitline feeds a bulk-driven quasi-floating-gate (QFG) PMOS mirror of
self-cascode units with a cascode on each output branch, built in its own
n-well, which copies the sum onto an integrator with a switched-capacitor
charge packet. A StrongARM comparator
closes a first-order incremental loop, and a SystemVerilog sequencer counts
the packets. A pin selects a 16 uA or a 64 uA full scale. Supply is 1.1 to
1.3 V and temperature 0 to 70 C.

## 1 Block diagram

The IP is the cell beryl_mac, in three views with the datasheet's pins in
one order: SPICE (`cells/spice/beryl_mac.sp`: the column, the sequencer
through d_cosim and the kit buffers), an xschem symbol
(`cells/xschem/beryl_mac.sym`) and a Verilog view (`rtl/beryl_mac.sv`),
whose analog column the real-number model fills in simulation.

The column is built from the blocks below. Leaf cells are xschem schematics
drawn as sheets in `cells/xschem`, and the upper levels are SPICE in
`cells/spice`. Four blocks are drawn, each by a short Magic script in
`layout/` with a sign-off configuration of its own: the mirror core, the
integrator, the comparator and the 8T cell. The whole-column benches
simulate their extractions (capacitance only), and the wires between blocks
stay estimated loads in the upper levels.

```
 IREF ─►┌──────────┐ V_RWL  ┌───────────────────────┐
 RANGE ►│ replica  ├───────►│ 16 x (RWL driver+8T)  │◄── WWL[15:0], WBL, WBLB
        │  bias    │        │ + 4 standing ports    │◄── ACT[15:0]
        └──────────┘        └──────────┬────────────┘
                                       │ RBL = n-well
        ┌────────────┐  G (QRST)       ▼
        │ well servo ├──────►┌──────────────────────────────────────┐
        │ V_F = 0.18 │◄──RBL─┤ QFG mirror core: 4 input units,      │
        └────────────┘  CB   │ 4 output units, cascodes, C_QFG      │
                             └──────────────────┬───────────────────┘
                                                │ ratio 1 (RANGE=0) or 1/4 (RANGE=1)
 VREF ─►┌────────┐                              ▼ I_INT = (k + 4) x 1 uA
        │ packet ├──────────────────────► V_INT ──┬── C_INT ── VSS
        └───▲────┘                                └──► StrongARM ─► latch ─► DEC
            │ phases          ┌──────────────────┐         ▲ CLK_CMP
            └─────────────────┤ phase generator  ├─────────┘
                              └───────▲──────────┘
        ┌─────────────────────────────┴──────────┐
 CLK ──►│ beryl_seq: 8 settle clocks, 128        │──► COUNT[7:0], DONE
 START ►│ integrate clocks, latch                │
        └────────────────────────────────────────┘
```

With k active cells and the four standing ports, the integrator current is
(k + 4) x 1 uA in both ranges, COUNT is nominally 5 (k + 4), and the code
in LSB is COUNT / 5 - 4. The blocks and their sources are listed below.

| Block | Source | Function |
|---|---|---|
| beryl_cell8t | xschem, drawn | 6T cell with a two-NMOS read port |
| beryl_rwl_driver | xschem | passes V_RWL to the read wordline when ACT is 1 |
| beryl_replica | xschem | V_RWL servo on 16 or 4 replica ports, V_F reference, NBIAS |
| beryl_mirror_core | xschem, drawn | four input and four output units in the RBL well (each two of the half-unit sheet beryl_mirror_half), output cascodes, C_QFG, cutoff pfet, QRST switch |
| beryl_well_servo | xschem | holds RBL at V_F below VDD through G while QRST is asserted, leaves SRV floating once QRST is released, and makes the output cascodes' bias level (CBREF) |
| beryl_cascode_bias | xschem | class-AB unity-gain buffer that copies CBREF onto the output cascodes' gates (CB) |
| beryl_integrator | xschem, drawn | C_INT and C_PK in one common-centroid MIM array, dump loop, reset and steering switches |
| beryl_strongarm | xschem, drawn | comparator of V_INT against V_TH with its SR latch |
| beryl_vref_divider | xschem | V_TH and V_RST taps on VREF |
| beryl_mac | SPICE, symbol, Verilog view | the IP's top cell: column, sequencer and kit buffers with the datasheet's pins |
| beryl_array, beryl_mirror, beryl_backend, beryl_phase, beryl_column | SPICE | upper levels, kit buffers, phase generator and wire loads |
| beryl_seq | SystemVerilog | sequencer, held RANGE and activations, 8-bit counter and overflow, run in ngspice through d_cosim |
| beryl_column (model) | SystemVerilog | real-number model of the analog column, in `model/`, run under the Verilog view of beryl_mac in Icarus |

## 2 Results

The datasheet, `doc/datasheet.rst`, gives every row of the specification and
of the project with its conditions, its lowest, typical and highest values
with the corner of each, its limit, its status and its source. The source
names the blocks that each figure simulates from their extracted layout,
and the others come from their schematics. Its tables are generated from
the reports of the last clean-clone CI run by `make datasheet`, and its
plots and pictures by `make images`.

The last clean-clone CI run (commit dac7465) ended SIGNOFF PASS for each of
the four drawn blocks and SIGNOFF OPEN for the column (`signoff/beryl.toml`):
every row but the five below is met, and the five planted faults are
caught. The model meets its agreement row at every corner and in both
ranges, the logic bench and the reset test report no failure and no unknown
output, and the routed sequencer meets its slack and routing rows. The rows
that stay open, each in `signoff/pending` with its best figure and the
design notes that record its attempts, are listed below. Their figures come
from transistors, with the mirror core and the 8T cells extracted from
their layouts and, in the start-up and conversion benches, the integrator
and the comparator too.

| Row | Limit | Worst figure |
|---|---|---|
| fullscale | within 2 % | -3.94 %, fs_hot, 16 uA range; three runs at sf_cold never settle |
| history_error | 0.2 LSB | 0.122 LSB where the runs settle; no value for the three runs at sf_cold |
| release_vf | 0.15 to 0.21 V | 0.125 V, fs_hot, and 0.138 V, ff_hot, 16 uA range |
| step_release_vf | 0.15 to 0.21 V | 0.052 V, fs_hot, 16 uA range |
| startup_forward_bias | 0.3 V | 0.503 V, sf_cold, 16 uA range |

The first four trace to the well servo: it cannot bring G within 12 mV of
VDD at fs_hot, and alone it cannot move G by 150 mV inside SETTLE after the
fall with a range change. A well clamp that supplied the well's charge
held the memory under 0.1 LSB but conducted at rest at fs_hot, so it was
not kept (design note: The well's charge in SETTLE). The well is forward
biased past 0.3 V after the supply ramp, before the servo is up, and at a
range change combined with a step of the active cells (failure note:
Forward bias of the well after power-up).

The drawn blocks are listed below with the figures of the same run.

| Block | Area (um2) | Wiring (fF) | Row on the block alone | Worst figure |
|---|---|---|---|---|
| beryl_mirror_core | 35 082 | 9 500 | core_ratio, within 0.25 % | 0.127 %, fs_hot |
| beryl_integrator | 120 808 | 1 212 | pk_ratio, within 0.28 % | 0.165 %, ff_hot |
| beryl_strongarm | 1 921 | 283 | comparator_offset, within 2 mV | -0.634 mV, fs_hot |
| beryl_cell8t | 48.8 (3.1 um pitch) | 13.3 | cell_unit_current, within 0.5 % | 0.000 % |

The drawn area is 158 593 um2 with the sixteen cells, most of it the
integrator's MIM array (C_INT of 81.7 pF in 89 units with a ring of
dummies). The whole-column benches simulate the extractions of all four
blocks, capacitance only, and the wires between blocks stay estimated loads.
At tt the conversion of 11 cells reads COUNT 74 (10.8 LSB) in the 16 uA
range, as before the drawing, although the drawn integrator's packet is
1.2 % larger than its schematic's (extracted coupling on the plate lines).
At ss_cold it reads 9.4 LSB against the row's lower limit of 9.

## 3 Use

Two commands do all the set-up on a fresh machine, installing what they need
(Debian and PyPI packages) and building the netlists, the drawn blocks'
layouts and extractions, and the logic.

| Command | What it does |
|---|---|
| `.ci/main` | main job: the convert bench at tt in the 16 uA range, whose second conversion holds the deck's measured cells (11, set in `benches/convert.sp`). It prints a line as each stage starts (block decks, transistor conversion, model), and its last line reads, for example, `main: COUNT 74 (nominal 75), code 10.80 LSB (nominal 11), corner tt, range 16 uA, 11 active cells`. Its results land in `build/main/spec/convert/tt_range64_0.0`: `command.log` holds every figure, and each deck has a folder of its own. It takes about 12 minutes on one core. |
| `.ci/run` | the tests: netlists, the drawn blocks' layouts and extractions, logic, the sequencer's unit testbench, pytest, then `make check`, which prints `signoff/pending` and runs `signoff run` on the configuration of each drawn block (`signoff/beryl_mirror_core.toml`, `beryl_integrator.toml`, `beryl_strongarm.toml`, `beryl_cell8t.toml`) and on the column's, `signoff/beryl.toml` |

The project needs `signoff`, the sign-off command installed on the machine,
besides xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog, OpenROAD
with its flow scripts, Yosys and the sky130A PDK. Only a verdict of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is listed in
`signoff/pending`, which is the list of unmet figures and of the parts not
built yet.

Work outside CI runs through the make targets below. The Makefile states
what each one shows.

| Target | What it does |
|---|---|
| `make seq-check`, `backend-check`, `dump-loop`, `replica-check` | single-block design checks at tt |
| `make logic-test`, `logic-reset`, `logic-bench` | the sequencer's unit testbench, its reset test and the bench around the model, in Icarus |
| `make model-records` | the model's code sweeps and 10 000 random conversions a range at each corner, into `doc/model_records_tables.rst` and two plots (needs matplotlib) |
| `make datasheet`, `make images` | the datasheet's tables, and its plots, the drawn blocks' pictures and the top cell's symbol, from a whole sign-off run in `build/signoff` (the plots need matplotlib) |

The last whole run of `.ci/run` on a clean clone with an empty HOME, on
commit 8ad1230, took 43.4 minutes on 8 cores. It ended SIGNOFF OPEN for the
column, with only the rows of `signoff/pending` open, and SIGNOFF PASS for
the four drawn blocks.

## 4 Documents

The design notes, the failure notes and the records of the attempts on
missed rows are in `doc/`.

- `doc/datasheet.rst` is the datasheet: pins with the IREF compliance,
  operating conditions, the conversion, every figure with its source, the
  model records and the main curves.
- `doc/design_review.rst` holds the review table of the plan, of the first
  transistor cut, of the model, logic and flow, and of the built column
  (R1 to R41), with the bench that checks each case.
- `doc/notes/` holds the design notes: the first-cut figures on the repaired
  benches, the full-scale, memory and input-impedance benches with the
  figures of the design before the well's charge was studied, the mirror's
  hand sizing, the well's charge in SETTLE, the output cascode bias buffer,
  the layouts of the core, the integrator, the comparator and the 8T cell,
  the integrator's sizing, the error budget of the main
  row, the replica, the IREF pin, the model's parameters and equations, the
  logic and the flow.
- `doc/attempts/` holds the recorded attempts on each row that is still
  missed, which `signoff/pending` names.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
- `doc/crossings.rst` holds the runs at crossed corners, with the command of
  each.
- `doc/img/` holds the datasheet's plots, the top cell's symbol and the
  four drawn blocks.
