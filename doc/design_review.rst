Design review table
===================

The block is rxfe: two self-biased inverter LNTAs on RFIN, four passive mixer switches fed dc-coupled, and four common-gate TIAs with C1 and CM, biased from one on-block reference. This table keeps one row per finding of the plan's design review (R1 to R12), one per case of its second review (S1 to S5) and one per finding of the review of the revised plan that has been taken up (V1 to V4), one per finding of the review of the layout plan (W1 to W5), one per mutation that survived the tests in the review of the third landing (M1 to M9), with the undecided verdict of that review (U1), one per finding of the review of the out-of-band IIP3 definition (X1 to X5), with the IIP3 at small drive that it measured, and one for the corner crossings (Y1). Each row says what we did and which test, bench or run covers it. Where that comes with a later part, the row says so and signoff/pending holds the item.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The 50 ohm source reaches RFIN through the bondwire at dc, pulls RFIN to 0.1 V and the supply to 3.4 mA.
     - high
     - Every bench feeds RFIN through an ideal 100 pF block and the ideal bondwire inductor. The block holds neither.
     - tests/test_benches.py (dc block, inductor, nothing else on RFIN). The supply bench at every corner.
   * - R2
     - Mixer and TIA common mode at VDD/2 gives 472 ohm switches and leaves the common-gate gate above VDD.
     - high
     - The LNTA current is defined by its pmos, so each LNTA output sits at its nmos VGS, 0.43 V at tt. The common-gate gate comes from a replica stack. `lulgm headroom` runs an operating point at the three corners and nine crossings in both LO phases and holds every stacked device above 50 mV of VDS - Vdsat and every switch below 5 uA. The replica was sized with it, see the note below.
     - `lulgm headroom`. tests/test_headroom.py runs it on the design point at the locked corners, and checks its limits and its worst-case picking.
   * - R3
     - A self-biased inverter fed from VDD draws from 0.13 to 0.92 mA over corners.
     - high
     - Every current is a multiple of a beta-multiplier reference with a start-up branch. Its core runs in weak inversion, so the current is kT/q ln(K) over RS and the gm of the weak-inversion devices tracks 1/RS. The LNTA pmos and the TIA sinks mirror it.
     - The idd row at three corners. The startup bench and its rows startup_low and startup_high at every corner. tests/test_benches.py starts the block from a VDD ramp at tt, and shows the bench reading a copy whose reference diodes leak and whose start-up device is removed.
   * - R4
     - RF across the LNTA output halves 2Rout, and the gain at ss_hot fell to 22 to 25 dB.
     - high
     - RF is its own design variable (lnta.rf). The model names the input-side resistance of Section IV-A R_rfin, apart from the R_out of equation 3, and lnta_output puts RF across the LNTA output.
     - The gain row at three corners. tests/test_model.py (the LNTA output with RF across it, equations 3 and 8).
   * - R5
     - The LNTAs give under 0.2 pF at RFIN, short of the 0.4 to 0.65 pF the match needs.
     - high
     - The first point put CIN on the block. With the LO running the LNTAs alone gave about 0.74 pF (0.89 pF less CIN's 0.15 pF), not under 0.2 pF, so the second point has no CIN (its entry stays at no instances) and narrower LNTA devices, see S4 and the note on the second design point.
     - The s11 bench (benches/s11.sp with benches/post/s11.py) at three corners, and tests/test_s11.py, which reads a known 200 ohm in parallel with 0.5 pF within 0.06 dB of the hand value.
   * - R6
     - Tables without VSB under-predict switch Ron by 2.1 times.
     - medium
     - `lulgm tables` sweeps VSB from 0 to 0.6 V and writes a switch table of on-resistance against node and gate voltage, with the bulk at VSS.
     - tests/test_tables.py holds a point at VSB = 0.45 V and a switch resistance against separate ngspice operating points.
   * - R7
     - C1 and CM were read three ways.
     - medium
     - C1 and CM are separate entries of the design point (tia.c1, tia.cm). The model takes Cd = CM + 2C1 in Z_BB at the IF, with the DC form beside it.
     - tests/test_model.py (Z_BB at the IF with Cd = CM + 2C1, and its DC form).
   * - R8
     - Mismatch is drawn per instance, so layout matching does not lower the sigma.
     - high
     - Each LNTA device, common-gate device and RL is split into equal instances. The design reader refuses an LNTA device or a common-gate device of fewer than two instances and an RL of fewer than four. These least counts follow the 40-sample sigma of 0.113 dB measured with them, see the note on the cost of the conv bench. The sinks (L = 2 um) are single instances, since their length term is 0.1% of L and they reach the I/Q difference only through the common-gate current. The reference's K device is one instance of 16 fingers, since it sets the I and Q currents alike.
     - tests/test_design.py. The iq_mismatch row over 40 samples.
   * - R9
     - trnoise does not repeat under a seed.
     - high
     - The rx bench's sources are ngspice trrandom Gaussian sources under the seed of $SIGNOFF_SEED, or 1 at a corner as in signoff's own header. ngspice takes the first .option seed that it reads, so lulgm.rx writes the seed ahead of the header. The full form runs the same densities as trnoise sources beside them.
     - tests/test_rx.py runs the noise run of the bench twice under one seed and reads the same record, and under another seed a different one. It does not run the gain and two-tone runs twice, which hold no random source.
   * - R10
     - Noise sources sized at baseband carry the 1/f density at RF.
     - high
     - Each source takes its density where it acts. The LNTA devices, RF, RB, RDC and the source resistance take their mean over 2.40 to 2.48 GHz. The switches, the TIA devices and the bias generator take their mean over 1 to 3 MHz.
     - `lulgm noise-check`, run by tests/test_noise_check.py, and the planted fault double_source_density, see the note on the rx bench.
   * - R11
     - The TIA-load fault could pass on a stale extraction.
     - medium
     - The fault cuts all four loads and rebuilds layout and extraction.
     - Pending, lulgm:fault:tia_load_quarter.
   * - R12
     - CI time on two cores.
     - high
     - CI prints the wall and CPU time of each stage (environments, tests, build, sign-off). A conv run on the block as first designed cost 169 CPU-s, and the 43 conv runs of sign-off took most of the 139 CPU-minutes of its stage. The bench now runs 0.55 us at a 5 ps step on 38 MOS instances in place of 0.75 us at 10 ps on 85, for 68 CPU-s a run. The README's CI section gives the two-core run.
     - .ci/run output. The two-core run named in the README.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - kpex writes one device per finger. The extracted lnta_pair held 126 MOS devices for 32 instances, and 30 ns of conv cost twice the schematic's time. The whole block would cost about 500 CPU-s a conv run.
     - high
     - lulgm/pex.py merges the fingers of each kit device, those in one Activ region with the same model, four nets, L and W, into one instance with ng and the junction areas and perimeters summed per net. Shorted dummies are dropped and every capacitor is kept. The extracted lnta_pair of the present point holds 8 MOS devices for 8 instances, against 168 fingers, 56 of them in shorted dummies. 30 ns of conv at 5 ps with it in the block cost 4.3 CPU-s, against 6.6 with the schematic lnta_pair and 17.7 with one device per finger, at 18,217 to 18,528 Newton iterations each (one-off runs of signoff's tt deck of commit f27375e, one after another on one core, not committed).
     - tests/test_pex.py: the merged and unmerged lnta_pair hold each device current within 0.5% (the largest difference was 2e-7), two fingers merge to the kit's own areas for ng = 2, and fingers of other nets, lengths or diffusions stay apart.
   * - V2
     - At 236 CPU-s per simulated microsecond, a 6 us rx record with its settle and tone windows costs about 30 CPU-minutes a corner against 8 budgeted, and the TIA-load fault alone reruns layout, kpex and conv at three corners.
     - high
     - The conv bench, which sets the cost per microsecond of every bench of the block, costs 68 CPU-s a run instead of 169 (see the note on its cost). Levers that bought time with false mismatch (trap, looser tolerances) were left out. The rx bench and the TIA-load fault are not built yet, so their lines are not measured.
     - CI's printed CPU time per stage. The two-core run named in the README.
   * - V3
     - The match constraint used LO-static figures: RFIN read 372 ohm and 0.85 pF with the LO static and 188 ohm and 0.92 pF with it running, and a model fed with the static figures overstates the gain by 3.6 dB.
     - high
     - lulgm/predict.py solves each LNTA's gate, output and RFIN nodes at fLO + IF with the translated mixer load of equation 1 as its output load, the gate and drain capacitances from the tables, CCN, CCP and RF, so the Miller part follows the LNTA gain. The optimiser holds C at most the largest C that a series inductor matches at every condition, and takes the pre-gain from the bench's own network at its bondwire. On the hand point the prediction reads 158 ohm and 0.988 pF against 195 ohm and 0.888 pF by transient, and on designs/zigbee.toml 281 ohm and 0.434 pF against 494 ohm and 0.374 pF (`lulgm run --design` on each, with the code of commit a4dabf4). The predicted resistance runs low and the capacitance high, so the match constraint errs on the safe side, and the pre-gain is predicted 1.2 to 1.9 dB low.
     - tests/test_predict.py holds the node solve to an ngspice ac run of the same network within 0.01%. `lulgm run` prints the predicted R and C beside the transient. The s11 bench, once written, decides.
   * - V4
     - At t = 0 the bench's LO holds LOIP and LOQP low, so .noise at the operating point sees those switches off. An off switch reads about 5e-16 A/rtHz against 1.3e-11 A/rtHz on, which as a series voltage through its own gds is 99 dB too high.
     - high
     - Every switch is sized in its on state, whatever its LO at t = 0. Its isolated copy has its gate at VDD and both channel ends at the mean of their node voltages, with its drain on a zero current source, so .noise reads the open-circuit voltage, which is the series source itself. A switch is found by its gate on an LO port, so renamed devices are found too.
     - tests/test_noise_sources.py sizes a switch whose LO is low at t = 0 beside one whose LO is high and reads the same density. The .noise check compares the switch sources at the LNTA outputs, where they carry 39% of the noise.

Findings of the review of the layout plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Parallel instances of one device share all four nets, so a finger merge by nets alone would fold all instances of an LNTA device into one, signoff would draw its mismatch once, and the sigma would rise while the operating point stayed the same. The risk stays wherever two instances of one net abut and share their diffusion, as a common-centroid row invites.
     - medium
     - The merge joins only the fingers of one Activ region. The generators give every MOS instance its own PCell and Activ region and share no diffusion between instances, and dummies have every terminal on VSS, so the merge drops them (resistor dummies too, since pex.py now drops any device whose terminals are all one net).
     - tests/test_pex.py: the extracted lnta_pair and baseband hold the schematic's instance count in every device group after the merge (lnta_pair MN1, MP1, MN2, MP2 2 each and RF 1 a path, baseband MS 4, MCG 8, MB 4, RL 16), and a shorted rppd dummy is dropped. tests/test_baseband_layout.py counts one Activ region with gates for each MOS.
   * - W2
     - NF was only the objective, while the model read NF 3.4 to 3.9 dB low and IIP3 5 to 11 dB high on points that the optimiser chose itself, so a point predicted at 8.5 dB would simulate near 12 dB and a specification whose NF row cannot be met was written out as a design. `lulgm run` simulated at tt, printed no verdict and set its figures beside the predicted worst corner, so a design reading 27.5 dB at tt could print as met while ss_hot read about 25 dB.
     - high
     - NF is a constraint of the optimiser at its worst condition as well as its objective, with the tool's margin of 1.5 dB, at most half the limit, so that no target passes zero. An out-of-reach message names the binding row's limit, the margin and the target. `lulgm run` ends with a verdict per row of the specification taken from ngspice at tt, with the prediction at tt beside it and the predicted worst with its condition in a column of its own, says that the verdict rests on tt alone, writes the table to verdict.txt and exits with code 3 where a binding row is missed. Its benches run at the specification's own LO and IF.
     - tests/test_optimise.py (the nf constraint at its worst corner, a specification with an nf row of 1 dB ending out of reach on nf, margins just past half the limit). tests/test_cli.py (a verdict at and just past each limit, the predicted worst in both orders, a row without an ngspice figure). The `lulgm run` runs on specs/zigbee.toml and specs/channel_2420.toml named in the README (The verdict).

   * - W3
     - Rings of dummy units around the CM and C1 arrays would add 62 units, 171 in all, about 83,000 um2 before routing and past the 80,000 um2 stretch row. The area table also set lnta_pair and the switches under the arrays, where the RF nodes would run under C1 and CM plates.
     - medium
     - The arrays carry no dummy units. The buses of each row run on Metal4 under its own plates, and each top plate reaches its bus through TopVia1 and a Metal5 riser in the gap beside it, so a row needs only the 3.3 um band of its TopVia1 islands. The RF and decoupling row covers lnta_pair, and a 12 um band above it leaves the switches and their LO tracks under no plate. C1 and CM cover the rest of the baseband row and the bias. The optimiser's area model counts the units of each array as the layout packs them.
     - signoff's area figure for rxfe, 72,069 um2 (a whole sign-off run on commit 5e7ef2f, the stretch row met). tests/test_rxfe_layout.py holds the area under 80,000 um2 and lnta_pair and the switches below the first C1 plate, and the layout generator refuses a baseband row whose switches would reach under the first C1 plate. The area model, predict.area_um2, reads its grids and pitches from lulgm/layout/packing.py as the generators do and gives 72,076 um2 for the signed-off point. tests/test_area.py draws rxfe and holds the model within 10% of it at that point and at one with wider C1 and CM arrays, and checks one hand calculation.
   * - W4
     - One tt sweep cannot set the IIP3 drive for ss_hot: the common-gate device has about half the swing there, and the sweep of the second point at tt rose 4.33 dB per dB from -32 to -24 dBm, so the CI drive of -30 dBm sat 2 dB below where the blockers compress the TIA output, and the figure taken there was not a clean third-order intercept.
     - medium
     - `make rx-sweep` sweeps the drive from -44 to -24 dBm at tt, ss_hot and ff_cold. The TIA output compresses where the 10 MHz blocker at the output falls 1 dB below its small-signal line, and the slope and the sweep's intercept are read 6 dB below that. The sweep of the signed-off point (code of commit faae7da) found compression at -26 dBm at all three corners, so the CI drive moved from -30 to -34 dBm, 8 dB below it. The sweep fails unless the slope lies within 2.7 to 3.3 dB/dB there, the CI drive lies in that region and the intercept at the CI drive lies within 1 dB of the sweep's. ff_cold's slope of 2.75 dB/dB lies near the lower edge. The review of the out-of-band IIP3 definition replaced this rule by the small-signal intercept and a compression found from the product's local slope (rows X1 to X5 below).
     - Replaced by the tests and runs of rows X1 to X5.
   * - W5
     - lnta_pair's n-well was tapped on two sides, which forms no loop, so a rule that wants a closed n+ ring failed a good cell. A p+ ring without contacts, or whose Metal1 never reaches VSS, forms a loop and passes a rule that looks at diffusion alone, and LVS treats ptap1 as a wire. A fault whose build runs the rule fails its own build, which signoff counts as a crash.
     - medium
     - lnta_pair's pmos row sits in a closed ring of ntap1 pieces with Metal1 on VDD. The rule, lulgm/layout/guard_ring.py, counts a ring only with diffusion closed around the gates, a contact at least every 1 um along the whole loop, a Metal1 loop over it and that Metal1 on VSS or VDD by a connectivity extraction of the metals with the cell's labels. `make build` runs it on every drawn cell. The planted gap remakes only baseband's layout and runs the rule as the fault's command.
     - tests/test_guard_ring.py (both drawn cells pass; a diffusion gap, no contacts, a contact gap of 1.01 um, a Metal1 break, Metal1 on another net or none, a device 0.1 um outside, a pmos without an n+ ring, a missing, garbled or empty GDS and one without tap layers fail). The fault guard_ring_gap in signoff's fault group.


Mutation survivors and the verdict, review of the third landing
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - `lulgm run` returned 0 where verdict.txt said MISSED, and command_run had no test.
     - high
     - The verdict table, verdict.txt and the exit code come from one function, cli.conclude, which command_run calls with the ngspice figures.
     - tests/test_cli.py: a missed binding row exits 3, a missed stretch row alone exits 0, an rx failure exits 2 after the verdict, each on recorded figures.
   * - M2
     - The verdict's IIP3 taken from iip3_i_dbm in place of iip3_oob_dbm read a Q channel 3 dB lower as met.
     - high
     - cli.simulated_rows builds each row's ngspice figure from the bench figures, the IIP3 from iip3_oob_dbm, the lower of I and Q.
     - tests/test_cli.py: I and in turn Q at -13 dBm with the other at -9 dBm, each read as a miss of 1 dBm.
   * - M3
     - The IIP3 sweep run with drive=None skipped the check of the intercept at the CI drive without a word.
     - medium
     - No change to the code.
     - tests/test_rx.py: a sweep whose product at the CI drive alone is 2.5 dB low, refused because its intercept lies 1.25 dB from the sweep's.
   * - M4
     - optimise.run keeping the higher-NF of the SLSQP and TPE candidates wrote the worse point.
     - high
     - No change to the code.
     - tests/test_optimise.py: candidates of 5 and 6 dB in both orders, the 5 dB one kept.
   * - M5
     - A feasibility test of a margin above zero refused a point exactly at its target.
     - low
     - No change to the code.
     - tests/test_optimise.py: a gain at 29 dB against its 29 dB target and a current at its 1.25 mA target are feasible, 28.999 dB is not.
   * - M6
     - The sweep's intercept averaged over the compressed drives too. The tests' memoryless cubic gives the same intercept at every drive, so none saw it.
     - medium
     - No change to the code.
     - tests/test_rxpost.py: a cubic with a fifth-order term whose product leaves the cube above a knee. The sweep reads the cube's intercept within 0.15 dB, where a mean over every drive reads it more than 1 dB low.
   * - M7
     - fLO required strictly inside the band when a plan is read: a specification with fLO on a band edge wrote a plan that then failed to load.
     - low
     - No change to the code.
     - tests/test_plan.py: plans at 2.40 and 2.48 GHz, on the edges of a 2.40 to 2.48 GHz band, written and read back.
   * - M8
     - range(1, LO_PERIODS_SEARCH) refused a specification that needs eight IF periods for whole LO periods.
     - low
     - No change to the code.
     - tests/test_plan.py: 2.44025 GHz over 2 MHz needs eight IF periods, and a whole plan at 2.441 GHz over 1.6 MHz has a 5 us conv record.
   * - M9
     - The sweep's slope fitted over every drive was caught only because a test matched a printed figure to two decimals.
     - medium
     - No change to the code.
     - tests/test_rxpost.py: the case of M6 reads the slope 3.0 within 0.05 below the knee, where a fit over every drive reads above 3.3.
   * - U1
     - `lulgm run` on a point sized for a specification with a 9 dB NF row printed 8.22 +- 1.76 dB as met, though the error bar spans the limit.
     - medium
     - A figure within its one-sigma error of the limit, on either side, reads undecided, never met or missed. A binding row undecided ends `lulgm run` with exit code 4 after any miss (3) and rx failure (2). The undecided line names the count of noise records, `lulgm run --records N`, that takes the error under the figure's distance from its limit, or says that none decides a figure on its limit.
     - tests/test_cli.py: NF 1 dB from the limit on either side undecided and 1.01 dB away met or missed, a stretch row undecided, 9.3 +- 1.76 dB against 10 dB naming nine records by a hand calculation in the test, a miss outranking an undecided row.

Findings of the review of the out-of-band IIP3 definition
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - At ff_cold the lower of I and Q moved 0.35 dB over each 6 dB from -38 to -50 dBm, while I and Q parted by 0.88 dB at -50 dBm. A 20 dB step check passed a drive already at the floor, so the convergence rule never decided.
     - high
     - Each drive's error is the worst of three estimates, the intercept's move on halving the step, I against Q and one window against the other. Each channel converges on its own, over 0.3 dB in 6 dB. A drive whose error passes 0.15 dB before its channel converges marks the floor and leaves the figure undecided, as does the lowest drive, -60 dBm, without convergence. The window estimate found a floor that the step check cannot see: the LO's P and N edges parted by rounding after 0.95 us, and the 1 fs steps between them left a step of a few uV on the outputs, which halving the step did not move. The rx decks now merge breakpoints closer than 0.1 ps.
     - tests/test_rxpost.py (the error the worst of its three estimates, each in turn; a floor that comes first, and one in either channel; the lowest drive without convergence; channels apart above compression not read as a floor). tests/test_rx.py (a sweep at the floor exits undecided with its best reading). tests/test_benches.py (the LO sources alone take no step under 0.1 ps with the rx decks' option line, and 1 fs steps without it). `lulgm rx --sweep` at three corners, README (The IIP3 at small drive).
   * - X2
     - An error 20 dB under the product moves the intercept by about 0.4 dB, so with the convergence threshold still to come a CI figure 1.06 dB from the truth could pass a 0.5 dB agreement.
     - high
     - The error is bounded in intercept dB, 0.15 dB, about 30 dB under the product, and the agreement counts it: the CI figure's distance from the intercept plus the intercept's error is at most 0.5 dB, in I, in Q and in the lower.
     - tests/test_rxpost.py (the agreement just past 0.5 dB with the error counted, in each channel and either sense). The sweeps at ss_hot and ff_cold, errors 0.09 and 0.14 dB.
   * - X3
     - At ff_cold and -44 dBm I read -12.17 dBm at 5 ps and -11.72 at 2.5 ps. Halving the step at the lowest drive alone let a 0.45 dB step error pass as convergence.
     - medium
     - The sweep runs at the plan's two-tone step, 2.5 ps, and every drive of each converged span runs again at 1.25 ps, with its own gain run.
     - tests/test_rx.py (each deck's step and record, the span again at half the step). tests/test_rxpost.py (a drive read only at half the step is refused).
   * - X4
     - A CI figure within 0.5 dB of the intercept needs a finer step, and the budget named no room for it.
     - medium
     - Measured before choosing. On the mended point the CI form from 50 ns at 2.5 ps agreed within 0.06 dB from -38 to -42 dBm where 5 ps read up to 0.32 dB low, and a window from 0.3 us read the intercept at -40 dBm 0.2 to 0.8 dB lower than one from 50 ns. The CI form is -44 dBm from 0.3 to 0.8 us at 2.5 ps. It lies 0.20 and 0.19 dB from the intercept at ss_hot and ff_cold, error counted. It costs 6.5 CPU-minutes more over three corners, and the two-core run of commit ab00de9 ended 22 s past 60 minutes. The lever is the quiet run, 6.5 CPU-minutes, whose window check a test on the committed decks could take over. It is not pulled yet.
     - The sweeps and one-off CI-form runs, README (The IIP3 at small drive). The two-core `.ci/run` in the README (CI), and lulgm:ci:two_cores on signoff/pending.
   * - X5
     - A 1 dB fall of the blocker marked compression at -26 dBm at every corner while ss_hot's slope read 3.15 dB per dB at -32 dBm, so a lower compression would pass unseen.
     - medium
     - Compression is the lowest drive of the run from -24 dBm down whose product's local slope leaves 3 +- 0.1 dB per dB or whose blocker lies 0.1 dB below its line, filled in on a 1 dB grid. The CI drive lies 6 dB below it at every corner. The mended point compresses at -33 dBm at ss_hot and -38 dBm at ff_cold, hence the CI drive of -44 dBm.
     - tests/test_rxpost.py (the slope just inside and just past its band in either channel, the blocker's fall just past 0.1 dB in either channel, the 1 dB fill). tests/test_rx.py (a CI drive 5 dB under compression refused after the figures print).
   * - IIP3
     - The small-signal intercept at ff_cold was about -11.6 dBm, 0.4 dB from the -12 dBm row, where the CI figure read it about 1 dB high.
     - high
     - The product grows most in the common-gate TIA. C1 went from 10 to 20 units a channel and CM from 20 to 15 units a node, the same 100 units. The sweep reads -9.41 +- 0.14 dBm at ff_cold and -7.54 +- 0.09 dBm at ss_hot. At tt the step's floor comes before any clean drive, so the sweep does not decide it, and runs at 1.25 ps read -4.4 to -4.9 dBm from -40 to -48 dBm. The baseband cell holds none of the capacitors, so its layout did not change.
     - `lulgm rx --sweep` at three corners, README (The IIP3 at small drive). signoff/pending, lulgm:iip3:small_drive, for tt.

Findings at the corner crossings
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - The extracted rxfe fails iip3 and iq_mismatch at ss, -40 C, 1.14 V with wcs passives, a crossing that no sign-off corner reaches.
     - high
     - Not mended yet.
     - signoff/pending, lulgm:study:crossings.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Row
     - Case
     - What we ran and did
     - Covered by
   * - S1
     - No bench powers the block up, so a reference stuck at zero current could pass every row.
     - The startup bench ramps VDD from 0 V in 1 us and in 100 us with every node discharged, and compares the supply current and the TIA output drop with the operating point. The weak-inversion core started at tt even without its start-up device. A copy with 1 Mohm leaks across both reference diodes and no start-up device puts the operating point in the zero-current state, and the bench reads ramps that disagree with it. The same copy with the start-up device kept meets both rows (tests/test_benches.py at tt). Fixed.
     - Rows startup_low and startup_high at every corner. tests/test_benches.py. The crossings run outside CI (pending, lulgm:study:crossings).
   * - S2
     - The NF bench cannot put noise sources into the extracted block, so nf would pass on the schematic.
     - The rx bench is a signoff command bench. At each corner lulgm.rx reads $SIGNOFF_NETLIST, writes the block out flat, finds every MOS, rppd and plain resistor, and writes a copy with one source for each into its run folder. A device kind that it does not know, an unreadable netlist, a noisy device left without its one source in the written copy, or an ngspice error ends the run with exit code 1. rxfe has no layout yet, so the bench has run on the schematic only.
     - tests/test_noise_sources.py and tests/test_rx.py, one of them on an extracted-style copy whose devices are renumbered and whose lnta_pair comes first with parasitic capacitors. Pending, lulgm:noise:extracted_sources, until the bench runs on the extracted rxfe.
   * - S3
     - The 6 us record has 0.9 dB of error, so a true NF near 10.8 dB can pass.
     - The CI record is set by the CI budget and its error is printed beside the figure. The nf row stays pending until the 60 us form on the extracted netlist, plus twice its error, is at most 10 dB at every corner, after each design change. `make rx-full` runs that form at tt on the schematic, see the note on the rx bench.
     - Pending, lulgm:noise:nf_margin.
   * - S4
     - An LNTA wide enough for a series header is too large for the input match.
     - The headroom probe holds, and we dropped the header. The pmos gate is ac-coupled to RFIN and biased through an rppd from a mirror, so the pmos sets the current. With the LO running the first point showed 0.86 to 0.91 pF at RFIN, above the 0.65 pF that any match allows, and S11 of -4.8 dB at tt. The second point removes CIN, takes the LNTA nmos from 80 to 64 um and the pmos from 60 to 40 um an instance at the same current, and tunes the bondwire to 7.0 nH. RFIN then shows 0.54 to 0.61 pF with the LO running and S11 stays below -8.7 dB from 2.404 to 2.480 GHz at the three corners. The optimiser's match constraint, fed the model's prediction, reads the point 0.16 pF over at ff_cold, since the prediction put C 0.09 to 0.10 pF high and R 32 to 37 ohm low on each of the four points tried. The same condition on the transient's R and C holds at ss_hot and misses by 0.03 and 0.08 pF at tt and ff_cold, where R/(1 + (wRC)^2) comes to about 46 and 40 ohm in place of 50. A match that close still reads S11 below -8 dB, so the s11 bench decided. See the note on the second design point.
     - The s11 stretch row at three corners. `lulgm run` prints the predicted R and C beside the transient's at each corner.
   * - S5
     - The conv bench measures before the LO start-up offset has decayed.
     - The conv post script fits an offset and a decaying exponential beside the tone, with the time constant searched. A synthetic record with 75 mV decaying in 80 ns beside an 11 mV tone reads within 0.02 dB. Fixed.
     - tests/test_post_conv.py. The settle comparison below.

Notes on the first design point
-------------------------------

RFIN admittance
   `lulgm rfin` drives the block through the conv bench's own source, dc block, bondwire and LO, records V(RFIN) and the current into RFIN, and takes both at fLO + 2 MHz by a Fourier sum over the bench's 0.5 us window. With the LO running these are the resistance and capacitance that the match sees. With the LO static (one switch of each pair held on) the TIA capacitors short the LNTA outputs at RF, so the LNTA gain, and with it the Miller part and the resistance that RF presents, belong to another circuit. The static figures are therefore not the operating ones. `lulgm rfin` on the netlist of commit f27375e gave:

   ==========  ==================  ==================
   corner      LO running          LO static
   ==========  ==================  ==================
   tt          195 ohm, 0.888 pF   387 ohm, 0.813 pF
   ss_hot      169 ohm, 0.856 pF   277 ohm, 0.846 pF
   ff_cold     214 ohm, 0.909 pF   450 ohm, 0.795 pF
   ==========  ==================  ==================

   One-off ac decks at 2.442 GHz with the LO static (not committed) read 388 ohm and 0.811 pF at tt, beside the transient's 387 ohm and 0.813 pF. With CIN removed they read 0.660 pF, and with the LNTA outputs also held at ac ground by 1 nF, 0.518 pF. Of the static 0.81 pF, 0.15 pF is therefore CIN, 0.52 pF the gate capacitance of the LNTA devices seen through CCN and CCP, and 0.14 pF the Miller part. This note used to put most of it on the Miller capacitance, which was wrong. No match reaches 50 ohm above 0.65 pF at any resistance (lulgm architecture, Input match).

   On tests/cases/rfin_standin.spice, 200 ohm in parallel with 0.5 pF, the same method read 199.96 ohm and 0.501 pF with the LO running and static alike.

I/Q mismatch and the shared gate
   With both nmos gates on RFIN, the 40-sample sigma of iq_mismatch_db came out at 0.43 dB at tt (`signoff run signoff/rxfe.toml` on that netlist, which was never committed). Operating points of the same 40 samples showed why. The two inverters cannot both sit at their own trip point on one gate, so their trip-point mismatch reaches the outputs multiplied by their gain. The I and Q outputs then differed by 8.4 mV (sigma), and the mismatch followed that difference at -0.049 dB/mV through the dc current of the switches into the TIAs. The rest had a sigma of 0.13 dB. Each nmos gate now has its own coupling capacitor CCN and closes its own RF loop, and RDC gives RFIN its dc level. `signoff run signoff/rxfe.toml --only spec` gave a sigma of 0.114 dB on the netlist of commit 3a1c517, and 0.077 dB on that of commit 2a1152d, after the bias changes of the headroom note below.

LO sources
   Pulse sources put eight breakpoints in each LO period, and ngspice cuts its step after each one. These are one-off runs of benches/conv.sp at tt with its LO sources and step limit changed for the comparison, not committed. A 50 ns run on the shared-gate netlist took 17,748 time points with pulse sources and 4,257 with the same trapezoids computed from the time variable. With no breakpoints the edges fall between time points, so the step limit decides the accuracy. On the netlist of commit 3a1c517 without mismatch, the I and Q gains read 29.94 and 29.92 dB with pulse sources, 29.91 and 29.86 dB with a 20 ps step limit, 30.12 and 30.13 dB with 10 ps, and 30.17 and 30.16 dB with 5 ps. A run took 152 s against 253 s with pulse sources, with eight runs sharing the cores. The bench used 10 ps until the note on its cost below, and uses 5 ps since.

   Since commit 826643d the rx decks and the IIP3 sweep take pulse sources again. The trapezoid's error is not periodic. In a quiet run of a point at a 1 MHz IF it held 125% of the source's own output density in a bin at 5 ps, where pulse sources left 0.000001%. At the 5 ps step that conv has taken since, pulse sources cost it 4 to 10% more CPU, not the 1.7 times above. conv, s11 and supply keep the trapezoid, and lulgm's README (LO sources) gives the runs that chose each form.

Offset decay in conv
   Sample 17 of the 40 in the spec run on the netlist of commit 3a1c517 (the largest mismatch of that run) was run again from signoff's own deck with a 1.5 us record. Measured after 0.25 us it gave 29.738 and 29.996 dB, and after 1 us 29.715 and 30.001 dB. The two windows agree within 0.03 dB, which is the size of the window-to-window spread of the bench itself at a 10 ps step.

   The bench now settles for 50 ns only. The post script searches the decay time on a grid and then refines it, because with 40 mV of offset left at the window's start a grid point beside the true time constant read the gain 0.16 dB low in the synthetic test. The synthetic test puts the window's start 50 ns into a 75 mV offset decaying in 80 ns.

Cost of the conv bench
   One conv run at tt on the netlist of commit ee58d6e cost 169 to 184 CPU-s, and signoff runs 43 of them. These are one-off runs of signoff's own tt deck of that commit (run.sp and cells.spice as signoff wrote them) with the change named, one ngspice each, not committed. CPU time on this machine moved by up to 30% from hour to hour, so runs that are compared here ran at the same time, one to a core, and the Newton iteration count is given beside the time.

   ngspice's rusage put 91% of a run in device evaluation (21.2 s of 23.3 s for 0.1 us). The cost followed the MOS count and nothing else that we tried:

   ==================================================  ====  ========  =================
   0.1 us at a 10 ps limit                             MOS   CPU-s     Newton iterations
   ==================================================  ====  ========  =================
   as committed                                        85    23.0      54,564
   LNTA and TIA instances halved, same total widths    53    16.7      54,800
   one instance per LNTA, TIA and K device             30    9.4       55,097
   C1 and CM in 40 um units, 74 to 26 cap_cmim         85    24.1      54,317
   each RL as one rppd, 16 to 4                        85    22.4      54,537
   ==================================================  ====  ========  =================

   That is about 4.5 us per MOS instance per Newton iteration. The step limit sets the iterations: 54,564 per 0.1 us at 10 ps, 57,037 at 7 ps, 60,859 at 5 ps and 68,525 at 4 ps, with 5,465, 4,572, 2,970 and 2,073 rejected steps. The rejections do not come from the LO corners. With the corners rounded inside the bottom and top 10% of each edge (the 50% points and the 10 to 90% time kept), a 10 ps run took 55,545 iterations and 5,633 rejections, so that form was not adopted.

   The step limit also sets the I/Q error. With no mismatch drawn, 1.25 us records read the figures below through the present post script, over 0.5 us windows that start at 0.02, 0.05, 0.1, 0.15, 0.25, 0.5 and 0.75 us. At 10 ps the outputs also carried the odd harmonics of the IF (6, 10 and 14 MHz at 44 to 46 dB below the tone), which a periodically switched linear block driven by one tone at fLO + 2 MHz cannot make. They are the time discretisation.

   ====================  ==================  ==================
   netlist and step      gain_db             iq_mismatch_db
   ====================  ==================  ==================
   ee58d6e, 10 ps        31.515 to 31.532    -0.059 to +0.010
   ee58d6e, 7 ps         31.540 to 31.549    -0.015 to +0.010
   ee58d6e, 5 ps         31.574 to 31.584    -0.014 to +0.010
   f27375e, 5 ps         32.207 to 32.215    -0.012 to +0.009
   f27375e, 2.5 ps       32.237 to 32.239    -0.002 to +0.000
   ====================  ==================  ==================

   The committed 10 ps bench read -0.017 dB with its 0.25 us settle, inside 0.02 dB by chance of the window. We therefore took the step down to 5 ps, for 12% more iterations, and the record down to 50 ns of settle and one IF period, 0.55 us in place of 0.75 us. On the netlist of commit f27375e the bench reads 32.214 dB and -0.003 dB at tt, 0.007 dB above the 5 ps reference's 0.25 us window and 0.025 dB below the 2.5 ps figure.

   The rest came from the instance counts, each checked by a 40-sample sigma (`signoff sim signoff/rxfe.toml conv --corner tt --schematic`, which runs the same samples as the spec row). The sinks (L = 2 um) and the reference's K device became single instances in both points below. Points A and B ran at the same time, four runs each.

   ========================  ===========  =============  ====  ============  ==============
   point                     LNTA device  common gate    MOS   sigma, dB     CPU-s a run
   ========================  ===========  =============  ====  ============  ==============
   ee58d6e, 10 ps, 0.75 us   8            4              85    0.0775        176
   A, 5 ps, 0.55 us          4            2              46    0.0848        91
   B, 5 ps, 0.55 us          2            2              38    0.113         78
   ========================  ===========  =============  ====  ============  ==============

   We took B. Its sigma stays inside the 0.14 dB mismatch budget. Read as a sum of variances whose LNTA part falls as one over the instance count, A and B put about 0.106 dB of B's sigma on the LNTAs and 0.040 dB on the rest, so the LNTAs now use a little more than their 0.10 dB share while the TIAs, switches and capacitors use much less than theirs. Side by side on one core, the deck of commit ee58d6e took 169.1 CPU-s and 409,940 iterations and that of commit f27375e 67.7 CPU-s and 336,713 iterations.

   The tt gain rose from 31.52 to 32.21 dB, of which the step accounts for about 0.05 dB. The pmos fingers went from three per instance (drains on the outer diffusions) to an even count (drains inside), which takes the pmos drain junction at each LNTA output from 28.8 to 22.8 pm2 and from 172 to 129 um of perimeter. We did not split the rise further.

   Not taken: the trapezoidal method and looser reltol or trtol, which read 0.07 to 0.21 dB of I/Q mismatch with none drawn (the runs listed in lulgm architecture, CI and its budget), a shorter window than one IF period, and fewer samples or corners, which the rows fix.

Headroom
   `lulgm headroom` on netlist/rxfe.spice gave the least VDS - Vdsat below, over the three locked corners and the nine crossings (ss -40 C 1.14 V, ff 85 C at 1.14 V and 1.2 V, ss_hot with bcs passives, ff_cold with wcs passives, sf and fs at -40 C and 85 C at 1.14 V), each in both static LO phases. The first version of the bias failed both rules. The replica feed sat 35 mV below saturation at ss_hot with bcs passives, and the switches carried 6 to 11 uA. We moved the reference core into weak inversion, widened and shortened the pmos mirrors, doubled the common-gate width, and sized the replica common-gate device by a sweep of its width against the worst switch current.

   ==================  ==============  ================
   device              least margin    where
   ==================  ==============  ================
   common gate         61 mV           ss_hot_bcs
   replica feed        86 mV           ss_cold_low
   sink                99 mV           ff_hot_low
   LNTA bias feed      355 mV          ss_hot_bcs
   LNTA pmos source    510 mV          ss_hot_bcs
   switch dc current   2.98 uA         sf_cold, sf_hot
   ==================  ==============  ================

The rx bench
   lulgm.rx sizes one source for each of the 60 noisy devices of the hand point (56 currents, 4 switch voltages) and one for the source resistance. Sizing took under 1.1 CPU-s a corner. These findings set its form, each from one-off decks of the hand point at tt, not committed:

   - A trrandom current source drew its first two values and then held them, once any trrandom voltage source shared the run (ngspice 45, with or without gear). Each current is therefore a trrandom voltage into a unit transconductance, and tests/test_noise_sources.py holds both forms to a sigma of 1 within 6% over 2,000 draws.
   - Sources with two sample times (10 ps and 1 ns, or 2^-37 and 2^-28 s) put pairs of breakpoints a rounding error apart. One deck stopped with a time step too small, and another took 231,781 Newton iterations over 30 ns against 38,725 with one sample time for all. Every source now takes 10 ps.
   - With every source at 10 ps, 30 ns of the noise run took 38,725 iterations against 18,180 without sources, so a noise run costs about 2.1 times a run without noise.
   - ngspice takes the first `.option seed` that it reads, so the seed goes ahead of signoff's header.
   - The LO start-up of the hand point decays with about 12 ns. In the tt gain record it leaves under 1e-18 V^2/Hz in the 1 to 3 MHz bins from 0.1 us on, against about 2.5e-15 of noise, so the noise record has only its mean removed. A fitted exponential moved those bins more than the start-up itself did (about 2e-19 against 5e-20 V^2/Hz in I from 0.1 us), and on synthetic records a reference with its fitted tones taken out carried the tone-fit error into the noise bins.

   The check with each switch as its on-resistance (about 101 ohm at tt), `lulgm noise-check` with the code of commit f2e02af, gave transient over .noise of -0.09 dB at the LNTA outputs from 1.94 to 2.94 GHz and -0.08 dB at the baseband outputs over 1 to 3 MHz, each over 702 bins with a one-sigma error of 0.16 dB, for 83 and 70 CPU-s. Its baseband run holds the TIA and bias sources only, each held 5 ns rather than 10 ps, so that a 175 us record stays that cheap, and its .noise takes the on-resistances as noiseless. An earlier run whose .noise still held their noise read -0.34 dB there. The RF run holds every source exactly as the bench writes it.

   An ac run of each RF source and switch into the LTI circuit at 2.44 GHz put the noise at OUTI as follows: the source resistance 27%, each I switch 19.5%, each of the two LNTA pmos instances 7.5%, each nmos 5.4%, RF1 5.5%. Their sum came within 0.08 dB of .noise. The planted fault double_source_density doubles the source resistance's density, which moves the RF comparison by about 1 dB, and the check fails on it in signoff's fault group.

   `.ci/run` at commit f2e02af, on the schematic:

   ========  =========  ===========  ============  =======
   corner    nf_dsb_db  nf_error_db  iip3_oob_dbm  sfdr_db
   ========  =========  ===========  ============  =======
   tt        5.67       1.76         -8.46         60.6
   ss_hot    7.55       1.76         -10.00        58.3
   ff_cold   4.07       1.76         -10.82        60.1
   ========  =========  ===========  ============  =======

   The CI window runs from 0.1 to 1.05 us, which leaves two bins a channel in 1 to 3 MHz, hence the 1.76 dB. The gain run at 2 MHz read 32.21, 30.01 and 33.96 dB, within 0.03 dB of the conv bench.

   The full form, `make rx-full`'s two commands run side by side at commit ad5b1bf on the first design point at tt: ten 6 us noise records under ten seeds, 260 bins in all.

   ===================  =========  ===========  ============  =======
   sources              nf_dsb_db  nf_error_db  iip3_oob_dbm  sfdr_db
   ===================  =========  ===========  ============  =======
   trrandom             6.56       0.27         -8.46         60.0
   trnoise              6.44       0.27         -8.46         60.1
   ===================  =========  ===========  ============  =======

   The two source forms agree within 0.13 dB, and the CI record's 5.67 dB lies 0.9 dB below, inside its own 1.76 dB. Each noise record took about 1,600 to 1,700 CPU-s. settled() refused both forms: over 6 us the gain run's fitted tones leave slow sidebands in the bins beside 1, 2 and 3 MHz, which the noise run, having no tones, does not carry. The figures above were read from the same records with that check left out, and signoff/pending lists it. The IIP3 sweep read the 2 MHz product at -57.8, -50.9, -40.4, -31.3 and -25.8 dB(V) for tones of -32 to -24 dBm, a slope of 4.2 dB/dB, which the slope check refuses. The figure at -30 dBm is therefore not yet a clean third-order intercept, and signoff/pending lists that too. A first attempt at the full form ran out of memory with every vector saved, 4.3 GB a run, so the rx runs now save the baseband outputs only.

The start-up check
   The first form of the check read the start-up from the gain run with its fitted tones taken out, against the mean of the noise record's own bins. CI at commit b767b7f refused ss_hot at 2.3%, and the same records read with windows opening later were refused at ff_cold and passed at ss_hot by turns. One-off runs of the noise deck with neither noise nor tones, on the second point at the three corners with the code of b767b7f, gave the start-up's highest bin against the source's own output density:

   ========  ======================  ======================
   corner    window from 0.10 us     window from 0.15 us
   ========  ======================  ======================
   tt        0.026%                  0.0026%
   ss_hot    4.6%                    0.045%
   ff_cold   0.010%                  0.0006%
   ========  ======================  ======================

   ss_hot had therefore not settled at 0.1 us, and the fitted tones had made the check's reading unreliable at every corner. The bench now adds this quiet run, reads the start-up from it against the source's own density, which the gain gives and which lies below the total noise, and opens a 0.7 us window at 0.15 us. That window holds the same two bins a channel as the 0.95 us one. With the quiet run taken out of the gain and two-tone records, the gains moved by under 0.001 dB and IIP3 by under 0.002 dB, so those fits read the records as they are. A gain window of 0.5 us instead of 1 us moved the 1 MHz gain by up to 3 dB, so the gain run keeps its length. The quiet run took 104 to 119 CPU-s a corner. `.ci/run` at commit 4ebb901 on two cores passed the check at all three corners, and its rx runs took 28.1 CPU-minutes against the budget's 24.

The full form on the second point
   `lulgm rx` with the arguments of `make rx-full`, both source forms side by side with three jobs each, ran at tt on the schematic of the second point with the code of commit 4ebb901. The trrandom command stopped at the slope check before printing, as that code did, so its figures were read from the same records by rxpost.figures, which is what commit 9f6fae4's command prints ahead of its slope check.

   ===================  =========  ===========  ============  =======
   sources              nf_dsb_db  nf_error_db  iip3_oob_dbm  sfdr_db
   ===================  =========  ===========  ============  =======
   trrandom             5.71       0.27         -7.75         61.0
   trnoise              6.38       0.27         -7.75         60.6
   ===================  =========  ===========  ============  =======

   The start-up check passed for both. The two forms differ by 0.67 dB, 1.8 times the error of their difference, and the CI record's 5.40 dB lies inside its own 1.76 dB of both. Each 6.15 us noise record took 1,670 to 1,980 CPU-s and the quiet run 837 CPU-s.

   The same command with trrandom sources and ten records ran at ss_hot with the code of commit 24eaefa. It read 7.71 +- 0.27 dB, IIP3 -10.31 dBm and SFDR 58.0 dB, with each noise record taking 1,860 to 1,950 CPU-s. The CI record there read 6.26 dB, 0.8 of its own error below. Twice the error on the 7.71 dB leaves 1.76 dB to the nf row's 10 dB on the schematic.

   The IIP3 sweep read the 2 MHz product in I at -59.0, -50.9, -39.3, -30.8 and -25.6 dB(V) for tones of -32 to -24 dBm, a slope of 4.33 dB/dB in I and 4.34 in Q, which the check refuses. The 10 MHz tone at the output read -12.1 dB(V) at -32 dBm and grew by 1.9, 1.8, 1.4 and 1.1 dB over the four 2 dB steps. The baseband filter takes only 3.7 dB from it against the 2 MHz gain, so the TIA output is already swinging a quarter of a volt at -32 dBm and compresses from -28 dBm on. The product then grows faster than the cube of the tone level, and the figure at -30 dBm is not yet a clean third-order intercept.

Second design point
   The first point could not be matched, so the second point (designs/rxfe.toml) changes the LNTA and the baseband. Each step below ran on the schematic, `lulgm headroom`, `lulgm rfin` and the s11 bench on copies of the project, not committed.

   - CIN removed and the LNTA nmos and pmos taken to 0.65 and 0.67 of their widths, with the LNTA mirror's diode and replica scaled to hold the current and the replica's density: RFIN read 227 ohm and 0.53 pF at tt with the LO running, but the higher LNTA output left the common-gate devices 13 mV of headroom at ss_hot_bcs.
   - nmos at 0.8 instead: 219 ohm and 0.58 pF, and 44 mV. RL units of 13.5 um in place of 14 brought the worst common-gate margin to 60 mV and the worst switch current to 2.5 uA.
   - Bondwire from 5.6 to 7.5 nH: the tone at 2.404 GHz sets the worst S11, since the translated baseband impedance 40 MHz from the LO differs from that at 2 MHz. 7.0 nH gave the best worst case at ff_cold.
   - That point met gain, nf, idd, startup and a 40-sample I/Q sigma of 0.103 dB (`signoff sim` on the copy), but read IIP3 of -12.7 dBm at ss_hot. C1 of 10 units or CM of 20 each gave about 0.8 dB. Both together read -10.3, -7.8 and -10.0 dBm at ss_hot, tt and ff_cold (conv gain and the two-tone deck), and S11 of -16.0, -11.7 and -8.8 dB at the three corners.

   `lulgm run --design designs/rxfe.toml --no-rx` on the committed point, code of commit 87cce7c:

   ========  ===================  ===================
   corner    predicted R, C       transient R, C
   ========  ===================  ===================
   tt        187 ohm, 0.669 pF    220 ohm, 0.577 pF
   ss_hot    176 ohm, 0.616 pF    194 ohm, 0.542 pF
   ff_cold   198 ohm, 0.722 pF    237 ohm, 0.608 pF
   ========  ===================  ===================

   It also read 33.61 dB of gain at tt against 33.99 dB corrected, and predicted a baseband settle time of 68.6 ns against the optimiser's own 40 ns setting and an area of 69,640 um2.
