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
in LSB is COUNT / 5 - 4.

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

RESULTS_TABLE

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

LAST_RUN

## 4 Documents

- `doc/design_review.rst` holds the review table of the plan and the cases
  raised against it, with the bench that covers each one.
- `doc/failures/` holds a short note on each design failure met so far, with
  its cause and fix.
