# Control logic

vco_ctrl (rtl/vco_ctrl.sv) drives the macro's band code B[3:0], tail trim T[2:0] and tail
enable EN, and finds the band for a wanted frequency by itself. It counts FDIV, the
synthesizer's divided VCO clock at f_VCO / 32, over a fixed number of reference cycles and
binary-searches the band with the PLL loop opened and CTRL held. The logic is synthesisable
SystemVerilog for the kit's sg13g2_stdcell library. Routed, it holds 886 cells (105 of them
flip-flops, 121 clock and repair buffers) in 12,516 um2 on a 211 um square die.

## Ports

| Port | Direction | Width | Meaning |
|---|---|---|---|
| clk_ref | input | 1 | reference clock, up to 100 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| fdiv | input | 1 | f_VCO / 32 from the synthesizer's divider chain, up to 180 MHz, asynchronous to clk_ref |
| load | input | 1 | loads band_set, trim_set and enable_set on the next clk_ref edge |
| band_set | input | 4 | band code to load |
| trim_set | input | 3 | tail trim code to load |
| enable_set | input | 1 | tail enable to load |
| search | input | 1 | a rising edge starts the band search while en is high |
| target | input | COUNT_BITS | FDIV count over WINDOW reference cycles at the wanted frequency |
| b | output | 4 | band code to the macro (B[3:0], band 0 is the highest frequency) |
| t | output | 3 | tail trim to the macro (T[2:0]) |
| en | output | 1 | tail enable to the macro (EN) |
| ctrl_hold | output | 1 | opens the PLL loop and holds CTRL at 0.6 V during the search (CTRL_HOLD) |
| busy | output | 1 | the search is running |

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 256 | reference cycles in one FDIV count |
| COUNT_BITS | 12 | width of the FDIV counter and of target |
| BAND_WAIT | 4 | reference cycles from a band change to the first counted FDIV edge |
| HOLD_WAIT | 32 | reference cycles from ctrl_hold rising to the first counted FDIV edge |

The FDIV counter wraps, so WINDOW x f_FDIV / f_ref must stay below 2^COUNT_BITS (4096). With
the defaults that holds for every reference above 11.3 MHz. One count is 32 f_ref / WINDOW of
VCO frequency (5 MHz at 40 MHz and WINDOW = 256). The ctrl bench runs at 40 MHz. The same
testbench was also run at 100 MHz (its parameters REF_MHZ and WINDOW), outside CI, and passed
with WINDOW = 256 and 640.

## Registers and enable sequencing

| Register | Reset | Loaded from | Output |
|---|---|---|---|
| band | 0 | band_set, or the band search | b |
| trim | 0 | trim_set | t |
| enable | 0 | enable_set | en, one cycle later |

When load is high at a clk_ref edge (edge k), b and t take band_set and trim_set at that edge
and en rises at edge k+1, so the codes settle before the tail starts. Loading with
enable_set low drops en at edge k. A load with new codes while en is high keeps en high. A
load also ends a search that is running, with ctrl_hold and busy low at edge k. The reset
puts every output at 0 at once, whatever the clocks and inputs are doing, and releases
through a two-flop synchronizer in each clock domain.

## Band search

To tune to a frequency f, set target to round(f / 32 x WINDOW / f_ref), for example 980 for
4.9 GHz at a 40 MHz reference, and pulse search while en is high. The search then runs as
follows:

1. ctrl_hold and busy rise, and b goes to 8 (the MSB trial).
2. After HOLD_WAIT cycles FDIV is counted over WINDOW reference cycles.
3. A trial bit stays set if the count is at least target, because the frequency falls as b
   rises. The next bit is then tried, BAND_WAIT cycles are waited and FDIV is counted again,
   down to bit 0.
4. The search also counts the band next to the binary result, on the other side of the
   target, and keeps whichever of the two counts lies nearer target. That band holds the
   target nearest the middle of its CTRL range.
5. b takes the chosen band, and ctrl_hold and busy fall on the same edge.

A search takes HOLD_WAIT + 3 + 5 WINDOW + 4 (BAND_WAIT + 3) reference cycles, 1343 cycles or
33.6 us at 40 MHz with the defaults. If band 15 is kept, no neighbour is left to count and
the search ends one window earlier. target must be held while busy is high.

### CTRL hold

A count is only valid at one fixed CTRL voltage, so the synthesizer must open the loop and
hold CTRL at 0.6 V for as long as ctrl_hold is high. ctrl_hold rises on the first edge of the
search, stays high through the last count, and falls when b holds the result. The hold drives
CTRL through the loop filter's 1 kOhm and 20 pF, about 20 ns a time constant. A 0.4 V step
needs 120 ns to come within 1 mV, and HOLD_WAIT = 32 gives 320 ns at 100 MHz (2.7 times
that). After a band change X settles in 11.1 ns at slow_cold on the extracted cells (startup
bench in the clean-clone CI run of commit 4d973e1, 11.09 ns), and BAND_WAIT = 4 gives 40 ns at
100 MHz (3.6 times that). Both margins grow at a slower reference.

### Clock crossing

FDIV and clk_ref are asynchronous. FDIV clocks a binary counter and a Gray-coded copy of it.
The Gray count crosses into the reference domain through a two-flop synchronizer (gray_meta,
then gray_sync), so that a sample taken while a bit changes is off by one count at most. The
value read at a reference edge is the count that gray_meta sampled two reference periods
earlier. Each wait is therefore lengthened by three cycles, one to spare, so that HOLD_WAIT and
BAND_WAIT are measured to the first counted edge. The bits of the Gray bus must reach gray_meta
within one FDIV period of each other, and the flow bounds that path to 5 ns.

## Testbench

tb/vco_ctrl_tb.sv runs vco_ctrl in Icarus against a model of the VCO and the loop filter built
from the band table (tb/band_table.svh). The reference runs at 40 MHz. FDIV is a clock with
period 32 / f(b, CTRL), with f linear in CTRL between the table's ends at 0.2 and 1.0 V. While
ctrl_hold is high CTRL relaxes to 0.6 V with a 20 ns time constant. While it is low the model
is a closed loop: CTRL moves toward the voltage that puts the VCO on the wanted frequency in
the present band, with a 2 us time constant, and stops at 0 V and 1.2 V.

At each of the corners typical, slow_cold and fast_hot the testbench searches 56 targets:
4.75 to 5.05 GHz in 50 MHz steps, the midpoint between each pair of neighbouring band centres,
the bottom of each band and the top of the band below, and targets 2% and 15% of the range
inside the top of band 0 and the bottom of band 15. It checks the following:

- The chosen band holds the target at a CTRL voltage at least 10% of that band's range from
  each end (0.28 to 0.92 V). A target 2% inside either end of the whole range can't meet
  that margin in any band, so it must land in band 0 or band 15 and inside 0.2 to 1.0 V.
- ctrl_hold is high whenever busy is high, and over every count. CTRL is within 1 mV of 0.6 V
  from before each count to its end, and b does not change during a count.
- Each count starts at least 2 x 11.1 ns and BAND_WAIT cycles after the last band change, and
  HOLD_WAIT cycles after ctrl_hold rose.
- b, t and en reset to 0. The codes load on one edge and en follows one cycle later, also with
  load held for three cycles. Disabling drops en on the loading edge, and a search with en low
  does not start.
- After the search ctrl_hold is low, t and en are unchanged, and b keeps the result. A load
  during a search ends it on the loading edge.

The same 56 searches are then run at typical with the model's loop left closed (ctrl_hold
ignored). At least one of them must miss the CTRL margin, or the testbench counts a failure,
because it could not tell a held search from an unheld one.

tb/vco_ctrl_reset_tb.sv asserts rst_n with the clocks stopped and every input unknown, runs
both clocks, releases the reset, and asserts it again in the middle of a search. It counts
the output bits that are ever X or Z (reset_unknowns) and exits with an error on any, or on
an output that is not 0.

Both run with `make ctrl`, which is `signoff sim signoff/masvarel.toml ctrl --out build/ctrl`
(command bench ctrl, tb/ctrl.sh). A run on the band table from the tune bench's extracted
runs read the figures below. The table is now the model's (Band table, below), and the ctrl
bench on it read failures = 0 and reset_unknowns = 0, and 112 failures with the logic fault
applied to a copy (band table from the model bench of the clean-clone CI run of commit
4d973e1, ctrl bench in the clean-clone CI run of commit bf150e3).

| Figure | Value | Row |
|---|---|---|
| failures | 0 | logic_bench |
| reset_unknowns | 0 | logic_reset |
| counts checked | 1114 | |
| closed-loop searches that miss the margin | 23 of 56 | |
| least distance of the needed CTRL from either end, targets not placed at the range's ends | 15.6% of the range, on the table of commit b0166ff | |

Both testbenches were also run once, outside CI, on the routed netlist (build/flow's
6_final.v with the kit's cell models, no delays), and read reset_unknowns = 0 and
failures = 0. The count-window checks were left out of that run, because they probe the RTL's
counting signal, which the netlist does not keep.

### Band table

tb/band_table.svh is generated by python/masvarel/band_table.py from one bench log a corner,
which must print `f_bNN_c0p2_ghz` and `f_bNN_c1p0_ghz` for bands 00 to 15. A missing band end,
a garbled line or a value that is not a positive number stops the generator, and the old
table stays. `make band-table` reads the model bench's logs from the last whole run
(build/signoff/masvarel/spec/model/CORNER/command.log). The committed table holds the model's
frequencies from the model bench of the clean-clone CI run of commit 4d973e1 (`signoff run
signoff/masvarel.toml`), and its header names that run.
To take
other logs, give them on the command line:

```
make band-table BAND_LOGS="typical=LOG slow_cold=LOG fast_hot=LOG"
```

## Flow

flow/flow.py runs vco_ctrl through the stock OpenROAD flow for ihp-sg13g2 in build/flow,
from the RTL (yosys read_slang) to the routed and filled design. It then opens the result in
OpenROAD once for each corner, extracts the wiring with the platform's rules scaled to
1.11 at the slow corner and 0.89 at the fast one, reads flow/vco_ctrl.sdc, and prints the
worst setup and hold slack of the two corners and the violations. The corners are the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, and every cell and net delay is
derated by 5% early and late. Run it with `make flow` (command bench flow).

| Setting | Value | Reason |
|---|---|---|
| clocks | clk_ref 10 ns, fdiv 5.55 ns | highest rates |
| CORNERS | slow fast | repairs hold and setup at both corners |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | margin over the repair |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too |
| MAKE_TRACKS, FASTROUTE_TCL | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3 | the platform's tracks miss the cells' grid |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells as filler |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the SDC is read again with the tree built |
| ABC_AREA | 1 | area mapping, since timing has room |
| NUM_CORES | 2 | |

Inputs and outputs are timed against clk_ref with 2 ns outside each port. The only path
between the clocks is the Gray bus, held to 5 ns by set_max_delay with the hold check
removed, in place of a clock group, which would leave the bus unbounded. rst_n reaches only
the reset synchronizers and is a false path.

The flow's `make lvs` fails as installed, so it is not run, and the routed logic has no LVS.
KLayout's DRC of the GDS is not run either. Violations count the detailed router's final
DRC violations and check_antennas on the final design.

The last three runs (`signoff sim signoff/masvarel.toml flow`, routed layout, 2.3 to 3.3
minutes on two cores) each read:

| Figure | Value | Row |
|---|---|---|
| setup_slack_ns | 1.922 (slow) | logic_setup |
| hold_slack_ns | 0.105 (fast) | logic_hold |
| violations | 0 | logic_route |

## Planted fault

tests/faults/search_compare.patch turns the last compare of the search round, so that the
neighbour whose count is farther from the target is kept. The ctrl bench catches it through
logic_bench (112 failures when applied to a copy, on the present band table).
