Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the specification and
the plan. Their ten findings, and three cases of a second reading of the plan, stand below with the
run that covers each. "Open" items are listed in ``signoff/pending``. Figures are from
``make test`` (``signoff run signoff/jesquad.toml``) on the schematic.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and state
   * - 1
     - The MI-MOST bulk settles near the source, not at VCM; DC beta about 0.1.
     - High
     - The DDA is sized for the bulk's true level (0.48 V at tt). Cut-off pseudo-resistors gave no
       DC path at all, so they were replaced by diode-connected ones.
     - ``dc`` bench prints every bulk level; ``dda`` prints beta_dc: 0.21 tt, 0.35 ff_hot, 5e-5
       ss_cold. Open at ss_cold (rows dda_gain, lp_dc_level).
   * - 2
     - ngspice's default gmin sets the bulk.
     - High
     - ``spice.options`` sets gmin = 1e-15 for every bench.
     - Row gmin_move (``dc``): 0.06 mV tt, 0.002 mV ff_hot, 2.6 mV ss_cold. Open at ss_cold.
   * - 3
     - pfet_01v8 can't carry the budgeted currents at ss_cold.
     - High
     - IREF into an nfet_01v8_lvt diode; forward-biased pfet wells in the bias tree; every current
       pfet at L = 0.15-0.25 and sized at ss_cold.
     - Rows iref_headroom, iset_vsd, iset2_vsd, ib_vsd (``dc``), met at every corner.
   * - 4
     - A fixed gate does not set a non-tailed pair's current.
     - High
     - The pair is diode-connected and sunk by nfet mirrors of IB, so its current is the mirror's
       by construction; no replica is needed.
     - ``dda`` prints m1 and m2 and the gain at +-100 mV: m1 0.55, m2 0.54 at tt; at +100 mV the
       gain falls to -2.7 dB (input range). Open for the range (row fo_ratio_mm).
   * - 5
     - A large pair collapses beta.
     - Medium
     - Pair 24/0.15, CB = 1 pF.
     - Row dda_beta_inband: 0.40-0.46 at every corner, met.
   * - 6
     - The Y inputs load C1 and C2.
     - Medium
     - Q is set by ISET2:ISET1 (now 0.6, which also absorbs the TA's phase lag), never by C1
       and C2; the connection of the second review's case 1 unloads C1.
     - Rows typ_q_L, typ_q_H met at tt (0.71, 0.75); lp_q_L, lp_q_H open at ff_hot.
   * - 7
     - The noise budget leaves out the bulks and the TA.
     - High
     - The noise bench prints each block's share.
     - Row noise_H: 1079 uV against 200, open.
   * - 8
     - Range switching and leakage break the 1:8 ratio.
     - High
     - Slices are selected by their gates; nothing switches in series with ISET; leakage 0.46 % of
       ISET_L at ff_hot (bias block bench).
     - Rows fo_ratio (7.74 tt, 7.45 ss_cold, 6.42 ff_hot) and fo_ratio_mm. Open at ff_hot (TA).
   * - 9
     - DDA delay shifts fo_H more than fo_L.
     - Medium
     - The DDA loop crosses at 42 kHz at tt, 130 fo_H.
     - Rows loop_pm (met) and fo_ratio.
   * - 10
     - Start-up creeps, and ready ignores the bias.
     - High
     - The startup bench starts from zero with a supply ramp and judges against an operating
       point found apart from the record. The controller is not built yet.
     - Row startup: open (31 mV off after 200 ms at tt).

.. list-table:: Cases of the second reading
   :header-rows: 1
   :widths: 4 30 8 30 28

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
     - Rows lp_att_L and lp_att_H (at least 45 dB at 20 fo): 62.8 and 62.4 dB at tt, 55 dB or
       more at every corner. Fixed.
   * - 2
     - Outputs need seconds to start, since bulk charge leaves only through the pseudo-resistors.
     - High
     - Not fixed yet. The startup bench judges settling against an operating point found apart
       from the transient record.
     - Row startup: open.
   * - 3
     - The DDA gain row can pass at the bulks while the gain from the inputs is short.
     - High
     - dda.gain_db is the gain from a Y pin to W at DC (1 uHz), with the follower loop opened by a
       series source so FB's loading stays; FB and Y2 are equal branches on one bulk.
     - Row dda_gain: 48.7 dB at tt against 66, open.
