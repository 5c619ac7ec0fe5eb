.. ---------------------------------------------------------------------------
.. logic.rst  sequencer states, held inputs, overflow and benches
.. ---------------------------------------------------------------------------

===============
Sequencer logic
===============

1 Operation
===========

beryl_seq runs one conversion for each START, on the rising edge of CLK at
10 MHz. Its states are listed below.

=========  ===========  ====================================================
State      Clocks       Outputs
=========  ===========  ====================================================
IDLE       until START  QRST and RST_INT asserted, INTEGRATE and DONE low
SETTLE     8            QRST and RST_INT asserted, new RANGE and ACT applied
INTEGRATE  128          QRST and RST_INT released, INTEGRATE high
LATCH      1            COUNT and overflow updated, DONE high
=========  ===========  ====================================================

A conversion takes 138 clocks from the clock in which START rises to the
edge that ends DONE. A START seen in LATCH begins the next conversion on
the edge that ends DONE, so conversions can run back to back. SETTLE and
INTEGRATE ignore START.

The ports are given in the table below.

=========  =========  =====  ===============================================
Port       Direction  Width  Function
=========  =========  =====  ===============================================
clk        in         1      conversion clock
rst_n      in         1      asynchronous reset, low active
start      in         1      starts a conversion from IDLE or LATCH
dec        in         1      latched comparator decision
range_in   in         1      RANGE from the user, 1 for the 64 uA range
act_in     in         16     activations from the user
qrst       out        1      holds the bitline through the well servo
rst_int    out        1      holds C_INT at V_RST
integrate  out        1      steers the mirror output onto C_INT
done       out        1      COUNT valid, one clock
overflow   out        1      COUNT clipped (127 or 128), with DONE
count      out        8      decisions of 1 in the last conversion
range_q    out        1      RANGE held for the analog blocks
act_q      out        16     activations held for the analog blocks
=========  =========  =====  ===============================================

2 Held inputs
=============

RANGE and the activations are taken on the edge that takes START (IDLE to
SETTLE, or LATCH to SETTLE) and are held on range_q and act_q until the
next START, whatever the user inputs do in between. A RANGE or activation
step therefore always reaches the column at the start of SETTLE, which is
the step that SETTLE is sized to absorb. Both reset to 0, so after reset
the column idles with no active cell in the 16 uA range until the first
START.

3 Count and overflow
====================

The decision of each INTEGRATE clock is counted on the edge that ends the
clock, so the 128th is counted on the edge into LATCH. DEC is never counted
outside INTEGRATE, and a comparator latch left set through SETTLE does not
reach COUNT. The counter saturates at 128.

An input that delivers more than one packet of charge a clock makes every
decision from the second on a 1. C_INT is released at V_RST, 22.5 mV below
V_TH, so the first decision of a conversion is 0 unless the release error or
the comparator offset lifts V_INT above the trip point, and 127 is the top
of the range. overflow is therefore asserted with DONE when COUNT is 127 or
128, because COUNT is then a clipped value. The logic bench runs both cases
(section 6).

4 Reset
=======

RST_N is asynchronous and may be asserted in any state, INTEGRATE included.
The outputs take the values below at once and hold them until the first
START after RST_N is released.

==========  =====
Output      Value
==========  =====
qrst        1
rst_int     1
integrate   0
done        0
overflow    0
count       0
range_q     0
act_q       0
==========  =====

5 Co-simulation
===============

In ngspice the sequencer runs inside the top cell beryl_mac
(cells/spice/beryl_mac.sp) through d_cosim with one input and one output
vector, because vlnggen reorders the ports of a wider wrapper. The
outputs of d_cosim are low at the operating point, so QRST and RST_INT
leave the wrapper inverted and kit inverters restore them. The column then
starts held in reset, and the held RANGE and activations start at their
reset value of 0. The bits and the kit cells between each output and the
analog blocks are listed below.

==========  ==================  ==================================================
Bits        Signal              Kit cells to the analog blocks
==========  ==================  ==================================================
in[0]       clk                 pin CLK
in[1]       rst_n               pin RST_N
in[2]       start               pin START
in[3]       dec                 from the column, after its buf_2
in[4]       range_in            pin RANGE
in[20:5]    act_in[15:0]        pins ACT[15:0]
out[0]      qrst, inverted      inv_2 in the top cell, buf_2 in the column
out[1]      rst_int, inverted   inv_2 in the top cell, buf_2 in the column
out[2]      integrate           buf_2 in the column
out[3]      done                none, pin DONE
out[11:4]   count[7:0]          none, pins COUNT[7:0]
out[12]     overflow            none, pin OVERFLOW
out[13]     range_q             buf_2 in the column
out[29:14]  act_q[15:0]         buf_2 in the top cell
==========  ==================  ==================================================

6 Icarus benches
================

Three testbenches check the logic in Icarus. The reset test and the bench
around the model form the sign-off bench logic (``python3 -m beryl.logic``,
also ``make logic-bench``), which prints failures and unknown_outputs for
the rows logic_bench and logic_reset.

=====================  ==================  ====================================================
Testbench              Command             Checks
=====================  ==================  ====================================================
tb_beryl_seq           make logic-test     unit checks of the sequencer alone: 138 clocks,
                                           COUNT against scripted DEC patterns, DEC outside
                                           INTEGRATE, overflow at 127 and 128, held inputs against
                                           inputs that change every clock, START while busy,
                                           reset in INTEGRATE
tb_beryl_seq_reset     make logic-reset    every output bit is 0 or 1 from the first edge
                                           after the release of RST_N on, with unknown inputs
                                           while RST_N is held, then random inputs, and again
                                           after a reset in INTEGRATE
tb_beryl_logic         make logic-bench    beryl_seq around the column model (below)
=====================  ==================  ====================================================

The bench around the model drives the model's dec back into the sequencer
and checks every conversion for 138 clocks from START to DONE, 128 clocks
of INTEGRATE, RANGE and ACT held while the bench inputs change every clock,
COUNT equal to the decisions of 1 seen during INTEGRATE, and overflow
asserted exactly when 127 or 128 were 1. It also checks the return to IDLE
with QRST and RST_INT asserted when RST_N falls in INTEGRATE. In the
nominal run the code COUNT / 5 - 4 must lie within 1 LSB of the dot product
of the held activations and the weights. The model's parameters come from
test inputs in the project's test cases, one for each run, as listed below.

=======  =========================  =============================================================
Run      Parameters                 Sequence
=======  =========================  =============================================================
nominal  logic_tt.params            design-centre values at tt: back-to-back conversions of 11,
                                    16 and 0 cells with range changes, two weight patterns,
                                    eight random conversions, a START with the comparator latch
                                    forced to 1, a reset in INTEGRATE
clipped  logic_overload.params      64 uA range ratio of 0.4 and a release error of 46.3 mV:
                                    16 cells in that range must read 128 with overflow
gap      logic_overload_gap.params  64 uA range ratio of 0.4 and no release error: 16 cells in
                                    that range must read 127 with overflow
=======  =========================  =============================================================

The planted fault (tests/faults/seq_counts_settle_decision.patch) also
counts DEC on the edge into INTEGRATE. Only the conversion that starts with
the latch set can see it, and it reads one count high.

7 Results
=========

The figures below come from ``signoff sim signoff/beryl.toml logic -j 1`` on
commit fc20793, and, for the fault, from the same command in a copy of that
commit with the patch applied.

=================  ========  ================  ==============================================
Case               failures  unknown_outputs   Note
=================  ========  ================  ==============================================
clean              0         0                 nominal codes within 0.2 LSB of the dot product
planted fault      1         0                 latch set at START: COUNT 60, 59 decisions seen
=================  ========  ================  ==============================================

Taking RANGE and the activations at START changes the timing of the
whole-column benches. Their sources still change before START, and the
step now reaches the column on the START edge. The first conversion of
convert and codes starts from the reset state (no active cell, 16 uA
range), and power reads its window from the 51st INTEGRATE clock, 5.8 us
after START. The table below compares the benches at tt before the change
(commit e4e3bce) and after it (commit a671356), each from ``signoff sim
signoff/beryl.toml BENCH --corner tt --at range64=R -j 1``, with the mirror
core extracted and every other block from its schematic.

====================================  =====  ===========  ===========
Figure (bench)                        Range  Before       After
====================================  =====  ===========  ===========
COUNT of 11 cells (convert)           16 uA  74           74
Code of 11 cells (convert)            16 uA  10.80 LSB    10.80 LSB
Cycles (convert)                      16 uA  138          138
V_F at release (convert)              16 uA  0.1774 V     0.1802 V
C_INT error at release (convert)      16 uA  2.71 mV      2.26 mV
COUNT of 0, 8 and 16 cells (codes)    16 uA  20, 60, 98   20, 60, 99
Code INL (codes)                      16 uA  0.2 LSB      0.1 LSB
Power (power)                         64 uA  230.66 uW    230.68 uW
====================================  =====  ===========  ===========

V_F at the release of the measured conversion moves up by 2.8 mV. A run of
the earlier convert deck with its RANGE and activation sources moved to
the START edge (14.05 us) read 0.1769 V, so the later step accounts for
-0.5 mV and the rest comes with the first conversion. That conversion now
begins from the reset state, so the measured conversion no longer follows
a bitline and G settled at 16 cells in the 64 uA range from the operating
point, but the state that one SETTLE from no active cell leaves. The
16-cell conversion of codes, the first, likewise follows a step from no
active cell at START and reads one count more.
