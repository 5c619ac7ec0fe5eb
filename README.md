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

The column is built from the blocks below. Leaf cells are xschem schematics
drawn as sheets in `cells/xschem`, and the upper levels are SPICE in
`cells/spice`. The mirror core is drawn: its sheet is a hand-drawn frame with
its half-unit array typed out, and `layout/beryl_mirror_core.tcl` draws its
layout in Magic.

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
| beryl_cell8t | xschem | 6T cell with a two-NMOS read port |
| beryl_rwl_driver | xschem | passes V_RWL to the read wordline when ACT is 1 |
| beryl_replica | xschem | V_RWL servo on 16 or 4 replica ports, V_F reference, NBIAS |
| beryl_mirror_core | xschem, drawn | four input and four output units in the RBL well, output cascodes, C_QFG, cutoff pfet, QRST switch |
| beryl_well_servo | xschem | holds RBL at V_F below VDD through G while QRST is asserted, and biases the output cascodes (CB) |
| beryl_integrator | xschem | C_INT, dump loop, reset and steering switches, charge packet |
| beryl_strongarm | xschem | comparator of V_INT against V_TH with its SR latch |
| beryl_vref_divider | xschem | V_TH and V_RST taps on VREF |
| beryl_array, beryl_mirror, beryl_backend, beryl_phase, beryl_column | SPICE | upper levels, kit buffers, phase generator and wire loads |
| beryl_seq | SystemVerilog | sequencer and 8-bit counter, run in ngspice through d_cosim |

## 2 Results

Every figure below comes from the whole run of the project's test command
on a clean clone with an empty HOME (`.ci/run`, which runs `signoff run` on
both configurations), on commit 618a505. The mirror core is simulated from its
extracted layout (Magic, capacitance only, fingers merged), every other
block from its schematic netlist with junction areas and estimated wire
loads. The tt columns give the typical corner (1.2 V, 27 C) in each range,
and the last column the worst case over the five corners of the
specification (tt, ss_cold, ff_hot, sf_cold and fs_hot).

| Row (bench) | Limit | tt, 16 uA | tt, 64 uA | Worst over corners | Status |
|---|---|---|---|---|---|
| INL (sweep) | 0.5 LSB | 0.065 LSB | 0.006 LSB | 0.223 LSB, ss_cold, 16 uA | met |
| Largest forward bias, with the largest steps (sweep) | 0.3 V | 0.207 V | 0.238 V | 0.245 V, ff_hot, 64 uA | met |
| Input impedance at 100 kHz (zin) | 1 kOhm | | 817 Ohm | 1538 Ohm, fs_hot | open |
| Full-scale error, 10 mismatch samples (fullscale) | 2 % | 9.0 to 12.0 % | -0.7 to 1.3 % | 13.4 %, sf_cold, 16 uA | open |
| Output current change over 0.4 V at 1.1 V (outz) | 0.5 % | | 0.198 % | 0.250 %, ff_hot | met |
| Input-referred noise, estimated from .noise (noise) | 0.1 LSB | 0.0009 LSB | | 0.0010 LSB, fs_hot | met |
| Misread rows of the written pattern (pattern) | 0 | 0 | | 0 | met |
| Phase margin of every loop (stability) | 60 deg | 68.0 deg | 69.9 deg | 65.8 deg, ff_hot, 64 uA | met |
| Settling after power-up and a range change (startup) | 10 us | 1.46 us | 3.76 us | 5.13 us, sf_cold, 64 uA | met |
| Clocks from START to DONE (convert) | 140 | 138 | 138 | 138 | met |
| Code of 11 cells at tt (convert) | 10.5 to 11.5 LSB | 10.8 LSB | 10.8 LSB | | met |
| Code of 11 cells at every corner (convert) | 9 to 13 LSB | 10.8 LSB | 10.8 LSB | 9.2 LSB, ss_cold, 16 uA; 12.8 LSB, ff_hot | met |
| Power, 16 cells, IREF counted (power) | 250 uW | | 230.7 uW | | met |
| Area of the drawn core (lvs) | reported | 35 082 um2 | | | reported |
| V_RWL within 1 % after a range change (startup) | 0.8 us | 0.09 us | 0.12 us | 0.57 us, ff_hot, 64 uA | met |
| C_INT error after a range change (startup) | 10 mV | 2.2 mV | 1.7 mV | 2.3 mV, ss_cold, 64 uA | met |
| V_F at the release of QRST (convert) | 0.15 to 0.21 V | 0.177 V | 0.183 V | 0.138 V, fs_hot, 16 uA | open |
| V_F at the release after the largest steps (fullscale) | 0.15 to 0.21 V | 0.108 to 0.234 V | 0.134 to 0.205 V | 0.071 V, ss_cold, 16 uA | open |
| Code INL of 0, 8 and 16 cells (codes) | 0.5 LSB | 0.2 LSB | 0.0 LSB | tt only | met |

The last five rows belong to the project's own configuration. The model,
the logic bench and the logic's flow are not built yet, so their rows are
open and not measured. The stretch row for INL at a 1.0 V supply is missed
at ss_cold and sf_cold in the 16 uA range (worst 1.37 LSB), and the tighter
INL goal of 0.25 LSB is met. Each open row stands in `signoff/pending` with
its best figure, its reason and the design note that records its attempts.

The drawn core has a configuration of its own, `signoff/beryl_mirror_core.toml`,
whose run ended SIGNOFF PASS: DRC in KLayout and Magic, LVS against its
sheet, extraction, the planted layout fault, and the core's ratio row
(0.004 to 0.127 % at 20 uA a unit over the five corners, limit 0.25 %).

## 3 Use

Two commands do all the set-up on a fresh machine, installing what they need
(Debian and PyPI packages) and building the netlists, the core's layout and
its extraction, and the logic.

| Command | What it does |
|---|---|
| `.ci/main` | main job: the convert bench at tt in the 16 uA range, whose second conversion holds 11 cells; its last line reads, for example, `main: COUNT 74 (nominal 75), code 10.80 LSB (nominal 11), corner tt, range 16 uA, 11 active cells`. It takes about 7 minutes on one core, of which the conversion is about 6. |
| `.ci/run` | the tests: netlists, layout, extraction, logic, the sequencer's unit testbench, pytest, then `make check`, which prints `signoff/pending` and runs `signoff run` on `signoff/beryl_mirror_core.toml` and `signoff/beryl.toml` |

The project needs `signoff`, the sign-off command installed on the machine,
besides xschem, ngspice, Magic, netgen, KLayout, Icarus Verilog and the
sky130A PDK. Only a verdict of SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item is listed in `signoff/pending`, which is the list of
unmet figures and of the parts not built yet.

Single-block design checks run outside CI through `make seq-check`,
`make backend-check`, `make dump-loop` and `make replica-check`, and the
Makefile states what each one shows. `make images` redraws
`doc/img/beryl_mirror_core.png` from the GDS with `tools/layout_png.py`.

The last whole run of `.ci/run` on a clean clone with an empty HOME, on
commit 618a505, took 16.6 minutes on 8 cores. It ended SIGNOFF PASS for
`signoff/beryl_mirror_core.toml` and SIGNOFF OPEN for `signoff/beryl.toml`.

### 3.1 IREF pin

IREF takes a 16 uA reference current, which the replica sinks while it holds
the pin at the V_F reference. The table below gives the pin's compliance over
the five corners and both ranges (design note: IREF pin compliance).

| Quantity | Value |
|---|---|
| Pin voltage in regulation | 0.155 to 0.180 V below VDD |
| Pin voltage over which full scale holds | 0.72 V to VDD - 0.01 V |
| Source output resistance for which full scale holds | at least 10 kOhm |
| Start-up | from any source that delivers the current at or below VDD; the pin never needs to rise above VDD |

Full scale is referred to the current that enters the pin. The benches feed
it from a kit pfet source (`benches/iref_source.inc`) that delivers 15.88 to
15.99 uA at the pin.

## 4 Documents

The design notes, the failure notes and the records of the attempts on
missed rows are in `doc/`.

- `doc/design_review.rst` holds the review table of the plan and of the
  first transistor cut (R1 to R25), with the bench that checks each case.
- `doc/notes/` holds the design notes: the first-cut figures on the repaired
  benches, the mirror's hand sizing, the core's layout, the integrator's
  sizing, the error budget of the main row, the replica and the IREF pin.
- `doc/attempts/` holds the recorded attempts on each row that is still
  missed, which `signoff/pending` names.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
- `doc/crossings.rst` holds the runs at crossed corners, with the command of
  each.
- `doc/img/beryl_mirror_core.png` shows the drawn core.
