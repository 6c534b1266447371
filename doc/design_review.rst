Design review
=============

This table carries the design review of pulse-harbor into the library. Each row gives the failing case
that the review found, its severity, the fix that the design took, and the test or run that now covers it.
A row whose test is not built yet names its row in ``signoff/pending``, which CI prints on every run.

Rows whose cover exists are judged by ``signoff run signoff/ecl.toml`` on the netlists that
``signoff extract`` writes, at the typical corner typ_3p30V_27C, the slow corner slow_3p135V_125C and the
fast corner fast_3p465V_m40C, with the headroom points added by ``at``. The figures of rows R1, R16 and
R25 come from that run on commit a85228a, those of R23 from the run on commit c3aae34, which redrew the sink,
the figures of ph_divider_hlo and the hold test in R4, R8, R22, R24, R26 and R29 from the run on commit
928550e, which built them, and those of R33 from the run on commit 441b2ce, which redrew the sink again.
The other rows quote the runs of the commits that built their cover. In the run of a85228a the cells
behind them are unchanged. Where a row names a table of the README or of doc/results, the current
figures stand there with their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pair with level-2 bases and level-1 collector loads puts about 1.95 V across its off transistor,
       above BVCEO minimum (1.4 V).
     - high
     - Such pairs are cascoded from VCAS (VCC - 0.15 V), which ph_ecl_tail_bias provides. The headroom
       table lists off devices, the dummy, the cascode and the cascoded pair.
     - Bench ``headroom`` measures every npn13G2 of ph_ecl_latch_static, ph_ecl_tail_bias,
       ph_ecl_latch_hlo and ph_ecl_latch_sink (at SEL 1111), the HLO dummies and off devices included,
       in four states (reading 1 and 0, holding 0 and 1 against the data), and of ph_divider_static, a
       lone ph_ecl_clock_buffer and a lone ph_ecl_output_buffer with A 0.2 V above and below VREF, at
       every combination of -40, 27 and 125 C with 3.135, 3.3 and 3.465 V, at all three corners. Row
       vce_max holds (largest 1.33 V, the clock buffer's first-stage follower XQF1 with its base low, at
       the slow corner, -40 C and 3.465 V, where its VCE is the 370 mV swing plus a cold VBE). Row
       vce_min_on misses at 125 C at the typical and slow corners (R21) and holds elsewhere. Row vcas_drop
       holds (0.14 to 0.16 V). The ring stage is not drawn yet: ``design:block:ph_ring_oscillator``.
   * - R2
     - The CML-to-CMOS input left the PMOS pair's common-mode range hot with VCC high and VDD low, and
       the output path mixed levels.
     - high
     - Every block port is at level 2, and the converter works in current mode with thick-oxide
       mirrors and an sg13_hv_nmos limiter.
     - Not built yet: ``design:cell:ph_cml_to_cmos``, ``ecl:spec:converter_duty``,
       ``ecl:spec:converter_toggle``, ``ecl:spec:thin_oxide_limit``.
   * - R3
     - With 2 ps and 10 ps pulses the node integrates the pulse, so a clean latch falls outside the
       factor-2 upset band.
     - high
     - Pulses of 0.1 ps rise and 0.5 ps fall, a row that RL C is at least four fall times, and C from
       extracted wiring plus junction capacitances, compared once with a loop-opened AC run.
     - Not built yet: ``ecl:spec:upset_band_low``, ``ecl:spec:upset_band_high``,
       ``ecl:spec:upset_pulse_short``, ``design:study:upset``.
   * - R4
     - The HLO latch fails the logic check in its latch phase, because its low output is only
       VCC - Ilatch RL.
     - high
     - The HLO latch states its 150 mV latch-phase swing, its D inputs are driven at that swing, and IL
       is held by a fixture sink.
     - The logic check of ``signoff run signoff/ecl.toml`` passes for ph_ecl_latch_hlo on its Liberty
       files at typical and slow and on its Verilog model at fast, with D at VCC - 0.15 V and VCC, Q
       read as 0 at VCC - 0.1 V or below and as 1 at VCC - 0.05 V or above, and a 1.5 mA source on IL
       beside the tail bias cell. Row swing_hlo_latched holds (131.9 mV at slow, 147.5 mV at most),
       and its hand row swing_hlo_hand gives 0.87 to 1.06 of Ilatch x RL. In the signoff run of commit
       928550e the logic check also passes for ph_divider_hlo at all three corners, run at code 12,
       because at code 6 its 150 mV latch-phase output is no larger than the spread of the output
       followers' VBE over temperature, so no single pair of output levels serves every corner.
   * - R5
     - slice.toml of kind analog is refused with only two corners.
     - high
     - slice.toml gets a fast corner (ff, bcs, -40 C, supplies high).
     - Not built yet: ``design:config:slice``.
   * - R6
     - A 150 GHz input reached the CMOS counter at 4.7 GHz, above what a 1.2 V flip-flop toggles at the
       slow corner.
     - high
     - The prescaler has six stages, so the counter sees 1.17 GHz, and a row requires toggling at
       1.2 GHz at the slow corner.
     - Not built yet: ``design:block:ph_prescaler``, ``ecl:spec:converter_toggle``.
   * - R7
     - The budget lines filled the CI time before installs and flows, and the rate sweep did not fit
       on 2 cores.
     - high
     - CI is held to a wall-time line on 2 cores and prints each step's time. Sweeps belong to
       ``make study``.
     - ``.ci/run`` prints the time of each step. The README's budget table gives every line beside the
       last run, the characterisation and the static divider's 1 GHz transients included. The
       characteriser batches the runs of one latch at one corner into 12 ngspice processes and runs two
       at a time, one thread each. The static divider's edge counts at its locked rates run in CI, and
       its full sweep runs in ``make study``.
   * - R8
     - The hold bound VT / RL is loose by a factor of 2, so a broken hold bench still catches the
       planted 0.95 VT / RL fault.
     - medium
     - The measured edge must also lie within 35 % of 2 VT / RL, and a second fault sets the sink to
       0.9 times the measured edge. The sink has 0.25 mA units, and the study codes are 12, 6, 4 and 3.
     - Bench ``hold`` bisects the hold edge of the extracted HLO latch, and row hold_bound holds it
       above VT / RL at every corner (the hold tables of doc/results/divider_rate.md). In the signoff
       run of commit 928550e the latch holds on the extracted sink at code 6 at every corner (row
       hold_nominal), and the faults sink_below_bound and sink_below_edge (README, Hold test) each fail
       row hold_nominal. Row hold_edge missed in that run (R24). The sink's weights changed later (R19).
   * - R9
     - One sink shared by two HLO latches splits its current by mismatch and wiring.
     - medium
     - One ph_ecl_latch_sink per HLO latch, both on the same SEL bits.
     - Bench ``sink`` runs two HLO latches, each on its own sink, with the SEL lines shared, and
       prints both latch currents at every code, each held by rows sink_code3 to sink_code12. Row
       sink_mismatch holds the two latch currents of ph_divider_hlo at code 6 (README, HLO divider).
   * - R10
     - Low-current prescaler stages have a smaller VBE, which pushes their tails above BVCEO when hot.
     - medium
     - Each stage's emitter resistor drops 0.6 V plus its VBE deficit against the 1.5 mA value. The
       latch generator sizes the tail resistor this way for any current it is given.
     - The headroom bench covers the full-current latch. The lower-current latches are not signed off
       yet: ``design:cell:ph_ecl_latch_static_i1p5``, ``design:cell:ph_ecl_latch_static_i0p75``,
       ``design:cell:ph_ecl_latch_static_i0p375``.
   * - R11
     - The VBE values and the 420 GHz fT peak did not match the typical model and ignored self-heating.
     - low
     - The headroom table uses VBE of 0.90, 0.82 and 0.95 V, and fT is quoted as the process
       specification's 350 GHz.
     - Bench ``bias`` prints the clock pair's fT at its operating point beside the model's peak, with
       self-heating on. It gives 321 GHz against a 341 GHz peak at the typical corner (row
       clock_ft_ratio, 0.94 to 0.98 over the three corners), and the peak against that 350 GHz (row
       ft_peak_hand). Bench ``headroom`` holds the conducting clock transistor's VCE to the
       table's VBE within 0.15 V at every point (row clock_on_vs_table, 0.07 to 0.10 V below it).

Second round
------------

A second review read the design again once the first cells were signed off. It added the fast corner
and five locked rows, and a reviewer of the changed design added R17 to R20. Two of that reviewer's
findings did not hold and are listed after the table, so that they are not raised again.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The divider clock inputs came through ESD-protected sg13g2_io pads of about 1 pF. Against the
       25 ohm of a 50 ohm source and the termination, that passes about 6 GHz, so both dividers would
       stop at the pad and the chip could not tell them apart, while every row passed because the rate
       benches drive the clock buffer directly.
     - high
     - The divider clock inputs use the project's own ground-signal-ground TopMetal2 probe pads without
       ESD, under 60 fF. sg13g2_io pads serve every other signal.
     - Not built yet: ``design:cell:ph_probe_pad``, ``design:block:ph_slice_static`` and
       ``design:block:ph_slice_hlo``, whose rows hold the slice bench from the probe pad at each
       divider's highest rate.
   * - R13
     - One reset cleared both the ripple counter and the select register, so SEL became 0000 and the
       HLO latch had no latch current. A rate measured after a counter reset belonged to code 0.
     - high
     - The counter has its own CNT_RST_N. The select register has SEL_RST_N and resets to code 6
       (SEL 1000), with bit 3 stored inverted.
     - Not built yet: ``design:block:ph_counter_block``, whose row holds the rule and the Icarus test.
   * - R14
     - The tail current is largest with the resistors at bcs and VCC high, and no corner had them. A
       3.25 mA typical tail reaches about 3.6 mA there, above the 3.5 mA of an Nx = 1 read transistor
       that carries it fully.
     - high
     - The fast corner (ff, HBT, resistor and capacitor bcs, 3.465 V, -40 C) and row
       collector_current_max, which holds every npn13G2 at 3.5 mA per emitter at -40 and 125 C with
       VCC at 3.465 V, at every corner.
     - Bench ``headroom`` prints the largest collector current per emitter over its four states, and row
       collector_current_hand compares it with the drop across RE over RE in the same state (0.977 to 0.998).
       The first run with the fast corner gave 3.76 mA on a read transistor at the fast corner, 125 C and
       3.465 V, so ph_ecl_tail_bias was resized. Shorter R1 and R2 flatten the tail's rise with temperature,
       and a larger RA and RB divider, a shorter RS and the shunt pair at Nx = 2 cut its rise with VCC. The
       row now holds, with 3.37 mA on a latch transistor holding a 1 at that point and 2.46 to 3.37 mA over
       its six points. The tail currents that followed are in the README (Static latch and tail bias).
   * - R15
     - No row ran the prescaler at the rates that the dividers feed it. A stage that stops at 15 GHz,
       or a divider output too small to clock it, passed every row.
     - high
     - Four chain rows drive each divider's clock buffer at its highest rate with ph_prescaler on its
       outputs.
     - Not built yet: ``ecl:spec:static_chain_typ``, ``ecl:spec:static_chain_slow``,
       ``ecl:spec:hlo_chain_typ``, ``ecl:spec:hlo_chain_slow``, ``design:block:ph_prescaler``,
       ``design:bench:chain``.
   * - R16
     - A divider whose clock crosses slowly oscillates while both latches are partly transparent. One
       cascoded stage gives a gain of about 6 at most, so a 400 mV sine at 1 GHz leaves it with
       transitions near 100 ps.
     - high
     - The clock buffer is a limiting amplifier of two cascoded stages, with its output transition
       held at 30 ps or less at 1 GHz.
     - Bench ``clock`` drives ph_ecl_clock_buffer, loaded by a divider's two static latches, with a
       400 mV peak-to-peak sine at 1 GHz. Row clock_transition holds its slowest 20 to 80 % transition
       at 30 ps or less, and row clock_transition_hand sets it against the DC gain and the
       sine's slope (the clock table of the README, Clock buffer and static divider). Bench ``edges``
       counts exactly 32 rising edges of ph_divider_static at 1 GHz at all three corners (row static_low_rate). The HLO divider's row waits for that block
       (``ecl:spec:hlo_low_rate``).
   * - R17
     - Counting only the prescaler output passes a stage that free-runs within 25 % of its rate for
       most start phases, and a chain that starts balanced needs up to 63 input cycles to reach its
       last stage.
     - high
     - The chain rows count the rising edges of all seven outputs (64, 32, 16, 8, 4, 2 and 1 over 128
       input cycles after 80 of settling) and print the summed distance, which must be 0. The slice
       bench stops at the first prescaler stage. The ecl run has a line of its own in the README's
       budget table.
     - Not built yet: the chain rows of R15 and ``design:bench:chain``, whose tests put one output
       short and another over.
   * - R18
     - With the two-stage clock buffer in every divider, the prescaler and ring stages pushed the ring
       slice's tails to about 55 mA against the 50 mA slice budget.
     - medium
     - Only a divider under test has ph_ecl_clock_buffer. Prescaler and ring stages use the one-stage
       ph_ecl_clock_stage.
     - Not built yet: ``design:cell:ph_ecl_clock_stage``, ``design:block:ph_prescaler`` (slice current
       from measured stage currents) and ``design:config:slice``.
   * - R19
     - A binary sink at SEL 1111 gives 3.75 mA through the Nx = 1 latch pair, above 3.5 mA, and the
       collector-current row saw only the code that its bench set.
     - medium
     - The sink's bits are weighted 1, 2, 3 and 6 units, so the largest setting is 3.0 mA, and the
       collector-current row is measured at SEL 1111. Code 6 is SEL 1000.
     - The sink's schematic and layout have 1, 2, 3 and 6 units on SEL[0] to SEL[3], and bench
       ``sink`` prints the current at SEL 1111 at the three corners (the sink table of the README, HLO
       latch and its sink). The headroom bench runs at SEL 1111, where row collector_current_max holds
       (the collector-current table of the README, Static latch and tail bias). Since R23 the sink is
       one device, whose branches are sized so that code 12 sits under 3.0 mA and codes 3 to 8 slightly
       over.
   * - R20
     - No test checked that the select register resets to code 6, so a block that stored the wrong
       bit inverted would still pass the shift test.
     - medium
     - The gate-level test checks SEL 1000 on every segment after SEL_RST_N, and SEL unchanged after
       CNT_RST_N.
     - Not built yet: ``design:block:ph_counter_block``.
   * - R21
     - At code 12 and 125 C the Nx = 1 latch clock pair of the HLO latch leaves part of its current on
       its off side, because its 300 mV clock less the ohmic drop of the on device does not switch it
       fully. The off latch transistor carries that current with its base-collector junction forward by
       the output swing, at a VCE under row vce_min_on. Found by the headroom bench.
     - medium
     - None. The latch clock pair stays at Nx = 1. With Nx = 2 the compact HLO divider's highest rate
       at code 6 at the slow corner fell from 61.62 to 59.65 GHz (3.2 %, against the 2 % that the
       change was allowed to cost), in two bisections of ``python3 -m study.rate`` on the extracted blocks of
       commit 047f5ec and of the same commit with QC3 and QC4 at Nx = 2, and at 1 GHz the Nx = 2 block
       followed the clock for the whole counting window at the slow corner. Codes 6 and below keep the
       off current under 10 uA.
     - Row vce_min_on misses at 125 C at typical and slow (the misses table of the README, Rows that
       the HLO divider misses, and ``ecl:spec:vce_min_on``).
   * - R22
     - Self-heating of the Nx = 1 latch pair (11 K/mW, about 5 ns) unbalances the HLO latch for
       several ns after a state is written against one held for long. In a probe of the extracted latch
       on a schematic sink at code 6 at the slow corner, the held difference dipped to 107 mV before it
       settled at 124 mV. In an earlier schematic probe with D at the 150 mV swing, the written state
       was lost.
     - medium
     - None in the cell. The hold test must write each state after the opposite one was held for
       20 ns or more.
     - Bench ``hold`` writes each state after the opposite one was held for 20 ns. The on latch
       transistor then runs 8 to 17 K hotter than the off one, and the hold edge rises (R24). In
       ph_divider_hlo at the slow corner the same effect made the first block follow the clock for its
       first 19 ns at 1 GHz, 34 rising edges instead of 32, where a run with self-heating off in the
       model gave 32. The compact block of commit 047f5ec follows it for longer, and gives 32 with
       self-heating off (the misses table of the README, ``ecl:spec:hlo_low_rate`` and
       ``ecl:spec:edges_period_hand``).

Two findings of the second round did not hold:

- The plus and minus 10 % current rows were said to be unable to hold at both the slow and the fast
  corner, because rppd spreads by 1.22. The tail's VBE moves against the resistor spread at these
  corners. The extracted tail holds row tail_current at every corner (the tail table of the README,
  Static latch and tail bias), and the single-device sink of R23 holds row sink_code6 (the sink table
  of the README, HLO latch and its sink).
- A corner without a Liberty file was said to fail the Liberty and arcs checks for every cell. signoff
  judges Liberty and arcs only at the corners that name a lib, and in the signoff run of commit 92cf7e3
  it ran the logic check at the fast corner on the Verilog models, where it passed. The fast Liberty stands pending as
  ``design:view:fast_liberty``.

Third round
-----------

After both latches and the sink were signed off as cells, a probe ran two extracted latches of each kind
in a bare divide-by-two loop on an ideal clock, and bisected one HLO latch's hold edge. A reviewer then
read the design as changed and added R26 to R30.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R23
     - Twelve unit transistors on IL put twelve collectors and about 14 fF of wiring on the latch clock
       pair's common emitter, which only the latch current discharges. The bare HLO loop at code 6 fell
       from 80 to 69 GHz at the slow corner, under the 75 GHz row.
     - high
     - The sink becomes one npn13G2 (Nx = 2) with four switched rppd branches weighted 1, 2, 3 and 6
       units.
     - ph_ecl_latch_sink is one npn13G2 (Nx = 2) whose emitter feeds branches of 1, 2, 3 and 6 rppd
       units, each branch through one sg13_lv_nmos switch. It passes drc, lvs, pex, lef and original in
       the signoff run of commit c3aae34, 28.80 um wide against 81.12 um before. Bench ``sink`` measures
       6.2 fF on IL at code 6 at the typical corner (7.1 fF at slow, 5.5 fF at fast) by an AC run, and
       a 20 mV triangle on IL agrees within 1.5 % (row sink_il_capacitance_second). The same AC run
       on the twelve-unit sink gave 47.5 fF at typical. Every sink row holds at the three corners.
       Rows hlo_high_rate_typ and hlo_high_rate_slow wait for ph_divider_hlo. Commit 441b2ce redrew the
       sink 20.16 um wide with one rppd a branch and fewer switch fingers (R33), and its IL capacitance
       stayed at 6.2 fF at typical.
   * - R24
     - The hold row set the measured edge against 2 VT / RL, while the npn13G2 emitter resistance
       degenerates the pair, so a correct latch held down to 1.6 to 1.8 times that value and failed.
     - high
     - The row sets the edge against 2 VT / (RL - RE), with RE from the corner's model, in the band 0.65
       to 1.35.
     - Row hold_edge missed at all three corners in the signoff run of commit 928550e. R31 and R34
       replaced its estimate and its write, and the hold tables of doc/results/divider_rate.md give the
       edges of the current latch over each estimate. The probe's 1.13 to 1.22 left out the 20 ns hold of the
       opposite state (R22) and D turning back in the latch phase. Bisected without both, the bench
       gives 1.20 to 1.27, without the turn 1.37 to 1.44, without the hold 1.33 to 1.40. The two
       faults fail row hold_nominal. RE from the model agrees with an open-collector run within 3 %
       (row hold_re_second).
   * - R25
     - Near its highest rate a divider keeps the right count of zero crossings with an output of 10 to
       20 mV, which no following stage can use.
     - medium
     - Output edges count only with 50 mV of hysteresis on the differential output, in the rate rows,
       the chain rows and the sweep.
     - Bench ``edges`` and the rate sweep of ``make study`` count a rising edge when Y - Y_N passes
       +50 mV after it was last below -50 mV. The counter's tests put in a wiggle of 49 mV, a dip to
       -49 mV, an edge that reaches +50 mV just after the window and a count of 33. The static divider
       gives 32 edges at 80 GHz at typical with Y - Y_N from -199 to +196 mV, and 32 at 60 GHz at slow
       with -173 to +173 mV. At 115 GHz it gives none, with an output that stays between +123 and
       +170 mV. ph_divider_hlo gives none at 100 GHz at typical (the misses table of the README). The
       chain rows wait for the prescaler.
   * - R26
     - A fixed 50 mV hold margin is 1.5 VT at 125 C but 2.5 VT at -40 C, which pushes a correct latch to
       the edge of the hold band at the fast corner.
     - high
     - A state is held when the output keeps its sign and at least 2 VT at the run's temperature.
     - Bench ``hold`` uses 2 VT at the run's temperature. Rows hold_nominal and hold_bound hold at
       three corners in the signoff run of commit 928550e, and row hold_edge missed there (R24).
   * - R27
     - Code 4 lies under the slow corner's hold edge, so the upset band cannot pass there.
     - high
     - The upset study runs codes 12, 8 and 6 at the slow corner and reports code 4 there as holding no
       state. The lock gains row sink_code8.
     - Bench ``sink`` prints the code-8 current (SEL 1010) for row sink_code8 (the sink table of the
       README, HLO latch and its sink). The upset study is not built yet (``ecl:spec:upset_band_low``
       and the other upset rows).
   * - R28
     - The KLayout post-step of the CMOS cells had no answer to the flip-flop's M1.b and Metal2-at-the-rail
       errors, and a blind mend shorted Q to VSS.
     - high
     - Metal2 stays off the rail tracks, Metal1 pads grow only along their own track, and every mend is
       checked against the nets.
     - Not built yet: ``design:cell:ph_dfrbp_1`` and ``design:tech:lclayout``.
   * - R29
     - The bare HLO loop made 80 GHz at the slow corner, and hysteresis, the clock buffer, the output
       followers and the sink's collector all cost speed against a row at 75 GHz.
     - medium
     - None yet. The complete HLO divider is run at 75 GHz at the slow corner as soon as it exists.
     - ph_divider_hlo gives 0 edges at 75 GHz at the slow corner and at 100 GHz at typical in the
       signoff run of commit 928550e. ``make study`` at commit b1417b8 puts its highest rate at code 6
       at 55.6 GHz (slow) and 83.0 GHz (typical), 19.4 GHz under the slow row and under the static
       divider's. The clock nets carry 53 and 50 fF of
       extracted wiring against 14.5 fF in the static divider, 19.7 fF of it between CLK and CLK_N,
       mostly the two parallel Metal4 lines inside each HLO latch that join its read and latch clock
       pairs. At 60 GHz CLK - CLK_N at the latches swings half as far as in the static divider. The
       compact latch of R32 removed those lines, and the block still misses both rows
       (``ecl:spec:hlo_high_rate_slow``, ``ecl:spec:hlo_high_rate_typ``).
   * - R30
     - The budget lines summed to the whole CI line, with no line for installs or OpenROAD.
     - low
     - New lines for installs, for layout with lclayout and OpenROAD, for characterisation, for pytest
       and for the signoff run of each configuration.
     - ``.ci/run`` prints each step's time. The README's budget table gives each line beside the last
       run. The lines of the cmos and slice runs (5 and 4 minutes) wait for their configurations.

Fourth round
------------

After both dividers landed, a CI run on two cores, a probe of the extracted blocks and a timing of
signoff's own decks found three faults in the design, and a reviewer's reading of the changed design
added five more. R33, R36 and R37 are covered by the redrawn sink and the budget figures, and R31, R32, R34 and
R38 by the compact HLO latch of commit 047f5ec, the wiring bench and the hold bench's write from rest. R35
waits for the upset bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The hold estimate 2 VT / (RL - RE) is the edge of bistability, while a held state must keep 2 VT,
       which a degenerated pair reaches only at 2 VT / (RL tanh(1 - RE / RL)).
     - high
     - The estimate is 2 VT / (RL tanh(1 - RE / RL)), the band 0.8 to 1.35, and the row's figure is
       hold.edge_over_margin_estimate.
     - Bench ``hold`` prints hold.edge_over_margin_estimate, the edge bisected from rest over the margin
       estimate, and row hold_edge holds at the three corners. Row hold_estimate_hand holds the estimate
       against its hand value (README, Hold test). The figures are in the hold tables of
       doc/results/divider_rate.md.
   * - R32
     - The HLO block carries three to four times the static block's wiring load on its clock nets, so
       the study compares wiring, not latches.
     - high
     - ph_ecl_latch_hlo is redrawn narrower with its clock pairs side by side, under rows hlo_wiring and
       static_wiring.
     - ph_ecl_latch_hlo is 81.60 um wide (84.48 um before), with each clock joining the bases of two
       neighbouring devices on Metal1, and the block's clock trunks run apart. Bench ``wiring`` holds
       the HLO block's load on each of the six nets within row hlo_wiring and the static block within
       row static_wiring (the net-load table of doc/results/divider_rate.md). Its highest rate at code
       6 rose above that of R29 at both corners (the rate table of doc/results/divider_rate.md), and
       rows hlo_high_rate_typ and hlo_high_rate_slow still miss (``ecl:spec:hlo_high_rate_typ``,
       ``ecl:spec:hlo_high_rate_slow``).
   * - R33
     - signoff's logic transient of ph_divider_hlo took 156 s against 10 s for ph_divider_static, at 11
       Newton iterations a time point against 3, and CI took 52 min on two cores.
     - high
     - The sink's switches are drawn with fewer, wider fingers, each tied to the substrate at its foot,
       and the sink with one rppd a branch.
     - See the cause and the figures below the table. ph_ecl_latch_sink passes drc, lvs, pex, lef and
       original, and every sink row holds at the three corners in the signoff run of commit 441b2ce.
       Bench ``edges`` prints the cost of both dividers' 1 GHz transients (rows budget_iterations,
       budget_wall_second and the stretch row budget_wall). The wall-time line of 2 is missed
       (``design:budget:divider_transient``).
   * - R34
     - The stressed hold edge sits 1.32 times above the margin estimate at the slow corner, 2.3 % under
       the band's top.
     - high
     - Row hold_edge is judged on the edge bisected from rest, and the stressed edge stays in row
       hold_nominal, the faults and the hold table of ``make study``.
     - Bench ``hold`` bisects from rest in CI and after the stressed write too in ``make study``. Row
       hold_edge holds, and both faults still fail row hold_nominal.
   * - R35
     - Code 4 lies under the stressed hold edge at the typical corner, so an upset bench that wrote its
       state the stressed way would find no state at a locked code.
     - medium
     - The upset runs write their state from rest, and the hold table reports both edges.
     - The hold tables of doc/results/divider_rate.md give both edges and the codes that hold after
       each write. The upset bench is not built yet (``design:study:upset``).
   * - R36
     - With the HLO cost halved, the budget lines still came to about 64 min against the project's
       limit of 60.
     - high
     - Four cuts: the HLO switch fingers (R33), the hold bisection from rest only in CI, upset charges
       bisected to 10 % in CI, and the prescaler latches' Liberty as a later view. ``make`` leaves out
       the chain rows and the study.
     - The README's budget table times a CI run on two cores step by step, with signoff's checks apart
       (``python3 -m study.timing``). The other three cuts come with their parts.
   * - R37
     - A ratio of 2 on signoff's logic run cannot be reached by redrawing the switches.
     - medium
     - The ratio lines apply to the edge bench's 80-cycle transient at 1 GHz.
     - Rows budget_wall and budget_iterations on bench ``edges``. ``python3 -m study.timing`` prints
       the logic runs' ratio, which is not held to 2.
   * - R38
     - Row hlo_wiring could be met by making the static block worse, counted a capacitor between CLK and
       CLK_N once, and read a missing net as zero.
     - medium
     - A net takes every node joined to it through wiring resistors, a capacitor to its partner counts
       twice, and row static_wiring holds the static block.
     - Bench ``wiring`` sums each net so, and fails on a missing net, a zero sum, an unparsed value or
       line and a wiring resistor that joins two nets. Its tests cover each of these, a capacitor behind
       a wiring resistor and one to the partner, and the larger of two unequal ratios in both orders.
       Row wiring_second holds the static block's CLK within 0.1 % of an AC run of its wiring with
       CLK_N driven in opposite phase.
   * - R39
     - Four statements claimed more than the design gives.
     - low
     - The tail current's lowest value, the stressed write's clock phase, the clock buffer's gain and the HLO
       chain rows were reworded. The circuit is unchanged.
     - The README and signoff/pending.
   * - R40
     - Wide Metal2 lines stood 0.21 to 0.23 um apart, under M2.e, in ph_ecl_latch_sink and ph_ecl_clock_buffer
       and so in both dividers, and signoff's DRC did not show it.
     - high
     - The sink's drain bars stand 0.24 um apart and the clock buffer's emitter band 0.24 um above the tail
       emitter plate.
     - ``layout/wide_space.py`` measures M1.e, M1.f, Mn.e and Mn.f between any two lines, and pytest runs
       it on every cell (README, Layout).

The cause of R33 was run apart on the extracted ph_divider_hlo of commit 0cc4448, with its sinks'
48 sg13_lv_nmos fingers of 4 um, by rewriting copies of the netlist in a probe that is not committed.
Each case prints ngspice's ``rusage all``. signoff's own logic deck at the typical corner (192 ns,
reltol 1e-3 and trtol 0.5), five cases side by side on eight cores:

.. list-table::
   :header-rows: 1

   * - Case
     - Newton iterations
     - Time points
     - Load
     - Factor
     - Wall
   * - as extracted
     - 78753
     - 7133
     - 32.1 s
     - 38.6 s
     - 77.7 s
   * - every VEE piece under the fingers joined to VEE
     - 16622
     - 5629
     - 6.5 s
     - 4.9 s
     - 13.8 s
   * - only the fingers' bulks joined to VEE
     - 16750
     - 5603
     - 7.4 s
     - 6.7 s
     - 16.9 s
   * - each switch one device of its fingers, on VEE
     - 16754
     - 5639
     - 3.9 s
     - 5.4 s
     - 11.4 s
   * - switches replaced by resistors
     - 16882
     - 5609
     - 3.1 s
     - 4.1 s
     - 9.2 s

Magic gives each finger's body a node of its own, joined to VEE through 150 to 1615 ohm of substrate
from the one tie at the end of the switches, and a source node joined through 13 to 25 ohm. Joining the
bodies alone brings the deck back to 3 iterations a time point, so the bulk connection caused the
iterations, and the finger count and the PSP evaluation then set the rest of the time.

The edge bench's 80-cycle transient at 1 GHz at the typical corner (reltol 1e-4 and a 2 ps step), six
cases side by side on eight cores, took 3.1 iterations a time point in every case, the static divider's
3.10 included. There the cost was the load and the factor time:

.. list-table::
   :header-rows: 1

   * - Case
     - Load
     - Factor
     - Wall
   * - ph_divider_hlo as extracted
     - 59.9 s
     - 44.2 s
     - 117.8 s
   * - every VEE piece under the fingers joined to VEE
     - 58.0 s
     - 33.4 s
     - 103.4 s
   * - only the bulks joined to VEE
     - 60.3 s
     - 39.6 s
     - 113.1 s
   * - each switch one device
     - 35.4 s
     - 34.0 s
     - 81.1 s
   * - switches replaced by resistors
     - 28.3 s
     - 37.1 s
     - 76.4 s
   * - ph_divider_static
     - 18.4 s
     - 12.4 s
     - 35.7 s

Each 4 um finger cost about 0.65 s of load, and the sinks' pieces of VEE about 11 s of factor time. The
sink was therefore redrawn (commit 441b2ce): one rppd a branch, switches of one, one, two and three
fingers of at most 16 um, a ptap strip under each switch's sources, and drain and emitter wiring with
rows of vias. Its bodies now sit 1.1 to 1.9 kohm from VEE, through the long fingers, and signoff's logic
deck of the redrawn block took 2.95 iterations a time point. The same three runs side by side on eight
cores gave 110.3 s for the old block (1300 equations, 22944 matrix entries after fill-in), 73.8 s for
the redrawn one (949 and 16938) and 35.8 s for ph_divider_static (633 and 8749). With the VEE and VCC
pieces of each netlist joined into their ports, the redrawn block took 50.7 s against 26.4 s, and with
its switches replaced by resistors as well, 40.4 s. The supply mesh, whose pieces are 123 equations of
the HLO block against 73 of the static block, and the 40 npn13G2, 30 resistors (28 rppd and 2 rhigh) and 14 switch fingers
against 30 npn13G2 and 18 resistors, make up the remaining ratio. The compact HLO block of
R32 did not cut the matrix. In the CI run of commit c8fbb41 it has 954 equations against 949. The time of
its 1 GHz transient in bench ``edges`` on two cores is in the README's budget table.
