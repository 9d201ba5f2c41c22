# Masvarel

Masvarel is a hard-macro 5 GHz LC VCO in IHP SG13G2 for the 2.4 GHz synthesizer of a wireless
microcontroller. It drives the chip's divide-by-two and is designed to cover 4.75 to 5.05 GHz at
every corner of 1.08 to 1.32 V and -40 to 85 C. Tuning is resistorless. A 4-bit binary cap_cmim
array switched by sg13_lv NMOS sets the coarse band, and a second 4-bit cap_cmim array sits in
series with accumulation-mode sg13_lv NMOS varactors, so that Kvco stays nearly flat from band
to band. Every switch terminal is biased by small MOS devices, never by a resistor.

```
                 VDD
                  |
         +--------+--------+
         |   vco_core      |   complementary cross-coupled pairs, PMOS well on NWB
  LP ----+   (NMOS + PMOS) +---- LN
   |     +--------+--------+     |
   |              | TAIL         |
   |     +--------+--------+     |
   |     |   vco_tail      |<--- IREF (100 uA), EN, T[2:0]
   |     +-----------------+     |
   +--- inductor (0.776 nH, Q 12) ---+
   +--- vco_coarse  (B[3:0], parallel MIM units, NMOS switches, VOFF rail) ---+
   +--- vco_series  (B[3:0], series MIM units -> X -> varactors <- CTRL, VOFF rail) ---+
   |                             |
 vco_buf                       vco_buf
   |                             |
  OUTP                          OUTN      to the divide-by-two latch
```

The circuit is hand-written SPICE in ip/, one block a file. The band code B[3:0] drives both
arrays (band 0 is the highest frequency), the tail code T[2:0] sets the current in steps of half
a 146 uA unit above ten always-on units, and EN starts the tail. The control voltage CTRL spans
0.2 to 1.0 V and comes from the synthesizer's loop filter.

- vco_core: NMOS pair 80/0.3 um and PMOS pair 216/0.2 um. The PMOS n-well sits on NWB, which a
  subthreshold PMOS diode holds 0.21 V (fast_hot) to 0.46 V (-40 C) below VDD, so the pair
  keeps headroom where the thresholds are highest.
- vco_tail: a mirror of 100 uA, ten always-on units and binary groups of 2, 1 and 1/2 units,
  each unit a 14/0.6 um leg. Two small NMOS sinks take a share of IREF from the reference
  diode, one in triode with its gate on VDD and one near threshold with its gate on a VDD / 2
  divider. The reference then falls with VDD, against the legs' own rise, and rises with
  temperature, against the tank's loss, which holds the trimmed swing over the supply and
  temperature range. The legs' gates never switch: they sit on a bias line filtered by
  a 0.15/4 um PMOS in weak inversion and a 9.6 pF MIM, so the reference diode's 1 MHz noise is
  filtered before the mirror multiplies it, and a transmission gate ties the line to the diode
  in standby. EN and T[2:0] switch the groups at their drains, one NMOS between TAIL and each
  group. Twelve boost units run for the first 6 to 11 ns after EN, timed by a MOS-charged MIM and a
  NOR. A small NMOS from TAIL to VSS, on while EN is low, keeps the tank at its running common
  mode in standby, so that EN does not kick it.
- vco_coarse and vco_series: the off units' switch nodes are pulled to VOFF, a rail one PMOS
  threshold below VDD made in each array by a PMOS diode over a long NMOS sink with a MIM, so
  that no off switch sees more than the kit's 1.5 V for LV MOS.
- The inductor is a model (ip/inductor.sp): 0.776 nH with series and parallel loss, Q = 12.

| Port | Direction | Meaning |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| LP, LN | inout | tank nodes, where the inductor connects |
| CTRL | input | fine tuning, 0.2 to 1.0 V |
| IREF | input | 100 uA reference current into the tail's diode |
| EN | input | tail enable |
| B0 to B3 | input | band code |
| T0 to T2 | input | tail trim code |
| OUTP, OUTN | output | buffered outputs to the divide-by-two |

## Results

vco_core, vco_coarse and vco_series are drawn (layout/), and every row below that holds them
simulates their extraction ("extracted" in the table): Magic's netlist with its wiring
capacitance and every parameter it writes (pre_layout=0 on each MOS), with each device's equal
fingers written as m copies of one finger (layout/merge_fingers.py), which simulate exactly as
Magic's separate fingers. vco_tail, vco_buf and the inductor are not drawn and are simulated
from their SPICE netlists. The table is the last whole run, `signoff run
signoff/masvarel.toml` in the clean-clone CI run of commit 40542c3, which writes the same
figures to build/signoff/masvarel/spec/values.csv and judges them against the specification's
limits. That file's netlist column reads "schematic" for these rows, while the run's
cells.spice holds the three extracted cells and its notes name vco_tail and vco_buf as the
cells without a layout. A single bench at one corner runs with `signoff sim
signoff/masvarel.toml BENCH --corner CORNER`.

| Row | Figure | typical | slow_cold | fast_hot | Limit | Bench | Source |
|---|---|---|---|---|---|---|---|
| function_typical | band 8 frequency, GHz | 4.901 | | | 4.75 to 5.05 at typical | osc | extracted |
| function | output span at the divider, % of VDD | 108.4 | 112.1 | 104.6 | at least 90 | osc | extracted |
| coverage_low | lowest frequency, GHz | 4.423 | 4.364 | 4.475 | at most 4.75 | tune | extracted |
| coverage_high | highest frequency, GHz | 5.546 | 5.609 | 5.477 | at least 5.05 | tune | extracted |
| band_overlap | least overlap, % of step | 50.4 | 35.5 | 60.1 | at least 30 | tune | extracted |
| band_overlap_mismatch | least overlap of 6 samples, % of step | 50.3 | | | at least 30 | tune | extracted |
| kvco_ratio | largest over smallest Kvco | 1.467 | 1.566 | 1.356 | at most 1.8 | tune | extracted |
| swing_trimmed | differential peak swing, V | 0.619 | 0.612 | 0.625 | 0.54 to 0.66 | trim | extracted |
| power | supply power with trimmed codes, mW | 4.02 | | | at most 8 at typical | trim | extracted |
| startup | t90 at tail code 0, worse of bands 0 and 15, ns | | 7.30 | | at most 20 at slow_cold | startup | extracted |
| buffer_stability | phase margin of the bias loop, deg | 69.8 | 60.5 | 78.0 | at least 45 | bufloop | schematic: vco_buf alone, not drawn |
| phase_noise | at 1 MHz from 4.9 GHz, dBc/Hz | -109.9 | -108.8 | -109.6 | at most -106 | model | model, extracted loading and .noise |
| phase_noise_stretch | the same, dBc/Hz | -109.9 | -108.8 | -109.6 | at most -110 (stretch) | model | model |
| pn_spread | spread across bands, trimmed band's pushing in all 16, dB | 0.686 | 0.808 | 0.567 | at most 6 | model | model |
| model_agreement | largest band-centre error, % | 0.901 | 0.871 | 0.960 | at most 1.5 | model | model against extracted transistors |
| logic_bench | failed checks | 0 | | | 0 | ctrl | RTL in Icarus |
| logic_reset | outputs unknown after reset | 0 | | | 0 | ctrl | RTL in Icarus |
| logic_setup | worst setup slack, slow and fast, 5% derate, ns | 1.263 | | | at least 0 | flow | routed logic |
| logic_hold | worst hold slack, slow and fast, 5% derate, ns | 0.115 | | | at least 0 | flow | routed logic |
| logic_route | routing and antenna violations | 0 | | | 0 | flow | routed logic |

Every binding row is met at the three corners: the transistors' rows on the extraction, the
model's phase_noise, pn_spread and model_agreement, and the control logic's rows. The model
measures the frequency pushing, df/dI_tail, in the trimmed band alone and takes it for all 16
bands, so pn_spread leaves out the change of the tail's FM term from band to band; at typical
that term is 2.3 dB under the tank's own, and the spread does not bound how far the phase
noise moves between bands. The stretch row for phase noise, which gates nothing, is missed by
0.1, 0.4 and 1.2 dB at typical, fast_hot and slow_cold. It was met at typical (-110.2 dBc/Hz)
before the tail's trim step was halved: the model picks the tail code whose modelled amplitude
is nearest 0.6 V, it picks the highest code at every corner, and that code now carries 13.5
units, not 15. Both ends keep at least 275 MHz of coverage at the three corners (the low end
at fast_hot), and start-up in band 15 takes 7.3 ns at slow_cold. The trim, aiming at 0.62 V,
picked band 7 and tail code 4 at typical and on the slow process and band 8 and tail code 5 on
the fast one, each at 27 C and 1.2 V on its process. The swing and power above are those codes
at the corner's own temperature and supply. The osc bench loads its codes and EN through the
control logic (vco_ctrl in Icarus, d_cosim): band 0 and tail code 7 first, then band 8 and
tail code 4 while the oscillator runs. Its other figures: power 4.00, 2.81 and 5.73 mW at band
8 and tail code 4, and the off switches' largest gate-to-drain voltage 0.98, 0.85 and 1.11 V
in the worst legal state (band 0, tail code 7, from EN), against the kit's 1.5 V. In the
startup bench at slow_cold, band 0 starts in 3.9 ns, the first-period amplitude of band 15 is
0.59 mV, and after a change from band 0 to band 15 X settles in 11.1 ns.

The extraction is the drawn one since the merge keeps pre_layout=0 and writes m copies (design
notes, The merge simulated a different extraction). `make merge-check`, in CI, runs each drawn
cell's own bench at typical on Magic's per-finger netlist and on the merged one, and fails on a
figure more than 0.5% apart: the last run read every figure within 0.02%. On that extraction
the inductor is 0.776 nH (0.79 nH before), which centres band 8 on 4.90 GHz.

### Schematic against extraction

`make schematic` runs osc, tune, startup and trim on the schematics (`signoff sim --schematic`,
outside CI). A drawn cell's schematic holds no wire loads, since LVS refuses ideal elements,
and the design is centred on the extraction, so the schematic runs high. Its last run, on commit
4d973e1 (beside the mismatch run), read, beside the extraction of the same circuit (the
clean-clone CI run, and `signoff sim` of startup at typical and fast_hot):

| Figure | corner | schematic | extracted | shift |
|---|---|---|---|---|
| band 8 frequency (osc), GHz | typical / slow_cold / fast_hot | 5.257 / 5.264 / 5.241 | 4.901 / 4.883 / 4.910 | -6.8% / -7.2% / -6.3% |
| lowest frequency, GHz | typical / slow_cold / fast_hot | 4.647 / 4.594 / 4.689 | 4.423 / 4.364 / 4.475 | -224 / -230 / -214 MHz |
| highest frequency, GHz | typical / slow_cold / fast_hot | 6.128 / 6.246 / 5.998 | 5.546 / 5.609 / 5.477 | -582 / -637 / -521 MHz |
| least overlap, % of step | typical / slow_cold / fast_hot | 77.0 / 59.9 / 88.0 | 50.4 / 35.5 / 60.1 | -26.6 / -24.4 / -27.9 |
| Kvco ratio | typical / slow_cold / fast_hot | 1.735 / 1.874 / 1.589 | 1.467 / 1.566 / 1.356 | -0.268 / -0.308 / -0.233 |
| t90, band 15, tail code 0, ns | typical / slow_cold / fast_hot | 4.55 / 6.54 / 4.13 | 5.01 / 7.30 / 4.56 | +0.46 / +0.76 / +0.43 |
| swing at band 8, tail code 4 (osc), V | typical / slow_cold / fast_hot | 0.622 / 0.614 / 0.619 | 0.612 / 0.601 / 0.613 | -1.5% / -2.1% / -1.0% |

Extraction takes more from the top of the range than from the bottom: the varactors' gate
wiring adds fixed capacitance at each X node, which cuts band 0's Kvco, and that lowers the
Kvco ratio too. On the schematic band 8 lies over 5.05 GHz and the Kvco ratio at slow_cold is
1.874, over the specification's 1.8; the rows judge the extraction. In the same run the trim at
slow_cold stopped on an unsettled tester reading (1.419 MHz between its last two 10-period
windows, against 1 MHz), as it did on the schematics of the two earlier tails; the extracted
trim settled at every reading. The cause on the schematic was not looked into.

### Crossings

`make crossings` runs crossings/crossings.toml (outside CI): osc, startup, trim and tune at
five crossings of process, supply, temperature and passives, on the extracted cells, with the
specification's limits and off-switch stress at most 1.5 V. Its last run, on commit 4d973e1, passed every row
(SIGNOFF PASS crossings, 2712 s for the rows, beside a clean-clone CI run):

| crossing | span, % of VDD | off stress, V | lowest, GHz | highest, GHz | overlap, % | Kvco ratio | trimmed swing, V | t90, ns |
|---|---|---|---|---|---|---|---|---|
| ff, 1.32 V, -40 C, bcs | 105.4 | 1.082 | 4.531 | 5.559 | 47.9 | 1.387 | 0.604 | 4.21 |
| ff, 1.32 V, 85 C, wcs | 104.2 | 1.123 | 4.264 | 5.419 | 55.7 | 1.528 | 0.615 | 5.22 |
| ff, 1.08 V, 85 C, wcs | 107.0 | 0.891 | 4.269 | 5.424 | 58.5 | 1.541 | 0.600 | 5.86 |
| ss, 1.08 V, 85 C, wcs | 108.6 | 0.857 | 4.323 | 5.548 | 50.0 | 1.539 | 0.583 | 9.38 |
| ss, 1.08 V, -40 C, bcs | 114.3 | 0.835 | 4.593 | 5.674 | 40.9 | 1.401 | 0.617 | 6.31 |

Off stress is the worst legal state (band 0, tail code 7). Coverage keeps at least 157 MHz
at the low end (ss, 1.08 V, -40 C, bcs) and 369 MHz at the high end (ff, 1.32 V, 85 C, wcs),
the overlap at least 40.9%, the Kvco ratio at most 1.54 and t90 at most 9.4 ns. The trimmed
swing, with codes picked at 27 C and 1.2 V, lies between 0.583 V (ss, 1.08 V, 85 C) and
0.617 V (ss, 1.08 V, -40 C, bcs), at least 43 mV inside both ends of the specification's
window. On the earlier tail it spread from 0.542 to 0.634 V, only 1.9 mV above 0.54 V.

### Mismatch

`signoff run` draws the tune bench's six mismatch samples at typical (band_overlap_mismatch
above). `make mismatch` draws six at slow_cold and at fast_hot with `signoff sim` (outside
CI). Its last run, on commit 4d973e1 (beside the schematic run), solved every operating
point and read all 32 transients of each sample:

| corner | least overlap, % of step | lowest, GHz | highest, GHz | Kvco ratio |
|---|---|---|---|---|
| slow_cold, nominal | 35.5 | 4.364 | 5.609 | 1.566 |
| slow_cold, 6 samples | 35.2 to 36.2 | 4.361 to 4.366 | 5.598 to 5.615 | 1.561 to 1.570 |
| fast_hot, nominal | 60.1 | 4.475 | 5.477 | 1.356 |
| fast_hot, 6 samples | 60.2 to 61.0 | 4.469 to 4.478 | 5.467 to 5.483 | 1.354 to 1.360 |

Every sample meets every row. The least overlap of any sample, 35.2% at slow_cold, is over the
specification's 30% and under the 50% goal.

### Layout and the drawn cells' own sign-off

Each drawn cell has a configuration of its own in signoff/ (kind analog), signed off in CI:
DRC with the kit's deck, which holds the latch-up and wide-metal rules, LVS against its
schematic, and two rows on the cell alone, simulated from Magic's per-finger extraction.

| Cell | Row | typical | slow_cold | fast_hot | Limit | Area, um2 | DRC | LVS |
|---|---|---|---|---|---|---|---|---|
| vco_core | core_gneg: -Re(Y_diff) x 280 Ohm at 5 GHz, 10 tail units | 2.20 | 2.32 | 2.13 | at least 2.05 | 2082 | no violation | match uniquely |
| vco_core | core_skew: C(LP) against C(LN), % | -0.36 | -0.36 | -0.36 | within 0.7 | | | |
| vco_coarse | coarse_on_off: all units on over all off at 5 GHz | 4.38 | 4.84 | 4.09 | at least 4 | 9135 | no violation | match uniquely |
| vco_coarse | coarse_skew: C(LP) against C(LN), worse of all on and all off, % | 0.10 | 0.12 | 0.11 | at most 1 | | | |
| vco_series | series_span: band 15 span over CTRL 0.2 to 1.0 V, fF | 70.1 | 70.3 | 66.7 | at least 46.4 | 10871 | no violation | match uniquely |
| vco_series | series_skew: C(LP) against C(LN), any band, % | 4e-6 | 4e-6 | 4e-6 | at most 0.1 | | | |

These are `signoff run signoff/vco_core.toml` and its two siblings in the clean-clone CI run
of commit 4d973e1, each SIGNOFF PASS. core_gneg's limit is what the present tank asks of the
core with the tail's 10 always-on units: 7.3 mS to grow band 15 from 1 mV to 0.6 V within
13 ns, 2.05 times 1/280 Ohm (its reason in signoff/vco_core.toml). series_span's reason gives the present band step (37.66 fF at typical, so 1.9 steps are
71.6 fF, more than the 70.1 fF drawn); its limit stays at 46.4 fF.

The pictures doc/vco_core.png, doc/vco_coarse.png and doc/vco_series.png are generated from
the GDS by layout/png.py. The layouts are one Magic Tcl script a cell (layout/*.tcl), placing
the kit's generators and its multi-cut via generator (sg13g2::via_draw): the core's NMOS pair
common-centroid with dummies inside a p+ ring on VSS, its PMOS pair interdigitated in an n-well
on NWB inside an n+ ring on VDD, LP and LN on 7 um TopMetal1 buses; the coarse units with
five-finger switches, so that each side holds one outer strip, and the MSB's units split around
the centre; the series units mirrored about the differential axis, and the varactors in an
isolated p-well (nBuLay under, an NWell ring to VDD) with a CTRL p-tap strip beside every row.
Every RF path is drawn with via arrays and full contact rows, and its residual resistance is
counted in the design notes (RF path resistance): all wiring is 4.5% of the tank's loss at
band 0 and 9.0% at band 15, over the 5% aimed at after three attempts on the coarse array, and
the varactor well adds 10.4% at band 15. No row simulates it. `make rf-loss` puts those resistances into a copy of the
extraction: at slow_cold the swing at band 8 falls from 0.601 to 0.561 V and t90 in band 15
rises from 7.30 to 7.86 ns, at typical from 0.612 to 0.579 V and from 5.01 to 5.23 ns (commit
4d973e1). Every port and every net that a bench saves or
probes is labelled on metal.

### Planted faults

Each is a patch that signoff applies to a copy, never a switch in the product:

- tests/faults/inductor_digits.patch (signoff/masvarel.toml): the tank inductor typed as
  0.876 nH in place of 0.776 nH. Caught by function_typical: band 8 at 4.606 GHz at typical in the fault's
  copy (CI run of commit 4d973e1).
- tests/faults/coarse_gate_via.patch (signoff/vco_coarse.toml): Via3 and Via4 from Metal3 up
  to D0 on the LSB unit's lower gate line left out, so that its switch gate and its two
  pull-down gates float. Caught by LVS.
- tests/faults/search_compare.patch (signoff/masvarel.toml): the band search's last compare
  turned round, so that it keeps the neighbouring band farther from the target. Caught by
  logic_bench: 159 failures in each of the ctrl bench's two runs in the fault's copy
  (clean-clone CI run of commit 40542c3).
- tests/faults/bias_cap_digit.patch (signoff/masvarel.toml): the tail's quiet bias-line MIM
  typed 8 um square in place of 80 um. Caught by phase_noise: in the fault's copy it read
  -102.5, -108.4 and -100.5 dBc/Hz at typical, slow_cold and fast_hot (CI run of commit
  4d973e1), against -106.
- tests/faults/tail_leg_width.patch, a listed miss with no [[fault]] entry, listed in
  signoff/pending: one always-on tail leg typed as 140 um wide in place of 14 um. On the
  present tail (`signoff sim` of the model bench on a patched copy of commit bc1f26e) it read
  model_agreement 1.655% at typical and 3.105% at slow_cold, against 1.5%, but the fast_hot
  run stopped on an unsettled reading (1.012 MHz between two 10-period windows, against
  1 MHz), which signoff counts as an error of the fault run, not a catch. The previous tail
  read 1.534% and 3.555% with the same stop at fast_hot (design notes, The model fault).

### Verdict

The last whole run of signoff/masvarel.toml, in the clean-clone CI run of commit 40542c3
(`.ci/run` with an empty HOME), reads SIGNOFF PASS: every row above is met at its corners on
the true extraction and each of its three planted faults is caught. signoff/pending holds the
listed model fault, which no check runs, and the RF wiring aim. The drawn cells' own
configurations read SIGNOFF PASS in the same run. Every analog figure is the same as in the
clean-clone CI run of commit 4d973e1, whose circuit is the same. The stretch row for phase noise is printed
and gates nothing. Two aims that no row judges are missed: all RF wiring at most 5% of the
tank's loss (9.0% at band 15 after three attempts, with the varactor well 10.4% more), and a
least overlap of 50% (35.5% at slow_cold). The trimmed swing keeps at least 43 mV inside its
window at every crossing.

## Running it

You need ngspice, Magic, Netgen and KLayout with the IHP SG13G2 kit under $PDK_ROOT, Icarus
Verilog, the OpenROAD flow under $FLOW_HOME with its Yosys and OpenROAD, Python 3.11 or later
and the `signoff` command installed on the machine. `signoff` is the
project's sign-off tool, and its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is on the pending list.

Two commands do all the set-up on a fresh machine and run the project:

```
make osc     # the oscillator at typical: prints frequency, swing and power
make test    # the measurement, trim and finger-merge tests (pytest)
```

Both were run on a fresh clone with an empty HOME (commit 1fc4bbc): `make osc` draws and
extracts the cells and builds the control logic's simulation first, then prints band 8 at
4.901 GHz, and `make test` passes 156 tests.

`make layout` draws the three cells into build/layout, `make extracted` extracts them and
merges their fingers into build/merged, `make merge-check` compares each cell's own bench on
the per-finger and merged netlists, and `make signoff` runs `signoff run` on the
configuration. `make crossings`, `make mismatch`, `make schematic` and `make rf-loss` are the
runs above, kept out of CI. `make curves` runs the curve bench at the three corners and
`make band-table` remakes the control logic's band table from its logs (doc/control-logic.md). .ci/run is the whole of CI: it installs what it uses, runs the
tests, draws and extracts the cells, runs the merge check, and runs `signoff run` on every
configuration in signoff/.

## CI time

CI aims at 30 minutes on 8 cores and does not reach it. The last whole CI run, `.ci/run` on a
clean clone of commit 40542c3 with nothing beside it, took 41 minutes (2485 s): 1645 s for the
rows of signoff/masvarel.toml and 761 s for its three faults.
The tests, drawing, extraction and merge check take under a minute, and the drawn cells' own
configurations about 50 s together. The ctrl bench runs its testbench twice on the transistors'
tuning curves, about 2 minutes of one core, and the logic fault runs it again.

Each ngspice run uses one thread, signoff runs up to eight jobs at once, and the model bench
runs up to five ngspice runs of its own. The rows start in the specification's order, up to
eight at once. The three osc runs and the nine tune runs fill the first slots, so the last
tune runs wait for the first to end, and the model bench starts late. Every model row comes
from the one model bench, so no model figure is cheaper for the model fault to aim at. The
levers left are the transients' length, set by the read window's settling (15 ns, 22 ns at
1.08 V), and the model's 32 transistor transients, which repeat the tune bench's because
benches share no results.

## Benches

| Bench | Runs | Prints | Rows |
|---|---|---|---|
| osc | codes and EN loaded by vco_ctrl (Icarus, d_cosim): band 0, tail code 7 for 20 ns from EN, then band 8, tail code 4, CTRL 0.6 V, 22 ns | freq_ghz, swing_v, drive_pct, power_mw, off_stress_v, off_stress_worst_v | function_typical, function |
| tune | 16 bands at CTRL 0.2 and 1.0 V, tail code 4, 15 ns (22 ns at 1.08 V) | f_low_ghz, f_high_ghz, overlap_min_pct, kvco_ratio | coverage_low, coverage_high, band_overlap, band_overlap_mismatch, kvco_ratio |
| trim | band and tail search at 27 C and 1.2 V, then the part at the corner | band, tail, swing_v, power_mw | swing_trimmed, power |
| startup | tail code 0 in bands 0 and 15, then a band change while running | t90_ns, first_peak_b*_mv, x_settle_ns | startup |
| model | AC runs of the held tank in every band at both ends of CTRL, .noise at the bias point, 34 transients | pn_dbc and each term, pn_spread_db, fc_error_pct | phase_noise, phase_noise_stretch, pn_spread, model_agreement |
| bufloop | AC loop gain of the buffer's self-bias loop | pm_deg | buffer_stability |
| gneg, coarse_ratio, span | one drawn cell alone (signoff/vco_*.toml) | see above | core_gneg, core_skew, coarse_on_off, coarse_skew, series_span, series_skew |
| ctrl | Icarus: the band search on the transistors' tuning curves at three corners, with a 40 and a 100 MHz reference, the registers, and the reset test | failures, reset_unknowns | logic_bench, logic_reset |
| flow | the control logic through the stock OpenROAD flow, timed at the slow and fast corners | setup_slack_ns, hold_slack_ns, violations | logic_setup, logic_hold, logic_route |
| search | the whole band search by vco_ctrl with the transistor VCO at typical (`make search`, outside CI) | band, freq_ghz | none |
| curve | every band at CTRL 0.2 to 1.0 V in 0.1 V steps, tail code 4, for the control logic's band table (`make curves`, outside CI) | f_bNN_cXpY_ghz | none |
| rf-loss | osc and startup again on a copy of the extraction with the RF paths' wiring resistance (bench/rf_paths.txt, `make rf-loss`, outside CI) | the same figures with and without the wiring | none |
| tail_noise | the tail alone: its output noise current at 1 MHz at tail codes 4 and 7 | noise_t4_pa, noise_t7_pa | none |
| tail_settle | the tail alone at tail code 7: IREF on at 10 us, EN at 200 us, 20 ms | standby_settle_us, itail_ma, drift_pct, unsettled_pct | none |
| varactor_cv, tank_ac, buf_tran | block benches used to size the arrays and the buffer, run on the schematic with `signoff sim ... --schematic` | C-V, tank Q per band, buffer drive | none |

Every transient starts at EN's rising edge with 1 mV across the tank and no inductor current.
EN and the codes come through kit standard cells, CTRL through 1 kOhm and the loop filter's
20 pF, and IREF from a source with 200 kOhm of output resistance. Each output is loaded by the
divide-by-two latch's input transistors (bench/div2_load.sp). A frequency reading fails as
unsettled unless its last two 10-period windows agree within 1 MHz. Every net that a bench
saves is a labelled net of the extracted cells, and no bench sets a .nodeset.

The timestep is 4 ps. At typical it reads 5.8 MHz (0.12%) below a 1 ps step in the osc bench,
measured once on the first whole circuit (schematic, 4.89516 against 4.90097 GHz).

## Documents

- doc/design-notes.md keeps each design failure with its cause and fix.
- doc/design_review.rst is the review table of the plan's cases and the runs that cover them.
- doc/control-logic.md is the control logic's guide: its ports and registers, the band search,
  its testbenches and its flow.
