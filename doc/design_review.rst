Design review
=============

The plan's review worked concrete cases through the plan by hand before design work began
(R1 to R9), and a second reading of the plan added cases S1 to S4. Neither was simulated.
A second review of the first circuit at conditions outside its corners added R10 to R18, and a
review of the signed-off layouts and their extraction added R19 to R24, and the band search
run on the transistors' tuning curves added R25, and a reading of the model's documents R26.
Each case was then run here on the shortest bench that shows it, the model's and the control
logic's once those parts were built. The table keeps each
finding with its failing case, its severity, the fix taken (or the reason for none) and the
test or run that now covers it. Every run named here is part of
``signoff run signoff/masvarel.toml`` unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - slow_cold, T = 0: a bias MIM of ten times the legs' gates fed from a 50 uA diode gives
       a 4 ns bias line, so the tail is still 1% off after 16 ns and the read window sees an
       unsettled tail.
     - high
     - IREF is 100 uA. The legs' gates no longer switch: they stay on a filtered bias line
       that a bypass ties to the diode in standby, and the legs are switched at their drains,
       so the tail conducts its full current as soon as EN closes the switches. MIMs from the
       bias line to the falling decode outputs take back the charge that the legs' channels
       put on it at EN. The start-up boost's own line keeps the 24 um MIM, tau near 1.2 ns.
     - Every transient (osc, tune) prints the tail current over its read window and its drift
       between the two halves (``itail_drift_pct``, ``itail_drift_pct_worst``).
       bench/tail_settle.sp (no row) prints the bias line's settling in standby and the tail
       current's drift from just after EN to 20 ms later.
   * - R2
     - tune, band 15, CTRL 1.0 V, typical: the tank's common mode drops 0.4 V at EN and pulls
       the varactor node X below VSS. A 20 kOhm hold leaves X at -0.17 V in the read window.
     - high
     - X is held to VSS by a 1u/0.26u NMOS, about 1 kOhm, R x C_X under 2 ns at typical.
     - osc, tune and trim print the drift of V(X) over the read window (``x_drift_mv``);
       every frequency reading fails unless its last two 10-period windows agree within
       1 MHz; the startup bench changes band from 0 to 15 while running and prints
       ``x_settle_ns`` (11.1 ns at slow_cold on the extracted cells, CI run of commit 4094aeb).
   * - R3
     - band 8, typical: the summed losses give Q of 8.7, so 0.6 V needs tail code 6 of 7 and
       the trim cannot cover a low Rp.
     - high
     - Pull devices are long and narrow (at least 150 kOhm), the core L is 0.3 um (NMOS) and
       0.2 um (PMOS), and the tail unit was set from the first AC tank run.
     - The model bench reads the tank's loss from AC runs in every band at both ends of CTRL
       and prints Q and Rp at the trimmed codes (Q 8.71, 8.87 and 8.62 and Rp 210, 214 and
       208 Ohm at typical, slow_cold and fast_hot in the CI run of commit 4094aeb, below the
       plan's 9.1 and 280 Ohm, as the design notes record); the trim bench prints the chosen
       tail code at every corner.
   * - R4
     - 85 C, Q 8.7: the phase-noise estimate leaves out tail noise and the FM conversion of
       tail, X-hold and CTRL noise, so the stretch margin is 1.7 dB, not 6.
     - medium
     - The model takes F from .noise of every device at the bias point, adds the tail's 2 f0
       term, and adds the CTRL, X and tail FM terms, the tail's gain from transistor runs at
       two tail codes. The tail's FM term turned out to dominate (about -96 dBc/Hz, the
       reference diode's flicker mirrored into the legs). After three attempts, the legs'
       gates were moved onto a bias line filtered well below 1 MHz (design notes, Phase noise:
       leg gates that never move).
     - The model bench at every corner prints each term (pn_thermal_dbc, pn_ctrl_dbc,
       pn_x_dbc, pn_tail_dbc) and the noise factor's parts beside pn_dbc (phase_noise); the
       fault tests/faults/bias_cap_digit.patch shrinks the filter's MIM and must fail
       phase_noise, which it did at typical and fast_hot in the CI runs of commits 418bd3e
       and 8f61bd8.
   * - R5
     - every band: comparing the model with transistors at 0.6 V puts the reference about
       0.7% above the band centre.
     - medium
     - The model bench runs the 32 transients at both ends of CTRL and compares the means of
       the two ends, band by band, with the model's.
     - model.fc_error_pct (model_agreement) at every corner.
   * - R6
     - startup, slow_cold, T = 0: a 1 mV .ic held through the operating point stores 0.78 mA
       in the inductor, so start-up reads 1 to 2 ns fast.
     - medium
     - No .ic is used. At EN a 20 ps differential step through 2.2 fF on each tank node puts
       about 1 mV across the tank with no inductor current.
     - The startup bench prints the first-period amplitude (``first_peak_b0_mv``,
       ``first_peak_b15_mv``).
   * - R7
     - slow_cold, band 0, CTRL 1.0 V: flat band near -0.99 V leaves the varactor barely out
       of depletion, and about 10% of the fine range is lost.
     - medium
     - The series array was sized on bench/varactor_cv.sp. Its run on the schematic at the
       three corners (``signoff sim signoff/masvarel.toml varactor_cv --schematic``, commit
       4094aeb) reads 351 to 875, 340 to 807 and 363 to 930 fF over CTRL 0.2 to 1.0 V at
       typical, slow_cold and fast_hot: slow_cold keeps a ratio of 2.38 against 2.49.
     - band_overlap at slow_cold in the tune bench (``signoff run``); varactor_cv is outside
       CI and was last run as stated in the fix.
   * - R8
     - fast_hot, band 0: off switch terminals follow the tank through the MIMs and reach
       1.56 V gate to drain against the kit's 1.5 V.
     - medium
     - The off-state pull-ups go to VOFF, a MOS-made rail one PMOS threshold below VDD in
       each array (R10).
     - The osc bench prints ``off_stress_v`` (band 8) and ``off_stress_worst_v`` (band 0,
       tail code 7) at every corner.
   * - R9
     - tune at 1 ps steps and 288 transients: 45 to 60 minutes of CI.
     - high
     - The step is 4 ps (T/50). Its systematic frequency error against a 1 ps step was
       measured once at typical on the first whole circuit: 5.8 MHz (0.12%) low. Tune runs
       are 15 ns, and 22 ns only where the supply is 1.08 V, and ``signoff run`` draws the
       tune bench's six mismatch samples at typical only. The extracted netlists have their
       fingers merged (layout/merge_fingers.py), which cut a transient from 95 to 25 s.
     - The README gives the wall time of the last whole CI run.
   * - S1
     - startup, slow_cold, T = 0: if the oscillator never starts, the 1 mV envelope decays
       and t90 reads near 0 ns, so the start-up row passes on a dead part.
     - high
     - The t90 reading fails unless the envelope at 40 ns is above 0.2 V and within 1% of
       its value at 35 ns.
     - tests/test_meas.py (a decaying envelope and a still-growing envelope both fail); the
       startup bench at slow_cold.
   * - S2
     - trim, slow_cold: a band picked at CTRL 0.6 V alone can sit 0.5 step below 4.9 GHz with
       too little fine range above it, so the loop cannot lock.
     - medium
     - The trim accepts a band only if 4.9 GHz lies between its frequencies at CTRL 0.2 V and
       1.0 V with 10% of that span to spare at each end, and fails otherwise.
     - tests/test_trim.py with tests/cases/trim_saturating.csv; the trim bench at every
       corner.
   * - S3
     - trim, slow_cold: the bench trimmed again at each corner, so swing_trimmed passed with
       codes that a part trimmed once on the tester does not hold.
     - medium
     - The trim bench picks the codes at 27 C and 1.2 V on the corner's process, then
       measures swing and power with those codes at the corner's own temperature and supply.
     - The trim bench at every corner prints the codes it picked and the swing at the corner.
   * - S4
     - band search with the loop closed: CTRL moves while bands are counted, so the search can
       turn the wrong way.
     - medium
     - vco_ctrl raises ctrl_hold, which opens the loop and holds CTRL at 0.6 V, from the start
       of the search until its last count, and waits HOLD_WAIT reference cycles (320 ns at
       100 MHz, 2.7 times the filter's settling to 1 mV) before the first count.
     - The ctrl bench (logic_bench): its loop-filter model relaxes CTRL to 0.6 V only while
       ctrl_hold is high, every count is checked to fall inside the hold with CTRL within 1 mV,
       and a run of the same searches with the loop left closed must miss (30 of 56 did).
   * - R10
     - band 0, tail code 7, ff, 1.32 V, -40 C, bcs: the off switch's gate-to-drain peak
       reached 1.585 V against the kit's 1.5 V.
     - high
     - Off-state pull-ups to VOFF, made in each array by a subthreshold PMOS diode over a
       long NMOS sink with a MIM. VOFF depends on VDD alone, so it is settled before EN.
     - osc at every corner and at the crossings (``make crossings``), ``off_stress_worst_v``
       with a row at 1.5 V in the crossings configuration.
   * - R11
     - startup at ss, 1.08 V, 85 C: 25.1 ns at tail code 0, and the extracted tank made it
       worse.
     - high
     - A standby device keeps the tank at its running common mode while EN is low; the PMOS
       pair's n-well is forward-biased from NWB; twelve boost units run for the first 6 to
       11 ns after EN (design notes, Start-up on the extracted tank).
     - startup at the three corners (the row at slow_cold) and at the crossings.
   * - R12
     - no run at the crossings of process, supply, temperature and passives.
     - medium
     - crossings/crossings.toml runs osc, startup, trim and tune at five crossings on the
       extracted cells, with the specification's limits and off-switch stress at 1.5 V.
     - ``make crossings``, outside CI; its last results are in the README.
   * - R13
     - mismatch drawn at typical only; one slow_cold sample stopped in its operating point.
     - medium
     - The six samples were run once at slow_cold and at fast_hot on the extracted cells with
       ``signoff sim`` (``make mismatch``, outside CI).
     - ``make mismatch``; the README (Mismatch) records its figures.
   * - R14
     - probes, saves and 60 .nodeset lines name inner nodes that a flat extraction renames.
     - medium
     - Every probed array node is a net of the array itself (SA<k>, SB<k>, SP<k>, SN<k>, XP,
       XN, D0, VOFF, NWB), labelled on metal in its cell. The .nodeset lines are gone.
     - Every bench runs on the extraction in ``signoff run``. Each saved node is used in a
       ``let`` or ``wrdata``, where a missing node is an ngspice error. Run once on a copy of
       the osc bench whose ``save`` and ``let`` named an unlabelled inner net
       (``xdut.xcoarse.xu0.a``): ngspice stopped with "no such vector", and ``signoff sim``
       gave no value for function_typical and function and exited with 1.
   * - R15
     - a model fitted to the transistors' band centres meets model_agreement by
       construction.
     - high
     - The tuning law takes L and C(B, CTRL) from AC runs only: L from the inductor alone, C
       from the tank held at its operating point and at two differential levels within the
       swing that the model's own amplitude law gives. The 32 transients feed fc_error_pct
       alone.
     - tests/test_model.py (changing the transient readings leaves every model frequency
       unchanged); model_agreement at every corner.
   * - R16
     - the divide-by-two's 2.45 GHz is too fast for the kit's flip-flops at the slow corner, and
       no run has the logic acting with the transistor VCO.
     - high
     - vco_ctrl counts FDIV, the synthesizer's f_VCO / 32 (at most 180 MHz), over a window of
       WINDOW reference cycles, and FDIV is timed as its own clock in the flow. The osc bench
       loads its codes and EN through vco_ctrl, run in Icarus by d_cosim.
     - osc at every corner in ``signoff run`` (band 0 and tail code 7, then band 8 and tail
       code 4, both loaded by the logic); the flow bench times clk_ref at 100 MHz and FDIV at
       180 MHz at the slow and fast corners; ``make search`` runs the whole search with the
       transistor VCO at typical, outside CI. Its one finished run was on the previous tail
       (band 8 at 4.904 GHz, a hit); its run on the present tail stopped at the bench's
       150-minute time-out with 1.9 of 2.45 us done, and it has not been run on the present
       extraction.
   * - R17
     - CI passes 30 minutes once extraction, the model bench and its fault join.
     - high
     - The README keeps the budget bench by bench. The crossings, the mismatch runs at
       slow_cold and fast_hot, the schematic runs and the whole search with the transistor
       VCO are make targets outside CI. The model bench splits its 32 band transients over
       four ngspice runs that start with the bench, beside its AC and .noise runs, each
       writing its output to a file (a pipe read late had held each run until the one before
       it was read).
     - The README gives the wall time of the last whole CI run: 38 minutes (2251 s, commit
       4094aeb, beside a schematic run on three cores), and 33 minutes (2005 s, commit 0769a15)
       with nothing beside it, over the 30 aimed at: 22 minutes for the rows and 10 for the
       faults, nearly all of it the model fault's three model-bench runs. The case stays open as a miss of
       the aim, with the levers left named in the README (CI time).
   * - R18
     - coverage kept only 37 MHz at ss, 1.08 V, -40 C, bcs, before extraction lowered the
       top end.
     - high
     - Coarse unit 7.8 um, series base capacitor 21 um, inductor 0.79 nH (0.776 nH since R19), set on the
       extracted netlists (design notes, Extraction moved the range down by 8%).
     - tune at the three corners and at the crossings (``make crossings``).
   * - R19
     - osc, typical: the finger merge dropped the extraction's pre_layout=0, and its ng
       devices take a fringe capacitance divided by ng, so the benches simulated another
       netlist than the drawn one (band 8 at 5.201 GHz and a Kvco ratio of 1.822 at slow_cold
       with pre_layout kept on the ng merge).
     - high
     - The merge keeps pre_layout, fails on fingers that disagree on it, and writes equal
       fingers as m copies of one finger, which simulate as Magic's separate fingers. The
       inductor went to 0.776 nH on the true extraction (design notes, The merge simulated a
       different extraction).
     - tests/test_merge.py (fails on the old merge); ``make merge-check`` in CI, each drawn
       cell's own bench on the per-finger and merged netlists within 0.5%; every row of
       ``signoff run`` on the merged netlists, and ``make crossings``.
   * - R20
     - every RF path drawn with single via cuts, thin straps and sparse contacts, which a
       capacitance extraction cannot see.
     - high
     - Via arrays from the kit's generator, wide straps and full contact rows in all three
       cells, then a third attempt on the coarse array (plates set back from the centre line,
       more TopVia1, Via4, Via3 and Via2 cuts, wider tank columns). All wiring is counted at
       4.5% of the tank's loss at band 0 and 9.0% at band 15, over the 5% aimed at, mostly the
       coarse units and their tank columns, whose contacts and vias cost on/off ratio (design
       notes, RF path resistance; Coarse wiring, the third attempt). Open as a miss of the
       aim, listed in signoff/pending (rf-wiring-share).
     - The resistance table in the design notes; ``make rf-loss`` (outside CI) runs osc and
       startup at typical and slow_cold on a copy of the extraction with those resistances.
   * - R21
     - slow_cold, band 15: about 100 Ohm of isolated p-well in series with each varactor
       keeps the oscillator from starting.
     - high
     - A CTRL p-tap strip under and over every varactor row (11 strips), collected by Metal4
       columns onto a 3 um CTRL rail: 5.4 Ohm of well for each varactor, counted by hand,
       which still takes 10.4% of the tank's loss at band 15.
     - As R20: the well resistance is one of the rules of ``make rf-loss``.
   * - R22
     - the coarse switches give LP the two inner strips and LN both outer ones (7.2 to 8.0%
       skew with every unit off); the core's NMOS pair has centroids one unit apart and no
       guard ring around a well that is forward-biased on purpose.
     - medium
     - Five-finger coarse switches; a common-centroid NMOS pair with dummies, a p+ ring on
       VSS around it and an n+ ring on VDD in its own n-well around the PMOS well.
     - coarse_skew, core_skew and series_skew, one row a drawn cell, at the three corners in
       CI.
   * - R23
     - ``make osc`` on a fresh clone stopped for want of the extracted netlists, and the
       datasheet, plots and documents named machine folders and disagreed on figures.
     - medium
     - The bench targets draw and extract the cells first. ``make datasheet`` needs the
       run's commit and command (RUN_NAME), and the figures in the README, datasheet, design
       notes and this table were made again from the runs of commit 4094aeb.
     - ``make test`` and ``make osc`` on a fresh clone of commit 4bf53b1 with an empty HOME:
       145 tests passed, and osc read band 8 at 4.904 GHz at typical after drawing and
       extracting the cells.
   * - R24
     - core_gneg's limit rests on Rp 280 Ohm and 1.25 pF, and series_span's on a band step of
       24.4 fF.
     - low
     - Both reasons now give the present tank. Growing band 15 to 0.6 V in 13 ns asks 6.7 to
       7.3 mS of the core, and with the tail's ten always-on units the core gives 7.61 to
       8.30 mS, so core_gneg's limit is now 2.05 (7.3 mS times 280 Ohm). 1.9 present band
       steps are 71.6 fF against 70.1 fF drawn, so series_span keeps the plan's limit, which
       band_overlap covers. Open for series_span.
     - core_gneg and series_span in CI; startup and band_overlap in ``signoff run``.
   * - R25
     - A target just above a band's top is kept in that band, since f(0.6 V) lies near each
       band's top on the transistors.
     - high
     - Each band is counted at CTRL 0.2 and 1.0 V, sums compared.
     - ctrl bench on the transistors' curves, 40 and 100 MHz.
   * - R26
     - pn_spread takes the trimmed band's pushing for all 16 bands, so it leaves out the
       tail's FM change between bands.
     - medium
     - The README and datasheet say so beside the figure.
     - None: documents only.
