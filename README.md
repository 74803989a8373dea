# lulgm

lulgm sizes and builds the I/Q receiver front end `rxfe` of the split-LNTA + 50% LO receiver on IHP SG13G2 at 1.2 V. Two self-biased inverter LNTAs share the input RFIN and feed dc-coupled passive mixers and common-gate TIAs with C1 and CM. A front-end specification goes in. Sizes for sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim come out, together with the netlist, the ngspice benches and the layout.

The main job sizes specs/zigbee.toml into a design point, writes its netlist and benches under build/run at the specification's own LO and IF, simulates conv, supply, s11 and rx at tt and the RFIN admittance at each locked corner on the schematic, prints each prediction beside ngspice and ends with a verdict per row of the specification (`--no-rx` leaves out the rx bench, about 10 CPU-minutes). The signed-off block is still built from designs/rxfe.toml, the second hand-chosen point (see Input match).

## Set-up and use

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make run` | sets up .venv, builds the device tables it lacks, and runs the main job on the default specification |
| `make test` | sets up .venv and .venv-kpex and runs the tests |
| `make signoff` | builds the netlist, benches, the layout and extraction of each drawn cell and the guard-ring rule, then runs `signoff run signoff/rxfe.toml` whole |

Once .venv exists, lulgm is `.venv/bin/lulgm` from the repository root. `.venv/bin/lulgm --help` lists its commands, and each command's `--help` gives every option with its default. `make run` is `.venv/bin/lulgm run --spec specs/zigbee.toml`.

| exit code | meaning |
|---|---|
| 0 | done; from `lulgm run`, no binding row missed in ngspice |
| 1 | out of reach: no point meets the specification, or the point as written misses a target |
| 2 | an error: a bad input, a failed ngspice run or measurement |
| 3 | `lulgm run` only: a binding row missed in ngspice at tt |
| 4 | `lulgm run` only: no binding row missed, but one whose ngspice figure lies within its one-sigma error of the limit |

We need these tools on PATH: `signoff` (the sign-off command), ngspice 45, KLayout, Magic and Netgen, pyenv's python3.11 and python3.12, and the IHP SG13G2 kit in the folder that PDK_ROOT names. lulgm and .ci/run stop with a message when PDK_ROOT is unset. The Makefile sets PDK=ihp-sg13g2 for every run and keeps pip's and matplotlib's caches under build/, so an empty HOME serves. Only a last line `SIGNOFF PASS` from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which CI prints.

## CI

`.ci/run` installs what it uses, runs `make test`, `make build` (netlist, benches, the layout, picture and extraction of each drawn cell, and the guard-ring rule) and `make signoff`, and prints signoff/pending. It ends with the wall time and the CPU time (user and system, children included) of each stage, the layout and the extraction of each drawn cell as stages of their own. signoff runs the DRC once over a GDS that holds every drawn cell and LVS cell by cell, and its report gives each check's wall time only, so .ci/run prints those times for drc, lvs and pex with the cells that each covered. signoff and lulgm start as many ngspice runs at once as the cores they may use, so `taskset` or a two-core machine sets both. In the two-core run below, a sample every five seconds over the last 24 minutes of the sign-off stage never found more than two ngspice runs in the CI's folder.

`taskset -c 0,1 .ci/run` on clean clones with an empty HOME, while other runs used the machine's other cores, each ended SIGNOFF OPEN with exit code 0. Commit 826643d had pulse sources in the rx decks, commit 2121dca adds the drawn baseband cell, the guard-ring rule and its planted fault, and commit ab00de9 the mended capacitors and the CI's two-tone run at -44 dBm from 0.3 us at 2.5 ps:

| stage | 826643d, wall s | 826643d, CPU-min | 2121dca, wall s | 2121dca, CPU-min | ab00de9, wall s | ab00de9, CPU-min |
|---|---|---|---|---|---|---|
| environments | 31 | 0.5 | 30 | 0.5 | 41 | 0.7 |
| tests | 230 | 5.5 | 272 | 6.3 | 374 | 8.6 |
| netlist, layout, extraction and the guard-ring rule | 23 | 0.4 | 48 | 0.8 | 57 | 1.0 |
| signoff | 2879 | 93.6 | 2758 | 89.9 | 3150 | 102.9 |
| total | 3163 | 100.0 | 3109 | 97.5 | 3622 | 113.2 |

ab00de9 ended 22 s past the 60 minutes. Its rx bench took 38.6 CPU-minutes at the three corners, 8.4 more than at 826643d, of which the two-tone runs at 2.5 ps from 0.3 us make 6.5 (185 to 211 CPU-s a corner against 71 to 77). The tests took 2.3 CPU-minutes more than at 2121dca, while the full suite and two layout runs shared the machine's other cores, so part of the rise is the load. lulgm:ci:two_cores holds the figure. On the mended schematic its sign-off read gain 31.03 to 35.25 dB, lowest at ss_hot, NF 5.37 to 6.93 dB, highest at ss_hot with an error near 1.8 dB, IIP3 -9.46 dBm at ff_cold to -4.69 dBm at tt, SFDR 60.1 dB at worst, idd 0.889 to 0.917 mA, the worst S11 -9.22 dB, start-up ratios 1.0000 to 1.0004, and a 40-sample I/Q sigma of 0.110 dB. Commit 3ca7d01, which adds the bias and capacitor_arrays cells, ran `.ci/run` on four cores only (`taskset -c 2,3,4,5`, clean clone, empty HOME). It ended SIGNOFF OPEN with exit code 0 in 2300 s and 122.3 CPU-minutes, signoff's DRC over the four cells took 82 s and its LVS and pex checks 1 s each, and the extraction of bias and of capacitor_arrays 12 and 15 CPU-s. Its two-core time is not measured.

The rx bench took 28.2 CPU-minutes at the three corners on bf614ce and 30.2 on 826643d. On 2121dca the layout of each cell took 1 CPU-s, the extraction of lnta_pair and of baseband 22 CPU-s each, and the guard-ring rule on both cells under 1 CPU-s. signoff's DRC over both cells took 75 s of wall time against 73 s over lnta_pair alone at 826643d, LVS 1 s and its pex check 1 s, and the fault group 171 s against 156 s, since the new fault adds a layout build and the rule. The baseband cell and its fault therefore add about 1 CPU-minute, inside the run-to-run spread of the sign-off stage.

Since commit f27375e, whose sign-off stage took 56.1 CPU-minutes, that stage gained the rx bench, the s11 bench and the third planted fault, and the tests gained the rx, sizing and verdict cases.

Commit eec9c7d, the first to extract rxfe and to run every bench on it, ran `taskset -c 0,1 .ci/run` on a clean clone with an empty HOME while a schematic run of `signoff sim` used four other cores. Its spec check ended FAIL only because the pending rows rxfe:spec:nf and rxfe:spec:iip3 had nothing left under them, and the run was stopped in its fault group. The stages it finished:

| stage | wall s | CPU-s |
|---|---|---|
| environments | 48 | 46 |
| tests | 580 | 796 |
| netlist, layout and extraction of the four cells | 160 | 165 |
| layout and extraction of rxfe | 260 | 262 |
| build, the guard-ring rule | 21 | 20 |
| signoff's DRC, LVS and pex checks | 188 | not measured |
| signoff's spec check | 6,064 | not measured |

7,424 s had passed when the spec check ended, past the 120 minutes. The rx bench took 80.6 CPU-minutes at the three corners, twice the 38.6 of ab00de9, and the 40 Monte Carlo conv runs about 40 minutes of wall time. A one-off pair of 60 ns rx gain runs on one core read 17.8 CPU-s on the schematic and 18.4 on the extracted rxfe, so the extracted netlist itself adds about 3%. The rest of the rise came with the load of the other cores and with ss_hot's second noise record. lulgm:ci:two_cores and lulgm:ci:rx_budget hold the figures.

## Sizing

`lulgm size --spec specs/zigbee.toml --out designs/zigbee.toml` (`make size`) turns the specification into a design point. The specification holds the locked rows, fLO, the IF and the supply and temperature range, and lulgm/spec.py refuses a missing or unknown key, a wrong unit or a value out of range, naming the key and the file.

- **Variables.** The paper's: the LNTA gm (with the nmos gm/ID that turns it into a current), RF, Rsw, RTIA, RL, C1, CM and the bondwire. Rsw is the switch's on-resistance at its worst corner.
- **Sizing.** The LNTA and the common-gate device come from the tt table, the switch from the table of its worst corner at the LNTA output voltage. The bias generator's feeds and replicas scale with the new currents, and the instance counts are the design reader's least ones.
- **Prediction.** At each locked corner and crossing, with the currents spread over the corners as an operating point of the hand point's bias generator measured them. The paper's form sits beside a corrected one that solves each LNTA's gate, output and RFIN nodes with CCN, CCP, RF, the device capacitances and the translated mixer load of equation 1, and takes the common-gate input resistance with its ro and RL.
- **Area.** `predict.area_um2` packs the capacitor units as capacitor_arrays and rxfe draw them. It takes the grid shapes, pitches, spines and straps from lulgm/layout/packing.py, which the layout reads too. The units of each group are the whole units below its capacitance, as the written point holds them. The RF row holds the CCN, CCP and decoupling units, and the C1 and CM arrays take their common-centroid grids above it. The width is the widest row's columns at plate plus 2 um, plus 12.7 um for the straps, the spines and the last riser. The height is lnta_pair's 1.5 um and each row at plate plus 3.3 um, with the 12 um RF clearance in place of one band and none above the top row. lnta_pair, baseband and bias lie under the arrays and add nothing.

  | point | C1, CM grids | predicted | drawn |
  |---|---|---|---|
  | designs/rxfe.toml | 5 by 8, 7 by 9 | 221.5 by 325.4 um, 72,076 um2 | 221.5 by 325.37 um, 72,069 um2 |
  | C1 25 and CM 16 a class | 5 by 11, 8 by 8 | 267.9 by 349.9 um, 93,738 um2 | 267.9 by 349.87 um, 93,730 um2 |

  The area moves in steps as a grid changes shape, and it need not grow with the count. With the design point's C1, CM of 17 a class takes 7 by 11 and 87,175 um2, more than the 77,503 um2 of 18 in 8 by 9. One unit a class has no centroid of its own, so the layout refuses it, but the model still packs it in one row so that the optimiser sees an area at the least C1 and CM. bias would then stand above the arrays, and the model reads low. The arrays draw no CIN, so its units are counted in the RF row.
- **Optimiser.** SLSQP from fixed starts and from the best trial of a seeded optuna TPE study, stored in SQLite under build/size unless `--storage` names another optuna storage. It minimises the worst predicted DSB NF (equation 12, 50% LO) and holds NF, gain, IIP3, current, headroom, the input match, the baseband settle time and area, each at its worst condition. NF is a constraint as well as the objective, because the model reads NF low (see The rx bench), so a specification whose NF row cannot be met ends out of reach rather than as a design.
- **Margins.** The tool's own, printed with every result; they never change a row. A figure that cannot fall below zero keeps at most half its limit as margin, so no target passes zero (an idd row of 0.2 mA holds 0.1 mA, not -0.05 mA).

  | row | margin | target on the default specification |
  |---|---|---|
  | gain | +3 dB | 29 dB |
  | nf | -1.5 dB, at most half the limit | 8.5 dB |
  | iip3 | +2 dB | -10 dBm |
  | idd | -0.25 mA, at most half the limit | 1.25 mA |
  | area | none | 80,000 um2 |

- **Out of reach.** A specification that no point meets ends with exit code 1 and names the constraint that binds, by how much, and the row's limit, the margin and the target. A copy of specs/zigbee.toml with a gain row of 45 dB ended `gain misses by 11.2 dB at ss_cold_low (limit 45 dB, tool margin 3 dB, target 48 dB)` (code of commit 2e57ab5). No design point is written then.
- **The point's specification.** The written point names the specification that it was sized from, and `lulgm netlist` and `lulgm run --design` take that one unless `--spec` names another. designs/rxfe.toml names specs/zigbee.toml, so the signed-off benches stay at 2.44 GHz and 2 MHz.

`lulgm run --design POINT` does the main job on a given point in place of sizing one. `make benchmark` times one `lulgm size` on one core with the tables built.

designs/zigbee.toml is what `lulgm size` wrote from specs/zigbee.toml with the code of commit 2e57ab5, and `make run` on that commit sized the same point. At tt on the schematic, `make run` on commit 2e57ab5 for zigbee.toml and `lulgm run --design designs/rxfe.toml` on commit c3dd40f for the hand point:

| figure | hand point, paper / corrected / ngspice | zigbee.toml, paper / corrected / ngspice |
|---|---|---|
| gain_db | 43.13 / 33.99 / 33.61 | 45.46 / 36.40 / 35.67 |
| idd_ma | 0.917 / 0.917 / 0.917 | 0.762 / 0.762 / 0.767 |
| RFIN, LO running | 187 ohm, 0.669 pF predicted; 220 ohm, 0.577 pF by transient | 272 ohm, 0.444 pF predicted; 462 ohm, 0.377 pF by transient |
| nf_dsb_db | 2.20 / 3.32 / 5.40 +- 1.76 | 1.60 / 2.69 / 6.12 +- 1.76 |
| iip3_oob_dbm, corrected / ngspice | -4.51 / -7.75 | -4.80 / -10.20 |
| s11_worst_db, ngspice | -11.65 | -4.09 |

Node by node, the corrected form of the hand point reads RFIN 1.1 dB low, the LNTA output 1.9 dB low and the TIA input 0.4 dB high. That of zigbee.toml reads RFIN 1.8 dB low, the LNTA output within 0.1 dB and the TIA input 2.4 dB high. The model reads NF 2.1 and 3.4 dB low and IIP3 3.2 and 5.4 dB high. Its RFIN resistance runs 15 and 41% low, so zigbee.toml, whose predicted match holds with 0.016 pF to spare, reads S11 of -4.09 dB, and its verdict gives the s11 row as stretch missed. Both points meet every binding row that `lulgm run` simulates.

`signoff sim signoff/rxfe.toml conv supply startup --schematic` on a copy of the project at commit c3dd40f whose netlist and benches `lulgm netlist --design designs/zigbee.toml` wrote met gain (33.88 to 36.90 dB), idd (0.745 to 0.767 mA) and startup at the three corners, but its 40-sample I/Q mismatch sigma was 0.216 dB against the row's 0.2 dB (0.243 dB for the point of commit a4dabf4). The optimiser has no mismatch constraint, and its LNTA and common-gate devices are less than half the hand point's widths. The hand point therefore stays the signed-off design, and signoff/pending lists the optimiser's point. One `make benchmark` took 27.8 s at commit c3dd40f.

## The verdict

`lulgm run` ends with one line per row of the specification and writes the same table to verdict.txt in its build folder. Each line gives the row's limit, the corrected prediction at tt beside the ngspice figure at tt (NF with the rx bench's one-sigma error), the predicted worst figure with its condition over the locked corners and crossings, and a verdict from ngspice: met, MISSED, undecided, the same three for a stretch row, or not simulated with its reason. The table says that it rests on tt alone: a row met at tt may still be missed at its worst condition. iq_mismatch needs signoff's 40-sample Monte Carlo and area needs a layout, so neither has an ngspice figure here. A binding row missed in ngspice ends the run with exit code 3 and names the row and the gap.

A figure that lies within its one-sigma error of the limit, on either side, is undecided rather than met or missed. Only NF carries an error, that of the rx bench's noise record. A binding row undecided ends the run with exit code 4, unless a row is missed (3) or the rx bench failed (2). The undecided line names the noise records that would decide it, from the error's fall as one over the square root of the records, and `lulgm run --records N` runs that many, each under its own seed. On the recorded figures of tests/test_cli.py, an NF of 9.3 +- 1.76 dB against the 10 dB row ends with exit code 4 and

```
undecided in ngspice: nf 9.30 +- 1.76 dB spans the limit of 10 dB; lulgm run --records 9 takes the error under the 0.70 dB to the limit
```

Every ngspice run of the benches prints a line when it starts and one when it ends, with its bench, corner, number (n of N) and CPU seconds, and the table build prints n of N for each table.

Two runs of the main job on the schematic at tt, each exiting with code 0, `make run` on specs/zigbee.toml at commit 2e57ab5 and `lulgm run --spec specs/channel_2420.toml` at commit c3dd40f:

| row | limit | zigbee.toml, predicted / ngspice / predicted worst | channel_2420.toml, predicted / ngspice / predicted worst | verdict, both |
|---|---|---|---|---|
| gain | at least 26 dB | 36.40 / 35.67 / 32.87 at ss_cold_low | 32.98 / 33.17 / 29.27 at ss_cold_low | met |
| nf | at most 10 dB | 2.69 / 6.12 +- 1.76 / 3.33 at ss_cold_low | 2.65 / 5.68 +- 1.76 / 3.30 at ss_cold_low | met |
| iip3 | at least -12 dBm | -4.80 / -10.20 / -6.11 at fs_cold | -5.01 / -11.32 / -6.33 at fs_cold | met |
| idd | at most 1.5 mA | 0.76 / 0.77 / 1.00 at ff_hot_low | 0.77 / 0.78 / 1.02 at ff_hot_low | met |
| iq_mismatch | sigma at most 0.2 dB | not simulated | not simulated | not simulated |
| s11 | below -8 dB | -19.75 / -4.09 / -12.91 at ss_cold_low | -19.42 / -5.00 / -13.07 at ss_cold_low | stretch missed |
| sfdr | at least 55 dB | 65.00 / 59.11 / 63.74 at ss_cold_low | 64.89 / 58.66 / 63.67 at ss_cold_low | stretch met |
| area | at most 80,000 um2 | 20,785 predicted, no layout | 23,700 predicted, no layout | not simulated |

The channel_2420 decks ran at fLO 2.42 GHz with the tones of the plan below, but for the gain run's tones below the LO and the two-tone drive of -34 dBm, which came after those commits (they held the upper tones only and -30 dBm). Its rx bench found its quiet run holding 36% of the source's density in a bin from 0.15 us and 31% from 1.2 us at 5 ps, 3.9% from 1.2 us at 2.5 ps, and 0.00008% from 0.15 us at 1.25 ps, so its noise record ran from 0.15 us at 1.25 ps. That took the rx bench to 2,267 CPU-s against about 650 without the search. The s11 row shows the model's RFIN resistance running low: both points read S11 near -4 to -5 dB against a predicted -19 dB.

## Benches at the specification's frequencies

`lulgm netlist` writes benches/plan.toml beside the decks, and every bench, post script and the rx command reads its frequencies and records from it. A missing or garbled plan is an error. The plan follows from the specification's fLO, IF and band:

| item | rule | specs/zigbee.toml | specs/channel_2420.toml |
|---|---|---|---|
| conv tone | fLO + IF | 2.442 GHz | 2.4225 GHz |
| gain tones | fLO +- IF/2, IF, 3 IF/2 | fLO +- 1, 2, 3 MHz | fLO +- 1.25, 2.5, 3.75 MHz |
| blockers | fLO + 5 IF and 11 IF, so 2 f1 - f2 falls on the IF | fLO + 10, 22 MHz | fLO + 12.5, 27.5 MHz |
| noise band | IF/2 to 3 IF/2 | 1 to 3 MHz | 1.25 to 3.75 MHz |
| noise window | 1.4 IF periods, two bins a channel | 0.7 us | 0.56 us |
| conv and two-tone records | the fewest IF periods that hold whole LO periods | 0.5 us | 0.4 us |
| s11 tones | one near each band edge and one beside the LO, on a grid that holds the LO, none on another's image | 2.404, 2.444, 2.480 GHz | 2.400, 2.424, 2.480 GHz |

The tables' figures are those of lulgm/plan.py for the two specifications, and tests/test_plan.py holds them. A specification whose fLO and IF need more than eight IF periods for whole LO periods, or whose band holds no such tones, is refused.

## LO sources

The benches drive the four LO ports from ideal sources, 0 V to the corner's VDD, 50% duty with 25 ps edges, the Q pair a quarter period behind the I pair. lulgm/netlist.py writes them in one of two forms, set per bench in LO_FORMS:

| form | how it is written | benches |
|---|---|---|
| pulse | an ngspice pulse source, delayed by 0, T/2, T/4 and 3T/4 for LOIP, LOIN, LOQP and LOQN, every time to 15 significant digits | rx_gain, rx_tones, rx_noise, the rx quiet run and the IIP3 sweep |
| trapezoid | a B source built from floor() of the time | conv and with it the Monte Carlo, s11 and supply |

startup holds the LO ports at 0 V. A pulse source gives ngspice a breakpoint at every LO edge. The trapezoid has no corner that the step can land on, so the error that it leaves is not periodic, and in the rx decks that error reaches the noise bins and the IM3 product, both far below the signal. benches/rx_tones.sp at 2.44 GHz holds

```
VLOIP LOIP 0 pulse(0 {vdd} 0 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VLOIN LOIN 0 pulse(0 {vdd} 2.04918032786885e-10 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VLOQP LOQP 0 pulse(0 {vdd} 1.02459016393443e-10 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
VLOQN LOQN 0 pulse(0 {vdd} 3.07377049180328e-10 2.5e-11 2.5e-11 1.79918032786885e-10 4.0983606557377e-10)
```

tests/test_benches.py reads these lines back from the rx decks of specs/zigbee.toml, channel_2420.toml and channel_2480.toml and holds each delay to 0, T/4, T/2 or 3T/4 of that specification's own LO period, and the period and high time, within 1e-12 of the period. It also runs both forms in ngspice at 2.44 and 2.48 GHz and holds every 50% point of the pulses within 0.05 ps of the trapezoid's, edge for edge within the period.

At t = 0 the pulse sources hold all four LO ports at 0 V, where the trapezoids start with LOIN and LOQN high, so the rx bench's operating point, which sizes the noise sources, now has every switch off. The switches are sized on in either case. Of the other 56 sources of the hand point at tt only the IN and QN common-gate devices moved, by 1.3% in density. The LTI circuit of `lulgm noise-check` has no switch left to drive, so its transient holds the LO ports at 0 V. With pulse sources its 177 us baseband record was still running after 16 CPU-minutes in a test run, against about 70 CPU-s with the trapezoids, since every LO edge is a breakpoint.

Each edge of LOIP falls at the time of an edge of LOIN, and each of LOQP at one of LOQN. From about 0.95 us on, rounding parts such a pair of breakpoints by a hair, and ngspice then steps 1 fs between them, 1,971 times up to 2.3 us in a quiet two-tone run of the mended point at tt. Each cluster of those steps left a step of 3 to 16 uV on the differential baseband outputs, at 0.95 and again at 1.95 us, and the 2 MHz bin of the window from 0.8 to 1.3 us read -107 to -122 dB(V) with no tone at all, against -151 to -175 dB(V) from 0.3 to 0.8 us. That is the level of the IM3 product at -50 dBm at tt, and halving the step to 1.25 ps left it where it was. The rx decks therefore carry `.option method=gear minbreak=1e-13`, which merges breakpoints closer than 0.1 ps. The same quiet run to 1.15 us with the merge took no step under 1 fs, its outputs from 1.05 to 1.15 us read within 0.0001 uV of those from 0.5 to 0.9 us, and up to 0.95 us it took the same time points as before. Writing LOIN and LOQN as the complements of LOIP and LOQP did as well but would start two switches on at t = 0. These were one-off runs of copies of the sweep's two-tone deck at -200 dBm, on the design and code of the commit that brought the merge. tests/test_benches.py runs the four LO sources alone from 0.9 to 1 us and finds a step under 1e-14 s without the merge and none under 1e-13 s with the rx decks' option line.

### Which form each bench takes

One-off runs of the signed-off point on the schematic with the code of commit 826643d, each bench written in both forms, at its own step and at half that step as the reference. CPU time is one ngspice run while other runs loaded the machine.

| conv, gain_db / nominal iq_mismatch_db / CPU-s | trapezoid, 5 ps | pulse, 5 ps | trapezoid, 2.5 ps | pulse, 2.5 ps |
|---|---|---|---|---|
| tt | 33.608 / +0.001 / 70 | 33.596 / -0.013 / 73 | 33.635 / -0.001 / 100 | 33.633 / -0.000 / 117 |
| ss_hot | 31.235 / +0.005 / 67 | 31.225 / -0.002 / 74 | 31.258 / -0.000 / 104 | 31.254 / -0.000 / 115 |
| ff_cold | 35.372 / +0.062 / 71 | 35.324 / -0.023 / 80 | 35.396 / -0.000 / 106 | 35.394 / -0.000 / 114 |

`signoff sim signoff/rxfe.toml conv --schematic --samples 10 --corner tt` on copies of the project with each conv deck ran ten mismatch samples under signoff's fixed seeds. Against the trapezoid at 2.5 ps, each sample's I/Q mismatch erred by at most 0.008 dB with the trapezoid at 5 ps and 0.020 dB with pulse sources at 5 ps, and gain_db read 0.020 to 0.033 dB and 0.026 to 0.047 dB low. The ten-sample sigmas were 0.129, 0.125 and 0.127 dB. conv keeps the trapezoid, which is closer to the reference in every sample at tt, where the Monte Carlo runs, and 4 to 10% cheaper. With no mismatch drawn it reads 0.062 dB of I/Q mismatch at ff_cold. No row takes that figure, since the Monte Carlo runs at tt and gain_db, the lower of I and Q, reads 0.024 dB below the reference there.

| s11, s11_worst_db / CPU-s | trapezoid, 2.5 ps | pulse, 2.5 ps | trapezoid, 1.25 ps | pulse, 1.25 ps |
|---|---|---|---|---|
| tt | -11.652 / 124 | -11.602 / 127 | -11.665 / 226 | -11.648 / 229 |
| ss_hot | -16.033 / 128 | -16.086 / 124 | -16.048 / 221 | -16.079 / 233 |
| ff_cold | -8.768 / 124 | -8.732 / 127 | -8.777 / 219 | -8.767 / 231 |

| supply, idd_ma / CPU-s | trapezoid, 20 ps | pulse, 20 ps | trapezoid, 2.5 ps | pulse, 2.5 ps |
|---|---|---|---|---|
| tt | 0.9166 / 1.5 | 0.9157 / 2.3 | 0.9167 / 3.9 | 0.9162 / 4.4 |
| ss_hot | 0.8895 / 1.4 | 0.8892 / 2.2 | 0.8894 / 3.9 | 0.8896 / 4.6 |
| ff_cold | 0.9148 / 1.5 | 0.9142 / 2.2 | 0.9147 / 4.2 | 0.9145 / 4.5 |

Both forms of s11 lie within 0.07 dB of both references for the same CPU, so s11 keeps the trapezoid and its figures. The trapezoid of supply lies within 0.03% of both references, the pulse sources within 0.1% for 50% more CPU, so supply keeps the trapezoid too.

## The rx bench

The rx bench gives the DSB noise figure, the out-of-band IIP3 and SFDR. It is a signoff command bench (`lulgm rx`), so that its noise sources go into the netlist under test. At each corner it:

- writes $SIGNOFF_NETLIST out flat and finds every noisy device: each MOS, each rppd and each plain resistor. A switch is the nmos whose gate is on an LO port, an RF device is one on the LNTA outputs, their gates or RFIN, and every other is a baseband device. A device kind that it does not know, a noisy device without its one source in the written copy, an unreadable netlist or an ngspice error ends the run with exit code 1;
- runs an operating point of the noise run at t = 0 and sizes each source by .noise of an isolated copy of its device at that point. RF devices and the 50 ohm source (at 290 K) take their mean density over the specification's band, 2.40 to 2.48 GHz, the others over the noise band, 1 to 3 MHz. A switch is sized on, with its gate at VDD, whatever its LO at t = 0;
- writes a copy with one trrandom source for each: a series voltage with each switch, a current across every other device (a trrandom voltage into a unit transconductance), held 10 ps per sample under the seed of $SIGNOFF_SEED;
- runs three decks that `lulgm netlist` writes with pulse LO sources, benches/rx_gain.sp (tones at fLO + 1, 2 and 3 MHz and at fLO - 1, 2 and 3 MHz, -60 dBm each, no noise), benches/rx_tones.sp (fLO + 10 and 22 MHz, -44 dBm each, read from 0.3 us at 2.5 ps) and benches/rx_noise.sp (the noisy copy, no tone), and a quiet run, the noise deck on the netlist under test with neither tones nor noise. It prints the CPU time of each.

| figure | how |
|---|---|
| nf_dsb_db | output noise of I and Q over 1 to 3 MHz, over the source's own at the fundamental in both sidebands, (4kT0 50 ohm) (\|Gu/2\|^2 + \|Gl/2\|^2), each sideband's \|G\|^2 on the parabola through its own three gain tones |
| nf_error_db | one sigma of that ratio from the number of independent bins |
| iip3_oob_dbm | the lower of I and Q, the product at 2 MHz fitted jointly with every tone and product up to third order and referred through the upper sideband's 2 MHz gain |
| gain_upper_db, gain_lower_db | the conversion gain at the IF above the LO, as conv measures it, and below |
| sfdr_db | equation 22 with B = 2 MHz and SNRmin = 4 dB |
| quiet_share_i_db, quiet_share_q_db | the first quiet run's highest bin in the plan's noise window over the source's own output density there, in dB, printed whether or not the window then moves |

The noise window runs from 0.15 to 0.85 us in CI, which holds two bins a channel, at 1.43 and 2.86 MHz. The quiet run shows what is left in that window without tones or noise, and a bin that holds over 1% of the source's own output density there refuses the window. Two things leave it: the LO start-up, and the simulator's own error at the step limit, which no later window clears. So where the quiet run refuses the window, the bench looks further rather than stopping:

1. a quiet run at the same 5 ps step, to 1.9 us, and the earliest start on a 50 ns grid up to 1.2 us whose window it leaves;
2. failing that, the same at a 2.5 ps step, and then at 1.25 ps;
3. the noise records again, at the start and step found.

A block that holds over 1% at the latest window at 1.25 ps ends the run with an error that names the channel and the share. The bench prints the start and step as noise_start_us and noise_step_ps. `lulgm run` writes the plan's start from the design, twice its slowest predicted baseband time constant R_TIA (CM + 2 C1) and at least 0.15 us. That prediction errs long (69 ns against a start-up of about 12 ns on the hand point), so the quiet run decides.

The pulse sources took the quiet run's floor down by 21 to 81 dB. `lulgm rx --corner tt --jobs 4` on the schematic of two points, with the code of commit bf614ce (trapezoids) and of commit 826643d (pulse sources), both at 5 ps with the window from 0.15 us, while other runs loaded the machine:

| point | quiet run's share, I and Q, trapezoids | pulse sources | rx CPU-s, trapezoids | pulse sources |
|---|---|---|---|---|
| designs/rxfe.toml, 2.44 GHz and a 2 MHz IF | 0.0013%, 0.00028% | 0.0000010%, 0.0000022% | 572 | 637 |
| designs/channel_2480.toml, 2.48 GHz and a 1 MHz IF | 125%, 21% | 0.0000010%, 0.00075% | 2082 | 1223 |

With trapezoids the 1 MHz point refused its window, and a quiet run at 5 ps to 2.6 us moved it to 0.3 us. With pulse sources neither point searches, so the 1 MHz point's rx run costs 41% less. The hand point's costs 11% more, since a breakpoint at every edge adds time points. designs/channel_2480.toml is what `lulgm size --spec specs/channel_2480.toml` wrote at commit 826643d. It serves the quiet run here and is no design: its rx run reads an out-of-band IIP3 of -17.7 dBm at tt, where `lulgm size` predicted -6.0 dBm at its worst condition, so it misses the -12 dBm row.

A tone above the LO and one below it land on the same baseband frequency, so the gain run alone cannot tell them apart in one channel. The Q path is the I path with its LO a quarter period later, so an upper-sideband tone reaches Q 90 degrees ahead of I and a lower one 90 degrees behind, and I - jQ and I + jQ part the two sidebands. That holds while I and Q match, as they do with no mismatch drawn, which is how the rx bench runs.

`make rx-full` runs the full form at tt: ten 6 us records under ten seeds with trrandom sources and the same with trnoise sources, after `make rx-sweep`.

`make rx-sweep` runs the IIP3 sweep at tt, ss_hot and ff_cold, which takes the out-of-band IIP3 as the small-signal intercept of each channel:

- Each two-tone run holds two windows of the plan's length after its settle, and it and the gain run take the plan's two-tone step (2.5 ps). Each window is read with the CI's joint fit, and a drive's intercept is the mean of its two windows.
- From -24 dBm the sweep steps down 2 dB until it finds a clean drive. A drive leaves where the product's slope from the drive below it leaves 3 +- 0.1 dB per dB, or where the 10 MHz blocker at the output lies 0.1 dB below its line through the lowest drive, in either channel. Compression is the lowest drive of the unbroken run that leaves from -24 dBm down, found on a 1 dB grid by filling in 1 dB drives between the last clean drive and the first that leaves.
- Below compression the sweep steps down 2 dB until each channel's intercept moves less than 0.3 dB over the last 6 dB, each channel on its own. Every drive of that span runs again at 1.25 ps. A drive's error is the worst of the intercept's move on halving the step, I against Q and one window against the other, and a channel's figure is the mean over its span with the worst error there.
- A drive whose error passes 0.15 dB before its channel converges marks the simulator's floor. That floor, or -60 dBm without convergence, leaves the figure undecided, and the sweep then prints its best reading with its error and exits non-zero.
- Beside the sweep it runs the CI's own gain and two-tone runs at the plan's drive and step. It prints its figures before it checks, and fails unless the CI drive lies at least 6 dB below compression and the CI figure lies within 0.5 dB of the intercept once the intercept's error is added, in I, in Q and in the lower of the two.

`make rx-sweep` on the point before the mend below, on the schematic, with the sweep of commit faae7da (trapezoids at 5 ps) and of commit 826643d (pulse sources at 2.5 ps, about 1,600 CPU-s a corner), which read compression where the blocker fell 1 dB below its line and averaged the intercept over every drive 6 dB below that:

| corner | compression | slope I, Q in dB/dB, -44 to -32 dBm | sweep's IIP3 | IIP3 at -34 dBm | IIP3 at -44 dBm, I and Q |
|---|---|---|---|---|---|
| tt, trapezoids | -26 dBm | 3.04, 2.90 | -6.80 dBm | -6.61 dBm | |
| tt, pulse | -26 dBm | 2.96, 2.96 | -6.57 dBm | -6.42 dBm | -6.63, -6.69 dBm |
| ss_hot, trapezoids | -26 dBm | 3.15, 2.97 | -8.48 dBm | -8.08 dBm | |
| ss_hot, pulse | -26 dBm | 3.20, 3.19 | -7.99 dBm | -8.24 dBm | -7.51, -7.61 dBm |
| ff_cold, trapezoids | -26 dBm | 2.75, 2.84 | -11.27 dBm | -10.76 dBm | |
| ff_cold, pulse | -26 dBm | 2.82, 2.84 | -11.20 dBm | -10.88 dBm | -11.57, -11.43 dBm |

On pulse sources I and Q agree within 0.14 dB at every drive from -44 to -32 dBm. The small-signal intercept at ff_cold is about -11.5 dBm, 0.5 dB above the row, where the CI figure at -34 dBm, -10.90 dBm in the two-core run of 826643d, reads it 0.5 to 0.7 dB high.

At ff_cold the intercept fell from -10.4 dBm at -32 dBm to -12.0 dBm at -44 dBm, so the product grew more slowly than the cube and the row's -12 dBm lay close at small drive. That led to the sweep above and to the mend below.

With tones on both sides of the LO, a one-off gain run of the hand point at tt put the lower sideband's power gain 4.5, 8.9 and 13.1% above the upper's at 1, 2 and 3 MHz. A second run with the lower tones alone read the lower sideband's power gain in I within 0.3% of the parted figure at each tone. Both ran with the rxpost.gains of commit faae7da.

`lulgm noise-check` (`make noise-check`, also a test) turns each switch into its on-resistance and compares .noise with a transient of the same sources at the LNTA outputs near 2.44 GHz and at the baseband outputs over 1 to 3 MHz, within 0.5 dB.

The two-core `.ci/run` of commits bf614ce and 826643d (see CI) gave these figures of the second point on the schematic, trapezoids before the arrow and pulse sources after it:

| corner | nf_dsb_db, error 1.76 dB | iip3_oob_dbm at -34 dBm | sfdr_db | gain above and below the LO at 2 MHz | quiet run's share, I and Q | rx CPU-s |
|---|---|---|---|---|---|---|
| tt | 5.20 -> 5.30 | -6.61 -> -6.56 | 62.1 -> 62.1 | 33.62, 33.98 -> 33.60, 33.98 dB | 0.0013%, 0.00028% -> 0.0000010%, 0.0000022% | 576 -> 609 |
| ss_hot | 6.18 -> 6.24 | -8.08 -> -8.28 | 60.5 -> 60.3 | 31.25, 31.38 -> 31.23, 31.37 dB | 0.028%, 0.047% -> 0.000044%, 0.00076% | 550 -> 582 |
| ff_cold | 4.51 -> 4.65 | -10.76 -> -10.90 | 59.8 -> 59.6 | 35.37, 35.81 -> 35.36, 35.75 dB | 0.000023%, 0.00063% -> 0.00000003%, 0.00000001% | 567 -> 622 |

NF moved by 0.06 to 0.14 dB, well inside its error, and IIP3 by 0.05 to 0.20 dB. The other rows of the sign-off stage, conv at three corners, the 40-sample I/Q mismatch sigma of 0.108 dB, s11, supply and startup, ran the same decks and read the same figures to the last digit printed. The CI's IIP3 at ff_cold reads the small-signal intercept of the sweep above 0.5 to 0.7 dB high. The model reads NF 1.6 to 2.7 dB low and IIP3 3.2 to 6.1 dB high (`.ci/run` of commit 4ebb901 beside the model of that commit), since equations 13 and 14 leave out the switches.

### The IIP3 at small drive

On the point before the mend the small-signal intercept at ff_cold lay about 0.5 dB above the -12 dBm row. One-off runs of the two-tone deck at ff_cold, -44 dBm and 2.5 ps read the product at three nodes of the I path, each referred to the input through that node's own gain at 2 MHz:

| node | point before the mend | mended point |
|---|---|---|
| LNTA output, OUTI | -4.94 dBm | -2.34 dBm |
| TIA input, XIP - XIN | -7.68 dBm | -5.13 dBm |
| TIA output, IOUTP - IOUTN | -11.55 dBm | -9.37 dBm |

The product grows at every stage, and most in the common-gate TIA: if the stages' products add in phase, the TIA alone reads about -9.3 dBm. These runs read one window from 0.3 to 1.3 us before the breakpoints were merged (see LO sources), which moved ff_cold's intercept at -44 dBm by about 0.2 dB, against 2.2 to 3.9 dB between nodes.

The mend takes C1 from 10 to 20 units a channel and CM from 20 to 15 units a node, so the array keeps its 100 units and its area. The blockers at 10 and 22 MHz then see more capacitance across the TIA input, and Cd = CM + 2 C1 rises from 40 to 55 units. The joint fit at -44 dBm and 2.5 ps, before the mend in the sweep of commit 826643d and after it in the CI form's runs below:

| C1, CM units | tt, I and Q | ss_hot | ff_cold |
|---|---|---|---|
| 10 and 20, the point before | -6.63, -6.69 dBm | -7.51, -7.61 dBm | -11.57, -11.43 dBm |
| 20 and 15, committed | -4.69, -4.65 dBm | -7.65, -7.63 dBm | -9.46, -9.46 dBm |

A probe with C1 of 30 and CM of 10 read I and Q apart and was dropped, and 30 CM units a node, 1.4 dB better at ff_cold, would take the area past its row. `signoff sim` on the mended schematic with the CI form of that time (-34 dBm at 5 ps) read gain 33.46, 31.03 and 35.25 dB, NF 4.24, 5.27 and 3.95 dB, s11 -12.11, -17.26 and -9.22 dB (-9.47, -12.47 and -7.43 dB with the pad), idd 0.9166, 0.8893 and 0.9146 mA at tt, ss_hot and ff_cold, and a 40-sample I/Q sigma of 0.110 dB, so no row lost its margin.

`lulgm rx --sweep` at each corner on the mended schematic, with the code of the commit that brought the breakpoint merge but for the plan's CI drive, then still -40 dBm read from 50 ns (build/rx_sweep_fix):

| corner | compression | span | slope I, Q | intercept I, Q | error | CPU-s |
|---|---|---|---|---|---|---|
| tt | none from -24 to -60 dBm | | 2.51 to 3.07 from -32 to -48 dBm | undecided | | 6,049 |
| ss_hot | -33 dBm | -34 to -40 dBm | 2.93 to 3.00, 2.93 to 3.03 | -7.54, -7.53 dBm | 0.09 dB | 6,083 |
| ff_cold | -38 dBm | -40 to -46 dBm | 2.95 to 3.05, 2.95 to 3.05 | -9.41, -9.41 dBm | 0.14 dB | 6,944 |

At ss_hot and ff_cold each channel converged within 0.11 dB over its span, and the worst error came from halving the step. ff_cold meets the row with 2.6 dB to spare. At tt no drive from -24 dBm down grows within 3 +- 0.1 dB per dB in both channels, so the sweep finds no clean drive, ends with an error at -60 dBm and prints no figure. One-off runs of the tt decks at 1.25 ps moved the intercept by 0.12 dB at -40 dBm, 0.14 dB at -44 and 0.36 dB in Q at -48, so the step's floor sets the slope there. The tt intercept reads -4.41, -4.54 and -4.70 to -4.87 dBm at 1.25 ps from -40 to -48 dBm, 7 dB clear of the row, but the sweep does not decide it, and signoff/pending holds that.

The CI form came from these figures. Compression at -38 dBm at ff_cold puts the drive at -44 dBm. A window from 50 ns read the intercept at -40 dBm 0.8, 0.2 and 0.2 dB above one from 0.3 us at tt, ss_hot and ff_cold, and the two windows of the sweep from 0.3 us agreed within 0.001 dB, so the CI's window opens at 0.3 us. In one-off runs of the CI form from 50 ns on the mended point, the drives of -38, -40 and -42 dBm at 2.5 ps agreed within 0.06 dB at ss_hot and ff_cold, where 5 ps read up to 0.32 dB lower. The CI form, -44 dBm from 0.3 to 0.8 us at 2.5 ps, read -4.69 and -4.65 dBm at tt, -7.65 and -7.63 dBm at ss_hot and -9.46 and -9.46 dBm at ff_cold (one-off runs of that deck through the CI's own gain run), 0.20 dB from the intercept at ss_hot and 0.19 dB at ff_cold with the intercept's error counted. In the two-core `.ci/run` of commit ab00de9 it took 185 to 211 CPU-s a corner against 71 to 77 for the earlier tones run at 5 ps, 6.5 CPU-minutes more over three corners, and the whole run ended 22 s past 60 minutes (see CI). The lever that the plan names for it, the quiet run's 6.5 CPU-minutes, which a test on the committed decks could take over, is not pulled yet, and signoff/pending holds lulgm:ci:two_cores.

## Input match

The bondwire in series and the capacitance at RFIN form the match, so RFIN may hold at most about 0.6 pF with the LO running. The first point held 0.86 to 0.91 pF and read S11 of -4.8 dB at tt. designs/rxfe.toml is now the second hand-chosen point:

| change | from | to | why |
|---|---|---|---|
| CIN | 10 x 10 um | none | 0.15 pF at RFIN for no benefit |
| LNTA nmos, pmos an instance | 80 and 60 um | 64 and 40 um | gate capacitance at RFIN |
| LNTA mirror diode, LNTA replica | 5 and 5 um | 3.33 and 4 um | the same current and the replica's current density |
| RL unit | 14 um | 13.5 um | common-gate headroom, which the higher LNTA output had cut to 44 mV |
| C1, CM units | 8 and 12 | 10 and 20 | out-of-band IIP3, which the better match had cut to -12.7 dBm at ss_hot |
| C1, CM units | 10 and 20 | 20 and 15 | out-of-band IIP3 at small drive, -11.5 dBm at ff_cold (The IIP3 at small drive) |
| bondwire | 5.6 nH | 7.0 nH | best worst-case S11 of 5.6 to 7.5 nH |

The two-core `.ci/run` of commit 4ebb901 read, at tt, ss_hot and ff_cold:

| row | tt | ss_hot | ff_cold |
|---|---|---|---|
| s11_worst_db | -11.65 | -16.03 | -8.77 |
| s11_worst_pad_db | -9.02 | -12.08 | -6.96 |
| gain_db | 33.61 | 31.23 | 35.37 |
| idd_ma | 0.917 | 0.889 | 0.915 |
| startup, low and high ratio | 1.0000, 1.0003 | 1.0000, 1.0004 | 1.0000, 1.0002 |
| nf_dsb_db, iip3_oob_dbm | 5.40, -7.75 | 6.26, -10.31 | 4.73, -9.97 |

The 40-sample I/Q mismatch sigma at tt was 0.108 dB. The match holds at all three corners with 0.77 dB to spare at ff_cold, but not with 60 fF of pad there.

The s11 bench (benches/s11.sp, benches/post/s11.py) runs the LO at 2.44 GHz with tones at 2.404, 2.444 and 2.480 GHz, on a 4 MHz grid so that no tone lands on another's image, at -50 dBm each. S11 at the 50 ohm port is 2V/E - 1, V the port voltage and E the source's EMF. s11_worst_db is the highest of the three. s11_worst_pad_db is the same with 60 fF at RFIN in the bench only, for a pad and its ESD diodes. On a known 200 ohm in parallel with 0.5 pF the bench read 0.016 to 0.025 dB above the hand value at the three tones and 0.033 dB above it with the pad (a one-off run of tests/test_s11.py's case, commit 215ae8e), and tests/test_s11.py holds it to 0.06 dB. Its step is 2.5 ps, since gear at 5 ps read a -28 dB match 0.6 dB low.

## Device tables and headroom

| command | what it does |
|---|---|
| `lulgm tables` | sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice at tt, ss, ff, sf and fs and at -40, 27 and 85 C, and stores gm/ID, gm3, go3, capacitances and a switch on-resistance table under build/tables; `--plot` draws the gm/ID charts |
| `lulgm headroom` | runs an operating point of netlist/rxfe.spice at every locked corner and crossing, prints VDS - Vdsat of every stacked device and the dc current of every mixer switch, and exits non-zero at 50 mV or less, or at 5 uA or more |

`lulgm rfin` takes the resistance and capacitance at RFIN at fLO + 2 MHz, with the LO running and with it static, from a transient of the conv bench's own source network, at every locked corner. Only the figures with the LO running are those that the input match sees.

The tables are per um of one 5 um finger and are rebuilt only when the sweep settings or the kit's model files change. One build of the full set from an empty build/tables (`lulgm tables --jobs 8`, with the tables code of commit 2a1152d) took 229 s on eight cores while other runs loaded the machine, and takes about 1 GB.

## Paper model

lulgm/model holds the analysis of the reference paper (A 0.14-mm2 1.4-mW 59.4-dB-SFDR 2.4-GHz ZigBee/WPAN Receiver Exploiting a "Split-LNTA + 50% LO" Topology in 65-nm CMOS, Sections III and IV). Each equation is a small function named after its number, with the paper's symbols as arguments. It covers equations 1 to 14 and 22 for both LO forms, the pre-gain of Section IV-A and the RC-CR capacitor of Section IV-C. We keep the paper's form exactly. Bad inputs raise ModelError.

- Z_BB is evaluated at the IF with Cd = CM + 2C1, and z_bb_dc gives the DC form beside it.
- R_out is the LNTA output resistance of equation 3. The resistance at RFIN in Section IV-A is R_rfin. lnta_output puts RF across the LNTA output and gives the net gm.

`lulgm paper` recomputes three worked figures beside the paper's values, which sit in tests/fixtures/paper_figures.toml, and writes build/paper/delta_nf.png.

| figure | model | paper | status |
|---|---|---|---|
| RC-CR capacitor, 1 kohm at 2.4 GHz | 66.31 fF | 66 fF | agrees within 1 fF |
| SFDR by equation 22 | 59.46 dB | 59.4 dB | agrees within 0.1 dB |
| delta-NF at Av = 2 and 3 | 3.89 and 3.49 dB | 0.91 and 0.51 dB | compared only |

Equation 12 as printed does not reproduce Figure 5. Its source folding term does not fall with Av. The command prints each reading of the equation that we tried, with its result. The figures above are from `lulgm paper` on this commit.

## Layout and extraction

rxfe is written as a hierarchy of cells, each its own subcircuit of netlist/rxfe.spice, and each is drawn, checked by signoff's DRC and LVS and extracted as soon as it exists.

| cell | holds | drawn |
|---|---|---|
| lnta_pair | the LNTA nmos and pmos of I and Q, RF1 and RF2 | yes |
| baseband | the four switches, eight common-gate devices, four sinks and sixteen RL units | yes |
| bias | the reference with its start-up, the mirrors and the replica stack | yes |
| capacitor_arrays | CCN, CCP, CM, C1 and the decoupling | yes |
| rxfe | the cells above, RB and RDC | yes |

Flattened, the hierarchy holds the devices of the flat netlist of commit f294dfc with their sizes and nets, device by device (tests/test_netlist.py against tests/cases/rxfe_flat_f294dfc.spice). The matched bias devices have since been split into units, and tests/test_netlist.py holds each to that netlist's W, L and fingers in total. conv at tt read 33.6091 / 33.6087 dB in I and Q on the hierarchy and 33.6094 / 33.6082 dB on that flat netlist, a one-off run of benches/conv.sp on each with the code of commit 243ab22.

`make layout` draws each cell into build/gds/CELL.gds and a picture of it into build/pictures/CELL.png. laygo2 places and routes on its grids, with our own templates around the kit's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1). Our exporter writes the result through klayout.db, so the GDS holds the kit's own device geometry. Device sizes are read from netlist/rxfe.spice. laygo2 installed and runs here, so the klayout.db-only fallback is not in use. The generator prints each row's order:

| cell | row | order |
|---|---|---|
| lnta_pair | nmos and pmos columns | D I Q I Q D |
| baseband | switches, on the edge that faces lnta_pair | IP IN QN QP |
| baseband | sinks | D IP IN QN QP D |
| baseband | common-gate devices | D IP IN QP QN QN QP IN IP D |
| baseband | RL units | D IP IN QP QN QN QP IN IP IP IN QP QN QN QP IN IP D |
| bias | reference | D MR2 MR2 MR1 MR2 MR2 D |
| bias | other nmos | MSU2 MSU3 MBD MBF MRC MRL RS |
| bias | mirror | D MRS MR3 MR4 MRF MR4 MR3 MRS D |
| bias | other pmos | MSU1 MPB |
| capacitor_arrays | RF and decoupling row | CCNI CCNI CCPI CCNQ CCNQ CCPQ CDG CDN CDP |
| capacitor_arrays | C1, 5 by 8 | I Q I Q I Q I Q, I Q I Q I Q I Q, Q I Q I I Q I Q, Q I Q I Q I Q I, Q I Q I Q I Q I |
| capacitor_arrays | CM, 7 by 9 with three empty places | . IP IN QP QN IP IN QP QN, IP IN QP QP QN QN IP IN QP, QN IP IN IP IN QP QN IP IN, QN QP QN IN . IP QP QP QN, IN IP QN QP IP IN IN IP QN, QP IN IP QN QP QP QN IN IP, QN QP IN IP QN QP IN IP . |

- **lnta_pair** is 100.7 by 21.5 um. The I and Q devices alternate column by column between dummies, inside a closed p+ ring, and the pmos row sits in a closed n+ ring of its own.
- **baseband** is 66.3 by 41.7 um. The switches stand along its bottom edge, mirrored about the vertical axis, each under its own sink, and one Metal3 lane a branch joins switch, sink and common-gate sources, so I and Q see mirror-image wiring. With one sink a branch no order is common-centroid, so the sinks follow the switches' mirror order. Dummies have every terminal on VSS, so LVS drops them. Every MOS instance has its own Activ region, so the finger merge below never joins two instances. One closed p+ ring holds every device.
- **bias** is 49.7 by 63.6 um. MR2 is four units of MR1's size, 20 um in four fingers, and MR3, MR4 and MRS are two units each of 8 um in two fingers, so the schematic keeps every device's W, L and fingers in total. Each unit is its own PCell with its own Activ region. The reference row puts MR1 between two MR2 units on each side, so the two share one centroid. MRF has seven fingers and no even split, so it takes the middle of the mirror row whole, with the units of MR4, MR3 and MRS mirrored about it. The four mirror devices then share one centroid too. With MRF at the row's end, a gradient along the row would have shifted the VCG feed current against the others. Dummies end both rows. Both pmos rows share one n-well in one closed n+ ring, and one closed p+ ring holds the cell. Metal1 runs from each contact strip to a Metal2 track above its row and from each gate strap to one below, and Metal3 lanes on the left join the rows.
- **capacitor_arrays** is 216.5 by 323.9 um. Each cmim unit's bottom plate is Metal5 and its top plate TopMetal1. The buses of each row run on Metal4 under that row's own plates, one a net. A bottom plate drops to its bus through one Via4 in the plate's margin outside the MIM. A top plate leaves through TopMetal1 over its plate's edge to a TopVia1 island in the 3.3 um band between rows, and a Metal5 riser in the 2 um gap beside the unit takes it to its bus. Nets of more than one array (XIP, XIN, XQP, XQN and VSS) join on Metal3 spines on the left, and the others end in a labelled Metal4 pin. With 15 units a CM node no full grid gives the four nodes one centroid, so CM takes a 7 by 9 grid with the centre and two corners empty, and the four centroids coincide. No unit is a dummy. The RF and decoupling row lies at the bottom with its islands above it, then a 12 um band with no plate, then C1 and CM. A ptap1 under the VSS spine gives the extraction its substrate on VSS.
- **rxfe** is 221.5 by 325.4 um, 72,069 um2. The arrays cover the whole block. lnta_pair lies under the RF and decoupling row, so the RF nodes run under no C1 or CM plate, and the RF buses drop to its gate tracks. The baseband row stands centred over lnta_pair, so that the I and Q links from the LNTA outputs to the switches are equal, with its switches and LO tracks in the band under no plate and the rest under C1. The bias sits to the right of the baseband outputs, under C1, and its VBN, VCG and VBP run down on Metal3 to the RF row's buses, where the decoupling units and RB meet them. RB and RDC lie turned along the RF row to the right of lnta_pair. VSS and VDD run up the left edge as 2 um Metal3 straps, and every cell's supply track reaches them on Metal2.

| port | edge | layer |
|---|---|---|
| RFIN | bottom | Metal3 |
| IOUTP, IOUTN, QOUTP, QOUTN | top | Metal3 |
| LOIP, LOIN | left | Metal2 |
| LOQP, LOQN | right | Metal2 |
| VDD, VSS | bottom of the left straps | Metal3 |

RFIN rises from the bottom edge on Metal3 and the LO wires run along the baseband row on Metal2, so no LO wire runs beside RFIN. The generator, lulgm/layout/rxfe.py, reads the four cells' GDS files, finds each port's Metal2 track by its label, and draws every wire of the top cell through a board that refuses a wire closer than 0.22 um to any shape of another net or of a cell. tests/test_rxfe_layout.py holds the ports to their edges, the LO wires across RFIN, the area under the stretch row, lnta_pair and the switches below the first C1 plate and the guard rings, and fails a missing or wrong cell GDS, a missing port label, a wrong top netlist and a wire 5 nm inside the board's space.

`make build` runs the guard-ring rule, `python -m lulgm.layout.guard_ring`, on every drawn cell and fails on any cell that fails it. Every nmos gate must lie in the hole of a closed ring of p+ substrate taps, and every pmos gate in the hole of a closed ring of n+ well taps in its own n-well. A ring counts only where it works:

- the merged tap diffusion forms a loop around the device's gates;
- contacts run along the whole loop with no stretch longer than 1 um without one (ptap1 and ntap1 space theirs 0.18 um apart);
- Metal1 over the loop forms a loop too;
- that Metal1 is on the net labelled VSS (p+) or VDD (n+), by a connectivity extraction of the metals and vias with the cell's labels. Taps and wells are left out of it, since the substrate joins every p+ tap.

Each failure names the cell, the device by its position and the ring and place that failed. tests/test_guard_ring.py passes lnta_pair and baseband and fails a ring with a diffusion gap, without contacts, with a contact gap of 1.01 um, with a Metal1 break, with Metal1 on another net or on none, a device 0.1 um outside its ring, a pmos without an n+ ring, a missing, garbled or empty GDS and one without tap layers. The planted fault guard_ring_gap leaves out one side of baseband's ring, remakes only its layout and runs the rule as the fault's command, since signoff counts a failing build as a crash.

Three planted faults damage the top cell rxfe. Each remakes only the layouts (`make build/gds/rxfe.gds`), since DRC and LVS read the GDS alone. The bridge and the close wire go straight into the top cell's shapes, because the Board's own 220 nm check would refuse them.

| fault | damage | caught by |
|---|---|---|
| short_lo_i_lo_q | a Metal2 bridge joins the LOIN and LOQN tracks along the bottom of the baseband row | lvs, LOIN and LOQN shorted |
| open_tia_output | the Via2 between the IOUTP escape and its Metal3 output wire is left out | lvs, IOUTP open |
| cut_spacing | the IOUTN output wire stands 200 nm from IOUTP's, under the 0.21 um of M3.b | drc, M3.b |

The two-core `.ci/run` of commit 2121dca passed DRC (no violation in the kit's full deck) and LVS for both cells, lnta_pair with 10 devices and 8 ports and baseband with 32 devices and 18 ports, and caught the four planted faults. signoff reported 2,163.5 um2 for lnta_pair and 2,774 um2 for baseband.

`make pex` flattens each GDS and extracts it with klayout-pex (2.5D, capacitance only) in its own Python 3.12 environment, .venv-kpex, which scripts/setup-kpex makes. kpex writes one device per finger. We merge the fingers of each kit device (those in one Activ region with the same model, four nets, L and W) back into one instance with its ng and its junction areas summed per net, drop shorted dummies (resistors too) and keep every capacitor. signoff simulates those netlists, build/pex/CELL.spice. build/pex/CELL_fingers.spice keeps one device per finger beside each. tests/test_pex.py holds the extracted instance count of every device group of lnta_pair, baseband and bias to the schematic's (lnta_pair MN1 2, MP1 2, MN2 2, MP2 2, RF 1 each; baseband MS 4, MCG 8, MB 4, RL 16; bias MR2 4, MR3, MR4 and MRS 2 each and its 11 other devices 1, told apart by size and by which are diodes since the inner nets of bias carry no labels). Every extraction also counts the instances of each model, W and L in the merged netlist against the schematic's, its subcircuits flattened, and fails the build where one differs, so rxfe (175 instances) and capacitor_arrays (109 cmim units) are held to theirs too. kpex took 4.2 CPU-minutes on rxfe in a run on commit 5e7ef2f, of which its own LVS step took 7 s, against 12 to 22 CPU-s on each other cell.

One 20 by 20 um cmim unit with a Metal1 or Metal2 wire under its middle, extracted by kpex as `make pex` runs it, came back with 1.178 fF between its plates, 2.304 fF from the top plate to ground and 0.029 to 0.032 fF from the top plate to the wire, so the plate capacitance is not counted twice. tests/test_mim_unit.py holds the top plate's parasitics under a tenth of the unit's capacitance and fails on tests/cases/pex_mim_doubled.spice, whose top plate has 0.6 pF to ground. It reads kpex's own netlist, since the wire reaches no device and the cleaning of `make pex` refuses such a net.

### Sign-off on the extracted rxfe

signoff simulates every bench on build/pex/rxfe.spice, the kpex netlist of the whole block. The table sets the figures of the two-core `.ci/run` of commit eec9c7d on the extracted rxfe beside those of `signoff sim signoff/rxfe.toml conv rx s11 supply startup --schematic` on the same commit. NF carries the rx bench's one-sigma error of 1.76 to 1.77 dB at every corner. That run was stopped before signoff wrote its report, so the extracted sigma is the standard deviation of the 40 samples' iq_mismatch_db as their post logs printed it. Every figure holds with 1 pF to ground on each of IOUTP, IOUTN, QOUTP and QOUTN, and since these outputs are the common-gate TIAs' RL loads, with a high impedance, a resistive load lowers the gain.

| row | limit | schematic, tt / ss_hot / ff_cold | extracted, tt / ss_hot / ff_cold |
|---|---|---|---|
| gain, dB | at least 26 | 33.46 / 31.03 / 35.25 | 33.92 / 31.57 / 35.70 |
| nf, dB | at most 10 | 7.62 / 9.72 / 5.96 | 7.12 / 8.59 / 5.56 |
| iip3, dBm | at least -12 | -4.69 / -7.65 / -9.46 | -3.55 / -7.65 / -9.32 |
| sfdr, dB (stretch) | at least 55 | 61.8 / 58.4 / 59.7 | 62.9 / 59.2 / 60.1 |
| idd, mA | at most 1.5 | 0.917 / 0.889 / 0.915 | 0.917 / 0.890 / 0.915 |
| s11 worst, dB (stretch) | at most -8 | -9.22 at ff_cold | -7.86 at ff_cold |
| startup ratios | 0.95 to 1.05 | 1.0000 to 1.0004 | 1.0000 to 1.0004 |
| iq_mismatch, 40-sample sigma, dB | at most 0.2 | 0.109 | 0.123 |
| area, um2 (stretch) | at most 80,000 | | 72,069 |

- The iip3 and iq_mismatch rows both fail on the extracted rxfe at ss, -40 C and 1.14 V with wcs passives, a crossing of the specification's ranges that no sign-off corner reaches. The corners pair slow with hot and fast with cold, and the 40 mismatch samples run at tt only. Neither row is mended there yet, and lulgm:study:crossings lists both.
- Extraction raises the gain by about 0.5 dB at every corner. The nominal I/Q gap grows from 0.002 to 0.06 dB at tt, since the I and Q wiring of the top cell is not a mirror image.
- The NF figures move by less than their error. Both sit under the 10 dB row, but at ss_hot neither the schematic nor the extracted form plus twice its error is under 10 dB, so lulgm:noise:nf_margin stays open.
- At ss_hot on the extracted rxfe, the quiet run still holds 1.1% of the source's noise density at 0.15 us, so the bench moves the noise window to 0.2 us and runs the noise record again. That costs 950 CPU-s.
- The S11 stretch row misses at ff_cold after extraction. Which parasitic moves it has not been traced, and lulgm:s11:extracted lists it.

## Repository

| path | contents |
|---|---|
| lulgm/ | the package: design point reader, netlist and bench writer, ngspice runner, layout generator, extraction |
| designs/rxfe.toml | the second hand-chosen design point |
| netlist/rxfe.spice | the schematic, written by `lulgm netlist` |
| benches/ | ngspice decks written by `lulgm netlist`, and post scripts in benches/post/ |
| signoff/ | rxfe.toml, the locked limits copy and the pending list |
| doc/ | the design review table and notes |
| tests/ | pytest; tests/cases for inputs we write, tests/fixtures for files from elsewhere |

The locked limits copy under signoff/ comes from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .`, run by hand. It is never edited.
