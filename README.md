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
         |   vco_core      |   complementary cross-coupled pairs
  LP ----+   (NMOS + PMOS) +---- LN
   |     +--------+--------+     |
   |              | TAIL         |
   |     +--------+--------+     |
   |     |   vco_tail      |<--- IREF (100 uA), EN, T[2:0]
   |     +-----------------+     |
   +--- inductor (1 nH, Q 12) ---+
   +--- vco_coarse  (B[3:0], parallel MIM units, NMOS switches) ---+
   +--- vco_series  (B[3:0], series MIM units -> X -> varactors <- CTRL) ---+
   |                             |
 vco_buf                       vco_buf
   |                             |
  OUTP                          OUTN      to the divide-by-two latch
```

The circuit is hand-written SPICE in ip/, one block a file. The band code B[3:0] drives both
arrays (band 0 is the highest frequency), the tail code T[2:0] sets the current in steps of one
unit above eight always-on units, and EN starts the tail. The control voltage CTRL spans 0.2 to
1.0 V and comes from the synthesizer's loop filter.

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

Every figure below comes from the schematic (transistors with junction areas and estimated
wire loads, not an extracted layout). The table is the last whole CI run,
`signoff run signoff/masvarel.toml`, which writes the same figures to
build/signoff/masvarel/spec/values.csv and judges them against the specification's limits.
A single bench at one corner runs with `signoff sim signoff/masvarel.toml BENCH --corner CORNER`.

| Row | Figure | typical | slow_cold | fast_hot | Limit | Bench |
|---|---|---|---|---|---|---|
| function_typical | band 8 frequency, GHz | 4.902 | | | 4.75 to 5.05 at typical | osc |
| function | output span at the divider, % of VDD | 108.7 | 112.2 | 104.8 | at least 90 | osc |
| coverage_low | lowest frequency, GHz | 4.497 | 4.477 | 4.495 | at most 4.75 | tune |
| coverage_high | highest frequency, GHz | 5.379 | 5.476 | 5.263 | at least 5.05 | tune |
| band_overlap | least overlap, % of step | 129.4 | 112.6 | 134.4 | at least 30 | tune |
| band_overlap_mismatch | least overlap of 6 samples, % of step | 128.2 | | | at least 30 | tune |
| kvco_ratio | largest over smallest Kvco | 1.248 | 1.325 | 1.159 | at most 1.8 | tune |
| swing_trimmed | differential peak swing, V | 0.594 | 0.566 | 0.597 | 0.54 to 0.66 | trim |
| power | supply power with trimmed codes, mW | 3.39 | | | at most 8 at typical | trim |
| startup | t90 at tail code 0, worse of bands 0 and 15, ns | | 19.6 | | at most 20 at slow_cold | startup |
| buffer_stability | phase margin of the bias loop, deg | 69.8 | 60.5 | 78.0 | at least 45 | bufloop |

The trim picked band 7 and tail code 3 at 27 C and 1.2 V on every process corner, and the
swing and power above are those codes at the corner's own temperature and supply.
`signoff run` draws its six mismatch samples at typical. Single-corner runs with
`signoff sim` also drew them at the other corners: at fast_hot the least overlap was 133.4%,
and at slow_cold five samples gave at least 111.9% while the sixth stopped in its operating
point, before the fix in the design notes (Operating point failed in one mismatch sample).
The off switches' peak gate-to-drain voltage is 1.40 V at
typical, 1.27 V at slow_cold and 1.49 V at fast_hot, under the kit's 1.5 V (osc bench). In the
startup bench, band 0 starts in 10.6 ns and band 15 in 19.6 ns at slow_cold, with first-period
amplitudes of 1.10 and 0.73 mV, and after a change from band 0 to band 15 X settles in 9.9 ns.

Nothing is signed off yet, and the verdict is SIGNOFF OPEN. The model's rows, the control
logic's rows, the three layouts and the planted faults that need them are not built, and they
stand in signoff/pending. The stretch row for phase noise is printed as not measured and
gates nothing. Start-up at slow_cold is met with only 2% to spare, on the schematic.

## Running it

You need ngspice, the IHP SG13G2 kit under $PDK_ROOT, Python 3.11 or later and the `signoff`
command installed on the machine. `signoff` is the project's sign-off tool, and its last line
is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on
the pending list.

Two commands do all the set-up on a fresh machine and run the project:

```
make osc     # the oscillator at typical: prints frequency, swing and power
make test    # the measurement and trim tests (pytest)
```

`make signoff` runs `signoff run` on the configuration, and .ci/run is the whole of CI: it
installs what it uses, runs the tests and then `signoff run`. The last whole CI run took
18 minutes (1101 s) on 8 cores, against an aim of 30 minutes. Most of it is the tune bench, which runs
32 transients at each corner and at each of six mismatch samples at typical.

## Benches

| Bench | Runs | Prints | Rows |
|---|---|---|---|
| osc | band 8, tail code 4, CTRL 0.6 V, 25 ns | freq_ghz, swing_v, drive_pct, power_mw, off_stress_v | function_typical, function |
| tune | 16 bands at CTRL 0.2 and 1.0 V, tail code 4 | f_low_ghz, f_high_ghz, overlap_min_pct, kvco_ratio | coverage_low, coverage_high, band_overlap, band_overlap_mismatch, kvco_ratio |
| trim | band and tail search at 27 C and 1.2 V, then the part at the corner | band, tail, swing_v, power_mw | swing_trimmed, power |
| startup | tail code 0 in bands 0 and 15, then a band change while running | t90_ns, first_peak_b*_mv, x_settle_ns | startup |
| bufloop | AC loop gain of the buffer's self-bias loop | pm_deg | buffer_stability |
| varactor_cv, tank_ac, buf_tran | block benches used to size the arrays and the buffer | C-V, tank Q, buffer drive | none |

Every transient starts at EN's rising edge with 1 mV across the tank and no inductor current.
EN and the codes come through kit standard cells, CTRL through 1 kOhm and the loop filter's
20 pF, and IREF from a source with 200 kOhm of output resistance. Each output is loaded by the
divide-by-two latch's input transistors (bench/div2_load.sp). A frequency reading fails as
unsettled unless its last two 10-period windows agree within 1 MHz.

The timestep is 4 ps. At typical it reads 5.8 MHz (0.12%) below a 1 ps step in the osc bench
(4.89516 against 4.90097 GHz), and a 25 ns osc transient takes about 35 s of CPU against 124 s
at 1 ps.

## Documents

- doc/design-notes.md keeps each design failure with its cause and fix.
- doc/design_review.rst is the review table of the plan's cases and the runs that cover them.
- doc/control-logic.md holds the rules for the control logic, which is not built yet.
