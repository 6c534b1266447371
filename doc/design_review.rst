Design review
=============

This table carries the review of the architecture into the library. Each row gives the failing case that
the review found, its severity, the fix that the design took, and the test or run that now covers it.
A row whose test is not built yet names its row in ``signoff/pending``, which CI prints on every run.

Rows whose cover exists are judged by ``signoff run signoff/ecl.toml`` on the netlists that
``signoff extract`` writes. The figures quoted below come from that run on this commit (typical corner
typ_3p30V_27C and slow corner slow_3p135V_125C, with the headroom points added by ``at``).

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
     - Bench ``headroom`` measures every npn13G2 of ph_ecl_latch_static and ph_ecl_tail_bias in four
       states (reading 1 and 0, holding 0 and 1 against the data) at every combination of -40, 27 and
       125 C with 3.135, 3.3 and 3.465 V, at both corners. Rows vce_max (largest 1.22 V, the off clock
       transistor at -40 C and 3.465 V) and vce_min_on (smallest 0.56 V) hold. Row vcas_drop holds
       (0.15 to 0.16 V). The cascoded cells themselves (clock buffer, ring stage) are not drawn yet:
       ``design:cell:ph_ecl_clock_buffer`` and ``design:block:ph_ring_oscillator``.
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
     - Not built yet: ``design:cell:ph_ecl_latch_hlo``, ``ecl:spec:swing_hlo_latched``. The static
       latch already states its levels, legal pairs and a fixture (the tail bias cell); its logic
       check waits for the Liberty files (``ecl:logic:*/run``).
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
     - CI is held to 50 minutes on 2 cores and prints each step's time; sweeps belong to ``make study``.
     - ``.ci/run`` prints the time of each step. The step times of the last run are in the README.
       The edge-count runs are not built yet (``ecl:spec:static_low_rate`` and the other rate rows).
   * - R8
     - The hold bound VT / RL is loose by a factor of 2, so a broken hold bench still catches the
       planted 0.95 VT / RL fault.
     - medium
     - The measured edge must also lie within 35 % of 2 VT / RL, and a second fault sets the sink to
       0.9 times the measured edge. Binary sink with 0.25 mA units, codes 12, 6, 4 and 3.
     - Not built yet: ``ecl:spec:hold_nominal``, ``ecl:spec:hold_bound``, ``ecl:spec:hold_edge``,
       ``design:fault:sink_below_bound``, ``design:fault:sink_below_edge``.
   * - R9
     - One sink shared by two HLO latches splits its current by mismatch and wiring.
     - medium
     - One ph_ecl_latch_sink per HLO latch, both on the same SEL bits.
     - Not built yet: ``design:cell:ph_ecl_latch_sink``, ``ecl:spec:sink_mismatch``.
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
     - The headroom table uses VBE of 0.90, 0.82 and 0.95 V, and fT is quoted as the specification's
       350 GHz.
     - Bench ``bias`` prints the clock pair's fT at its operating point beside the model's peak, with
       self-heating on: 323 GHz against a 341 GHz peak at the typical corner (row clock_ft_ratio,
       0.95), and the peak against the 350 GHz of the specification (row ft_peak_hand). Bench
       ``headroom`` holds the conducting clock transistor's VCE to the table's VBE within 0.15 V at
       every point (row clock_on_vs_table, 0.07 to 0.10 V below it).
