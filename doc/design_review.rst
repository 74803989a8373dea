Design review table
===================

The block is rxfe: two self-biased inverter LNTAs on RFIN, four passive mixer switches fed dc-coupled, and four common-gate TIAs with C1 and CM, biased from one on-block reference. This table keeps one row per finding of the plan's design review (R1 to R12) and one per case of its second review (S1 to S5). Each row says what we did and which test, bench or run covers it. Where that comes with a later part, the row says so and signoff/pending holds the item.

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
     - RF is its own design variable (lnta.rf). The model names the two Rout apart when it lands.
     - The gain row at three corners. The model test (pending, lulgm:model:gain).
   * - R5
     - The LNTAs give under 0.2 pF at RFIN, short of the 0.4 to 0.65 pF the match needs.
     - high
     - CIN is on the block and sized by the design point. The second review turned this around, see S4.
     - The s11 row (pending, no bench yet) and the gain row.
   * - R6
     - Tables without VSB under-predict switch Ron by 2.1 times.
     - medium
     - Tables over VSB and a switch table come with the device tables.
     - Pending, lulgm:tables:gm_id.
   * - R7
     - C1 and CM were read three ways.
     - medium
     - C1 and CM are separate entries of the design point (tia.c1, tia.cm). The model takes Cd = CM + 2C1 when it lands.
     - The model test (pending, lulgm:model:gain).
   * - R8
     - Mismatch is drawn per instance, so layout matching does not lower the sigma.
     - high
     - The design reader refuses an LNTA device of fewer than eight instances and an RL, common-gate device or sink of fewer than four.
     - tests/test_design.py. The iq_mismatch row over 40 samples.
   * - R9
     - trnoise does not repeat under a seed.
     - high
     - The rx bench will use seeded trrandom sources.
     - Pending, the rx bench is not built.
   * - R10
     - Noise sources sized at baseband carry the 1/f density at RF.
     - high
     - The sources will take their density where they act.
     - Pending, lulgm:noise:trnoise_check.
   * - R11
     - The TIA-load fault could pass on a stale extraction.
     - medium
     - The fault cuts all four loads and rebuilds layout and extraction.
     - Pending, lulgm:fault:tia_load_quarter.
   * - R12
     - CI time on two cores.
     - high
     - CI prints its wall time and core count. The conv bench drives the LO from the time variable, see the note on the LO sources below.
     - .ci/run output.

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
     - Not built yet. The rx bench is to insert its sources into a temporary copy of the extracted netlist at each run, and to fail when a noisy device has no source.
     - Pending, lulgm:noise:extracted_sources.
   * - S3
     - The 6 us record has 0.9 dB of error, so a true NF near 10.8 dB can pass.
     - Not built yet. An nf row stays pending until the 60 us form on the extracted netlist, plus twice its error, is at most 10 dB at every corner, after each design change.
     - Pending, lulgm:noise:nf_margin.
   * - S4
     - An LNTA wide enough for a series header is too large for the input match.
     - The headroom probe holds. Diode-connected probes at 0.4 mA, ss and -40 C gave 0.53 V of nmos VGS and 0.56 V of pmos VSG with 160 um and 240 um of width, which leaves a header 53 mV at 1.14 V. We dropped the header. The pmos gate is ac-coupled to RFIN and biased through an rppd from a mirror, so the pmos sets the current. An ac analysis at 2.44 GHz of the block with the LO static still gives about 0.9 pF at RFIN (see the note below), so the match is not met. Still open.
     - Pending, lulgm:design:rfin_capacitance, with the figures.
   * - S5
     - The conv bench measures before the LO start-up offset has decayed.
     - The conv post script fits an offset and a decaying exponential beside the tone, with the time constant searched. A synthetic record with 75 mV decaying in 80 ns beside an 11 mV tone reads within 0.02 dB. Fixed.
     - tests/test_post_conv.py. The settle comparison below.

Notes on the first design point
-------------------------------

RFIN admittance
   A one-off ac deck, not committed, ran netlist/rxfe.spice of commit a7e8096 at 2.44 GHz with the LO static and gave the parallel capacitance and resistance at RFIN below. CIN is 0.15 pF of the capacitance, and most of the rest is the Miller capacitance of the two inverters seen through CCN and CCP. With both nmos gates on RFIN (the netlist before the split described next) the figures were within 0.1 pF of these. A 200 ohm match within 3 to 10 nH needs 0.4 to 0.65 pF.

   ======================  ===========  ==========
   condition               capacitance  resistance
   ======================  ===========  ==========
   tt                      0.84 pF      376 ohm
   ss_hot                  0.88 pF      265 ohm
   ff_cold                 0.82 pF      442 ohm
   ss, -40 C, 1.14 V       0.86 pF      147 ohm
   ======================  ===========  ==========

I/Q mismatch and the shared gate
   With both nmos gates on RFIN, the 40-sample sigma of iq_mismatch_db came out at 0.43 dB at tt (`signoff run signoff/rxfe.toml` on that netlist, which was never committed). Operating points of the same 40 samples showed why. The two inverters cannot both sit at their own trip point on one gate, so their trip-point mismatch reaches the outputs multiplied by their gain. The I and Q outputs then differed by 8.4 mV (sigma), and the mismatch followed that difference at -0.049 dB/mV through the dc current of the switches into the TIAs. The rest had a sigma of 0.13 dB. Each nmos gate now has its own coupling capacitor CCN and closes its own RF loop, and RDC gives RFIN its dc level. `signoff run signoff/rxfe.toml --only spec` gave a sigma of 0.114 dB on the netlist of commit 3a1c517, and 0.077 dB on that of commit 2a1152d, after the bias changes of the headroom note below.

LO sources
   Pulse sources put eight breakpoints in each LO period, and ngspice cuts its step after each one. These are one-off runs of benches/conv.sp at tt with its LO sources and step limit changed for the comparison, not committed. A 50 ns run on the shared-gate netlist took 17,748 time points with pulse sources and 4,257 with the same trapezoids computed from the time variable. With no breakpoints the edges fall between time points, so the step limit decides the accuracy. On the netlist of commit 3a1c517 without mismatch, the I and Q gains read 29.94 and 29.92 dB with pulse sources, 29.91 and 29.86 dB with a 20 ps step limit, 30.12 and 30.13 dB with 10 ps, and 30.17 and 30.16 dB with 5 ps. The bench uses 10 ps. A run took 152 s against 253 s with pulse sources, with eight runs sharing the cores.

Offset decay in conv
   Sample 17 of the 40 in the spec run on the netlist of commit 3a1c517 (the largest mismatch of that run) was run again from signoff's own deck with a 1.5 us record. Measured after 0.25 us it gave 29.738 and 29.996 dB, and after 1 us 29.715 and 30.001 dB. The two windows agree within 0.03 dB, which is the size of the window-to-window spread of the bench itself.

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
