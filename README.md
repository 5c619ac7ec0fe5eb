# beryl-mac

beryl-mac is a current-mode compute-in-memory column for SKY130. It holds
16 rows of 1-bit weights, takes 16 1-bit activations, and converts the
summed bitline current into an 8-bit count over 128 clocks at 10 MHz. The
bitline feeds a bulk-driven quasi-floating-gate (QFG) PMOS mirror with a
self-cascode output, built in its own n-well, which copies the sum onto an
integrator with a switched-capacitor charge packet. A StrongARM comparator
closes a first-order incremental loop, and a SystemVerilog sequencer counts
the packets. A pin selects a 16 uA or a 64 uA full scale. Supply is 1.1 to
1.3 V and temperature 0 to 70 C.

## 1 Block diagram

The column is built from the blocks below. Leaf cells are xschem schematics
typed out from device lists in `cells/xschem/src`, and the upper levels are
SPICE in `cells/spice`.

```
 IREF ─►┌──────────┐ V_RWL  ┌───────────────────────┐
 RANGE ►│ replica  ├───────►│ 16 x (RWL driver+8T)  │◄── WWL[15:0], WBL, WBLB
        │  bias    │        │ + 4 standing ports    │◄── ACT[15:0]
        └──────────┘        └──────────┬────────────┘
                                       │ RBL = n-well
        ┌────────────┐  G (QRST)       ▼
        │ well servo ├──────►┌──────────────────────────────────────┐
        │ V_F = 0.18 │◄──RBL─┤ QFG mirror core: 4 input units,      │
        └────────────┘       │ 4 output units, C_QFG, cutoff pfet   │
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
| beryl_mirror_core | xschem | four input and four output units in the RBL well, C_QFG, cutoff pfet, QRST switch |
| beryl_well_servo | xschem | holds RBL at V_F below VDD through G while QRST is asserted |
| beryl_integrator | xschem | C_INT, dump loop, reset and steering switches, charge packet |
| beryl_strongarm | xschem | comparator of V_INT against V_TH with its SR latch |
| beryl_vref_divider | xschem | V_TH and V_RST taps on VREF |
| beryl_array, beryl_mirror, beryl_backend, beryl_phase, beryl_column | SPICE | upper levels, kit buffers, phase generator and wire loads |
| beryl_seq | SystemVerilog | sequencer and 8-bit counter, run in ngspice through d_cosim |

## 2 Results

Every figure below comes from one run of the project's test command on a
clean clone of commit aee2dfe (`.ci/run`, which runs `signoff run
signoff/beryl.toml` whole). A run on commit 7374339 gave the same figures. All of them are simulations of the schematic
netlists with junction areas and estimated wire loads, since no block is
drawn yet. The tt columns give the typical corner (1.2 V, 27 C) in each
range, and the last column the worst case over the five corners of the
specification (tt, ss_cold, ff_hot, sf_cold and fs_hot).

| Row | Limit | tt, 16 uA | tt, 64 uA | Worst over corners | Status |
|---|---|---|---|---|---|
| INL (sweep) | 0.5 LSB | 0.013 LSB | 0.025 LSB | 0.154 LSB, ss_cold, 16 uA | met |
| Largest forward bias (sweep) | 0.3 V | 0.198 V | 0.210 V | 0.228 V, sf_cold, 64 uA | met |
| Input impedance at 100 kHz (zin) | 1 kOhm | | 1642 Ohm | 1912 Ohm, fs_hot | open |
| Full-scale error, 10 mismatch samples (fullscale) | 2 % | 0.63 to 1.57 % | 0.38 to 1.54 % | -2.55 %, ss_cold, 16 uA | open |
| Output current change over 0.4 V at 1.1 V (outz) | 0.5 % | | 0.77 % | 0.81 %, sf_cold | open |
| Input-referred noise, estimated from .noise (noise) | 0.1 LSB | 0.0008 LSB | | 0.0010 LSB, fs_hot | met |
| Misread rows of the written pattern (pattern) | 0 | 0 | | 0 | met |
| Phase margin of every loop (stability) | 60 deg | 66.6 deg | 74.8 deg | 66.6 deg, tt, 16 uA | met |
| Settling after power-up and a range change (startup) | 10 us | 3.2 us | 5.2 us | 9.96 us, sf_cold, 64 uA | met |
| Clocks from START to DONE (convert) | 140 | 138 | 138 | 138 | met |
| Code of 11 cells at tt (convert) | 10.5 to 11.5 LSB | 10.8 LSB | 11.2 LSB | | met |
| Code of 11 cells at every corner (convert) | 9 to 13 LSB | 10.8 LSB | 11.2 LSB | 8.8 LSB at ss_cold, 13.2 LSB at ff_hot | open |
| Power, 16 cells (power) | 250 uW | | 237.8 uW | | met |
| V_RWL within 1 % after a range change (startup) | 0.8 us | 0.67 us | 0.95 us | 1.13 us, fs_hot, 64 uA | open |
| C_INT error after a range change (startup) | 10 mV | 7.5 mV | 0.3 mV | 7.5 mV, tt, 16 uA | met |
| V_F at the release of QRST (convert) | 0.15 to 0.21 V | 0.181 V | 0.182 V | 0.118 V, sf_cold, 16 uA | open |

The last three rows belong to the project's own configuration and hold the
settling rules of the plan after a change of range. The model, the logic
bench and the logic's flow are not built yet, so their rows are open and
not measured. The stretch row for INL at a 1.0 V supply is missed at
ss_cold and sf_cold in the 16 uA range (worst 1.57 LSB), and the tighter
INL goal of 0.25 LSB is met. Each open row stands in `signoff/pending` with
its figure and reason.

## 3 Use

Two commands do all the set-up on a fresh machine, installing what they need
(Debian and PyPI packages) and building the netlists and the logic.

| Command | What it does |
|---|---|
| `.ci/main` | main job: the convert bench at tt in the 16 uA range, whose second conversion holds 11 cells; prints `count` (COUNT) and `code_lsb` |
| `.ci/run` | the tests: netlists, logic, the sequencer's unit testbench, pytest, then `make check`, which prints `signoff/pending` and runs `signoff run signoff/beryl.toml` whole |

The project needs `signoff`, the sign-off command installed on the machine,
besides xschem, ngspice, Icarus Verilog and the sky130A PDK. Only a verdict
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in `signoff/pending`, which is the list of unmet figures and of the
parts not built yet.

The last whole run of `.ci/run` on a clean clone with an empty HOME took
12.2 minutes on 8 cores, and ended SIGNOFF OPEN.

## 4 Documents

- `doc/design_review.rst` holds the review table of the plan and the cases
  raised against it, with the bench that covers each one.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
