Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and
the plan. Their ten findings, and three cases of a second reading of the plan, stand below with the
run that covers each. Open items are listed in ``signoff/pending``. Figures are from ``make test``
(``signoff run signoff/jesquad.toml``) on the schematic at the commit that adds this table.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and state
   * - 1
     - The MI-MOST bulk settles near the source, not at VCM; DC beta about 0.1.
     - High
     - Cut-off pseudo-resistors were tried first and left the bulk with no DC path at all (DC
       ratio below 1e-6). Each input now sets its bulk's level through a matched follower pair,
       and the DDA is sized for the resulting level (0.50 V at tt). This departs from the
       specification's cut-off pseudo-resistors and awaits review (pending: bulk_bias_review).
     - ``dc`` prints every bulk level; ``dda`` prints beta_dc: 0.77 tt, 0.57 ss_cold, 0.74
       ff_hot. Row lp_dc_level: LP within 7 mV of mid-supply at every corner. Handled.
   * - 2
     - ngspice's default gmin sets the bulk.
     - High
     - ``spice.options`` sets gmin = 1e-15 for every bench.
     - Row gmin_move (``dc``): at most 0.001 mV at every corner. Handled.
   * - 3
     - pfet_01v8 can't carry the budgeted currents at ss_cold.
     - High
     - IREF into an nfet_01v8_lvt diode; forward-biased pfet wells in the bias tree; every
       current-carrying pfet at L = 0.15-0.25 and sized at ss_cold.
     - Rows iref_headroom, iset_vsd, iset2_vsd, ib_vsd (``dc``): the least is 0.100 V (ISET1 at
       ss_cold). Handled, with no margin.
   * - 4
     - A fixed gate does not set a non-tailed pair's current.
     - High
     - The pair is diode-connected and sunk by nfet mirrors of IB, so its current is the mirror's
       by construction, as in the technique's own DDA; no replica is needed.
     - ``dda`` prints m1 and m2 (rows dda_m1, dda_m2: 0.45-0.70) and the gain at +-100 mV of
       input: 70-78 dB, except 28 dB at +100 mV at ss_cold. The pair's current is handled; the
       input range at ss_cold is open (design notes).
   * - 5
     - A large pair collapses beta.
     - Medium
     - Pair 36/0.18 with CB = 1 pF; the follower pairs also drive the bulk in band.
     - Row dda_beta_inband: 0.55-0.77 at every corner. Handled.
   * - 6
     - The Y inputs load C1 and C2.
     - Medium
     - The Y inputs draw no DC current; Q is set by ISET2:ISET1 = 0.66, never by C1 and C2; the
       connection of the second reading's case 1 unloads C1.
     - Rows lp_q_L, lp_q_H: 0.68-0.80 at every corner. Over mismatch Q still spreads too
       far (own rows q_mm_L, q_mm_H, open).
   * - 7
     - The noise budget leaves out the bulks and the TA.
     - High
     - The noise bench prints each block's share; sinks and loads sized for flicker noise.
     - Row noise_H: 129 uV at tt (DDA1 62, DDA3 61, DDA2 22, TA1 56, TA2 73). Handled.
   * - 8
     - Range switching and leakage break the 1:8 ratio.
     - High
     - Slices are selected by their gates, nothing switches in series with ISET, and the TA's gate
       level is the same in both ranges.
     - Rows fo_ratio (7.56-8.17), fo_ratio_mm (7.62-7.99 at 3 sigma), iset1_junction and
       iset2_junction (at most 0.93 % at ff_hot). Handled.
   * - 9
     - DDA delay shifts fo_H more than fo_L.
     - Medium
     - Neither fix of the plan holds yet: the DDA loop crosses at 8.5 kHz at tt (27 fo_H) and IB does
       not follow RANGE. The ratio rows hold, with the mean 2 % under 8 at tt.
     - Rows loop_pm, fo_ratio, fo_ratio_mm. Open as a plan item, no row missed.
   * - 10
     - Start-up creeps, and ready ignores the bias.
     - High
     - The follower pairs settle the bulks in milliseconds. The startup bench starts from zero with
       a supply ramp and judges against an operating point found apart from the record. The
       controller and its ready are not built yet.
     - Row startup: 5.1-24.5 ms. Handled for the analog part; the controller is pending.

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 4 28 8 32 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and state
   * - 1
     - Input capacitors feed IN into the integrator nodes, so LP flattens near -30 dB.
     - High
     - Connection changed: DDTA3 takes VCM, LP, VCM; DDTA1 takes W3, BP, IN; DDTA2 takes the C1
       node, VCM, VCM. The transfer functions are unchanged.
     - Rows lp_att_L and lp_att_H (at least 45 dB at 20 fo): 54.4-62.8 dB at every corner. Fixed.
   * - 2
     - Outputs need seconds to start, since bulk charge leaves only through the pseudo-resistors.
     - High
     - No pseudo-resistors remain; each bulk is driven by its inputs' follower pairs. The startup
       bench judges settling against a separate operating point, not the end of the record.
     - Row startup: 5.1-24.5 ms at every corner. Fixed.
   * - 3
     - The DDA gain row can pass at the bulks while the gain from the inputs is short.
     - High
     - dda.gain_db is the gain from a Y pin to W at DC (1 uHz), with the follower loop opened by a
       series source so FB's loading stays; FB and Y2 are equal branches on one bulk.
     - Row dda_gain: 71.3-76.3 dB at the corners, 68.8 dB at ff, 70 C, 0.55 V (own row
       dda_gain_fast_low). Fixed.
