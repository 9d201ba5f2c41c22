# Control logic

vco_ctrl (rtl/vco_ctrl.sv) drives the macro's band code B[3:0], tail trim T[2:0] and tail
enable EN, and finds the band for a wanted frequency by itself. It counts FDIV, the
synthesizer's divided VCO clock at f_VCO / 32, over a fixed number of reference cycles and
binary-searches the band with the PLL loop opened and CTRL held at each end of its range in
turn. The logic is synthesisable SystemVerilog for the kit's sg13g2_stdcell library. Routed,
it holds 1036 cells (126 of them flip-flops, 130 clock and repair buffers) in 14,849 um2 on a
229 um square die.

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
| ctrl_hold | output | 1 | opens the PLL loop and holds CTRL during the search (CTRL_HOLD) |
| ctrl_high | output | 1 | while ctrl_hold is high, the held CTRL: 1.0 V when high, 0.2 V when low; low whenever ctrl_hold is low |
| busy | output | 1 | the search is running |

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| WINDOW | 256 | reference cycles in one FDIV count |
| COUNT_BITS | 12 | width of target; the FDIV counter is one bit wider |
| BAND_WAIT | 4 | reference cycles from a band change to the first counted FDIV edge |
| HOLD_WAIT | 32 | reference cycles from ctrl_hold rising, or ctrl_high changing, to the first counted FDIV edge |

The FDIV counter wraps over the two windows of a band, so WINDOW x f_FDIV / f_ref must stay
below 2^COUNT_BITS (4096). With
the defaults that holds for every reference above 11.3 MHz. One count is 32 f_ref / WINDOW of
VCO frequency (5 MHz at 40 MHz and WINDOW = 256).

## Registers and enable sequencing

| Register | Reset | Loaded from | Output |
|---|---|---|---|
| band | 0 | band_set, or the band search | b |
| trim | 0 | trim_set | t |
| enable | 0 | enable_set | en, one cycle later |

When load is high at a clk_ref edge (edge k), b and t take band_set and trim_set at that edge
and en rises at edge k+1, so the codes settle before the tail starts. Loading with
enable_set low drops en at edge k. A load with new codes while en is high keeps en high. A
load also ends a search that is running, with ctrl_hold, ctrl_high and busy low at edge k. The reset
puts every output at 0 at once, whatever the clocks and inputs are doing, and releases
through a two-flop synchronizer in each clock domain.

## Band search

To tune to a frequency f, set target to round(f / 32 x WINDOW / f_ref), for example 980 for
4.9 GHz at a 40 MHz reference, and pulse search while en is high. The search counts every
trial band twice, with CTRL held at 0.2 V and at 1.0 V, and compares the sum of the two counts
with twice target. The sum is the count at the band's centre, the mean of its two ends. A
count at one fixed CTRL would not do, because the varactors make the tuning curve far from
linear in CTRL, and their flat band moves with temperature. At typical band 8 runs at 4.924,
4.902, 4.868 and 4.814 GHz at CTRL 0.2, 0.6, 0.8 and 1.0 V (curve bench, Band table below), so
a count at 0.6 V reads a band near its top. The search runs as follows:

1. ctrl_hold and busy rise with ctrl_high low, and b goes to 8 (the MSB trial).
2. After HOLD_WAIT cycles FDIV is counted over WINDOW reference cycles. ctrl_high then
   toggles, and after HOLD_WAIT more cycles FDIV is counted over WINDOW cycles at the other
   end.
3. A trial bit stays set if the sum is at least twice target, because the frequency falls as
   b rises. The next band is counted first at the end where CTRL stands, after BAND_WAIT
   cycles, then at the other end, down to bit 0.
4. The search also counts the band next to the binary result, on the other side of the
   target, and keeps whichever of the two sums lies nearer twice target.
5. b takes the chosen band, and ctrl_hold, ctrl_high and busy fall on the same edge.

The kept band is the one whose centre lies nearest the wanted frequency, to within about a
count. A wanted frequency between two band centres therefore lies inside the kept band by
about half of the two bands' overlap, less a count. On the band tables of the three corners
every target from 4.75 to 5.05 GHz lands at least 15.2% of the kept band's range inside its
ends, and every other target of the testbench that is not placed at the range's ends at least
12.9% (Testbench, below).

A search takes HOLD_WAIT + 3 + 10 WINDOW + 5 (HOLD_WAIT + 3) + 4 (BAND_WAIT + 3) reference
cycles, 2798 cycles or 70.0 us at 40 MHz with the defaults. If band 15 is kept, no neighbour
is left to count and the search ends 2 WINDOW + HOLD_WAIT + BAND_WAIT + 6 cycles earlier.
target must be held while busy is high.

### CTRL hold

A count is only valid at a fixed CTRL voltage, so the synthesizer must open the loop for as
long as ctrl_hold is high, and hold CTRL at 1.0 V while ctrl_high is high and at 0.2 V while
it is low. ctrl_hold rises on the first edge of the search with ctrl_high low, stays high
through the last count, and falls with ctrl_high when b holds the result. ctrl_high changes
once a band, between its two counts. The hold drives CTRL through the loop filter's 1 kOhm and
20 pF, about 20 ns a time constant. The 0.8 V step between the ends needs 134 ns to come
within 1 mV, and a step of up to 1.0 V from the loop's CTRL to 0.2 V at the start needs 138 ns.
HOLD_WAIT = 32 gives 320 ns at 100 MHz (2.3 times the longer). After a band change X settles
in 11.1 ns at slow_cold on the extracted cells (startup bench in the clean-clone CI run of
commit 4d973e1, 11.09 ns), and BAND_WAIT = 4 gives 40 ns at 100 MHz (3.6 times that). Both
margins grow at a slower reference.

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
from the band table (tb/band_table.svh), each band's frequency at CTRL 0.2 to 1.0 V in 0.1 V
steps on the extracted transistors. FDIV is a clock with period 32 / f(b, CTRL), with f linear
in CTRL between the table's points and along its end segments beyond them. While ctrl_hold is
high CTRL relaxes to 0.2 V or 1.0 V, as ctrl_high selects, with a 20 ns time constant. While
it is low the model is a closed loop: CTRL moves toward the voltage that puts the VCO on the
wanted frequency in the present band, with a 2 us time constant, and stops at 0 V and 1.2 V.
The ctrl bench runs the testbench twice, with a 40 MHz reference and WINDOW = 256 and with a
100 MHz reference and WINDOW = 640, both 5 MHz of VCO frequency a count.

At each of the corners typical, slow_cold and fast_hot the testbench searches 80 targets:
4.75 to 5.05 GHz in 10 MHz steps, the midpoint between each pair of neighbouring band centres,
the bottom of each band and the top of the band below, and targets 2% and 15% of the range
inside the top of band 0 and the bottom of band 15. It checks the following:

- The chosen band holds the target at least 10% of that band's frequency range inside each of
  its ends. A target 2% inside either end of the whole range can't meet that margin in any
  band, so it must land in band 0 or band 15, inside its ends.
- ctrl_hold is high whenever busy is high, and over every count, and ctrl_high is low
  whenever ctrl_hold is low. CTRL is within 1 mV of the held end from before each count to
  its end, and b does not change during a count.
- The counts come in pairs, one band at both ends, and a search ends on a whole pair.
- Each count starts at least 2 x 11.1 ns and BAND_WAIT cycles after the last band change, and
  HOLD_WAIT cycles after ctrl_hold rose or ctrl_high last changed.
- b, t and en reset to 0. The codes load on one edge and en follows one cycle later, also with
  load held for three cycles. Disabling drops en on the loading edge, and a search with en low
  does not start.
- After the search ctrl_hold is low, t and en are unchanged, and b keeps the result. A load
  during a search ends it on the loading edge.

The same 80 searches are then run at typical with the model's loop left closed (ctrl_hold
ignored). At least one of them must miss the margin, or the testbench counts a failure,
because it could not tell a held search from an unheld one.

tb/vco_ctrl_reset_tb.sv asserts rst_n with the clocks stopped and every input unknown, runs
both clocks, releases the reset, and asserts it again in the middle of a search, while CTRL
is held at its high end. It counts the output bits that are ever X or Z (reset_unknowns) and
exits with an error on any, or on an output that is not 0.

All three run with `make ctrl`, which is `signoff sim signoff/masvarel.toml ctrl --out
build/ctrl` (command bench ctrl, tb/ctrl.sh). In the clean-clone CI run of commit 40542c3
it read the figures below at both references.

| Figure | 40 MHz, WINDOW 256 | 100 MHz, WINDOW 640 | Row |
|---|---|---|---|
| failures | 0 | 0 | logic_bench |
| reset_unknowns | 0 | | logic_reset |
| counts checked | 3187 | 3187 | |
| closed-loop searches that miss the margin | 41 of 80 | 39 of 80 | |
| least share of the range inside the kept band's ends, targets 4.75 to 5.05 GHz | 15.2% (slow_cold, 5.04 GHz) | 15.2% (slow_cold, 5.04 GHz) | |
| the same, every target not placed at the range's ends | 12.9% | 12.9% | |

Both testbenches were also run once, outside CI, on the routed netlist of the present logic
(build/flow's 6_final.v with the kit's cell models, no delays, 40 MHz and WINDOW = 256), and
read reset_unknowns = 0 and failures = 0. The count-window and pairing checks were left out of
that run, because they probe the RTL's counting signal, which the netlist does not keep.

### Band table

tb/band_table.svh is generated by python/masvarel/band_table.py from the curve bench's log at
each corner, which prints `f_bNN_cXpY_ghz` for bands 00 to 15 at CTRL 0.2 to 1.0 V in 0.1 V
steps (`f_b08_c0p6_ghz` is band 8 at 0.6 V). The curve bench (python/masvarel/curve_bench.py)
runs the tune bench's transient in every band at the nine points on the extracted cells, 144
runs a corner on eight workers. A missing point, a garbled line, a value that is not a
positive number, or a band whose frequency does not fall at every step stops the generator,
and the old table stays. Run the curves and remake the table with

```
make curves
make band-table RUN_NAME="the command and commit of the curve runs"
```

`make curves` takes about 7 minutes a corner at typical on eight free cores. The committed
table comes from `signoff sim signoff/masvarel.toml curve` at each corner on commit e9e1785
with the curve bench added, whose extracted cells are those of the present design, and its
header names that run. To take other logs, give them on the command line:

```
make band-table RUN_NAME="..." BAND_LOGS="typical=LOG slow_cold=LOG fast_hot=LOG"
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

The flow bench in the clean-clone CI run of commit 40542c3 read:

| Figure | Value | Row |
|---|---|---|
| setup_slack_ns | 1.263 (slow) | logic_setup |
| hold_slack_ns | 0.115 (fast) | logic_hold |
| violations | 0 | logic_route |

## Planted fault

tests/faults/search_compare.patch turns the last compare of the search round, so that the
neighbour whose pair of counts is farther from the target is kept. The ctrl bench catches it
through logic_bench (159 failures in each of its two runs in the fault's copy, clean-clone CI
run of commit 40542c3).
