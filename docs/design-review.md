# Design review

The plan was reviewed before any circuit existed, by reviewers who had only the specification and
the plan. Their ten findings and three cases of a second reading of the plan stand below, then the
eight findings of the review of the first built circuit (R1-R8). Each names the run that covers it
and its state. Open items are listed in `signoff/pending`.

Unless a row says otherwise, figures come from `signoff sim signoff/jesquad.toml BENCH --corner
tt,ss_cold,ff_hot` or from the clean-clone CI run at f9dc890, on the drawn DDA and TA leaves,
extracted, with the bias tree as a schematic. The README's results come from that CI run.

## First review of the plan

| # | failing case | severity | fix or reason for none | test or run, and state |
|---|---|---|---|---|
| 1 | The MI-MOST bulk settles near the source, not at VCM; DC beta about 0.1. | high | Cut-off pseudo-resistors left the bulk with no DC path (DC ratio below 1e-6). Each input sets its bulk through a matched follower pair, and the DDA is sized for the level that results. This departs from the specification's technique (ruling below, R3). | `dc` prints each bulk level; `dda` prints beta_dc (0.57-0.77). Row lp_dc_level met. Handled, as a stated departure. |
| 2 | ngspice's default gmin sets the bulk. | high | `spice.options` sets gmin = 1e-15 for every bench. | Row gmin_move (`dc`): at most 0.001 mV. Handled. |
| 3 | pfet_01v8 can't carry the budgeted currents at ss_cold. | high | IREF into an nfet_01v8_lvt diode; forward-biased pfet wells in the bias tree; every current-carrying pfet sized at ss_cold. | Rows iref_headroom, iset_vsd, iset2_vsd, ib_vsd (`dc`): least 0.1006 V (ISET1 at ss_cold). Handled, with no margin left. |
| 4 | A fixed gate does not set a non-tailed pair's current. | high | The pair is diode-connected and sunk by nfet mirrors of IB, as in the technique's own DDA. | `dda` prints m1, m2 (rows dda_m1, dda_m2) and the gain at +-60 mV and +-100 mV of input. Handled for the pair's current; the input range at ss_cold is short (R3). |
| 5 | A large pair collapses beta. | medium | Pair 36/0.18 with CB = 1 pF; the follower pairs also drive the bulk in band. | Row dda_beta_inband: 0.55-0.77. Handled. |
| 6 | The Y inputs load C1 and C2. | medium | Q is set by ISET2:ISET1, never by C1 and C2; C1eff and C2eff measured (R4). | Rows lp_q_L, lp_q_H met at every corner; across mismatch open (R3). The model bench measures C1eff and C2eff from the node admittances at each range's fo (6.22-7.93 pF and 12.79-15.71 pF over the corners) and row model_fo reads 0.31-0.49 % in the CI run at f9dc890. |
| 7 | The noise budget leaves out the bulks and the TA. | high | The noise bench prints each block's share; sinks and loads sized for flicker noise. | Row noise_H: 137 uV at tt. Handled. |
| 8 | Range switching and leakage break the 1:8 ratio. | high | Slices selected by their gates; nothing in series with ISET; the TA's gate level equal in both ranges. | Rows fo_ratio (7.56-7.93, met), fo_ratio_mm (missed at ss_cold, R8), iset1_junction and iset2_junction (now the whole bulk-pin current: 0.80 and 1.03 % at ff_hot, iset2 missed). Open. |
| 9 | DDA delay shifts fo_H more than fo_L. | medium | Neither fix of the plan is in: the DDA loop crosses at 4-11 kHz and IB does not follow RANGE. | Rows fo_ratio, ta_phase_L, ta_phase_H; the `ddta` bench prints the whole DDTA's lag at fo. Open as a plan item; fo_ratio met at every corner. |
| 10 | Start-up creeps, and ready ignores the bias. | high | The follower pairs settle the bulks in milliseconds; the startup bench starts from zero with a supply ramp, in both ranges. The controller holds ready low for a start-up count of 100 ms, which covers LP's settling 64 ms after the ramp at ss_cold in the mode bench. | Row startup (worse range): 20.9-49.5 ms. Rows ready_margin (mode bench, 6.6-9.3 ms after LP has settled) and ctl_bench (0 failures). Handled. |

## Second reading of the plan

| # | failing case | severity | fix or reason for none | test or run, and state |
|---|---|---|---|---|
| 1 | Input capacitors feed IN into the integrator nodes, so LP flattens near -30 dB. | high | DDTA3 takes VCM, LP, VCM; DDTA1 takes W3, BP, IN; DDTA2 takes the C1 node, VCM, VCM. | Rows lp_att_L, lp_att_H: 53-66 dB. Fixed. |
| 2 | Outputs need seconds to start. | high | No pseudo-resistors remain; the startup bench judges against a separate operating point. | Row startup. Fixed. |
| 3 | The DDA gain row can pass at the bulks while the gain from the inputs is short. | high | dda.gain_db is the gain from a Y pin to W at DC, with the follower loop opened by a series source. | Row dda_gain: 71.6-78.1 dB extracted. Fixed. |

## Review of the first built circuit

Ruling on the bulk bias: the follower pairs stand, as a stated departure from the specification's
cut-off pseudo-resistors, and they sum the inputs in band. The `dda` bench prints where the bulk
transfer hands over from the followers to the capacitors (bulk_corner_hz): 231 Hz at ss_cold,
3.1 kHz at tt and 26 kHz at ff_hot on the extracted core.

| # | failing case | severity | fix or reason for none | test or run, and state |
|---|---|---|---|---|
| R1 | The range change is slow and collapses ISET. | high | The idle slices have their own diode (MPH, fed by a copy of MN1 through a switch in range H), so GATE_ISET never shares charge; an nfet pull-up (MPN) turns them off in range L with nanoamperes at ss_cold. Settle counts from the measured change at ss_cold. | `mode` bench (controller through d_cosim, extracted DDA and TA, every corner): ISET within 1 % in 3.7-6.1 ms after L to H and 2.8-11.2 ms after H to L (rows at 10 and 20 ms), LP settled in 3.7-6.5 and 10.1-16.6 ms, ready 6.6-9.3 ms after LP has settled (row at least 0). `startup` in both ranges: 49.5 ms at ss_cold in range L. Fixed; the own diode widens the ratio's mismatch (fo_ratio_mm 7.41-8.18 at tt and 7.60-8.26 at ff_hot, from 7.59-8.01 and 7.79-8.08), still met there. |
| R2 | DDA margin would fall under 45 deg on the extracted core. | high | Estimated loads on every internal node, CC 4.1 pF and wider self-cascode tops; then drawn with antiphase nets a track apart. | Rows dda_pm, loop_pm on the extracted core: 52.4-79.5 deg and 48.2-75.0 deg (limit 45), met. Own margin rows (55, 50 deg) met on the schematic with estimates, missed on the extraction at tt (and loop at ff_hot is 51.5). Partly fixed. |
| R3 | The follower pairs sum in band and set the Q spread; gain falls at +60 mV at ss_cold. | high | Bulk-path mirrors 48/0.15 in fours; the ruling keeps the followers. | Rows dda_gain_p60, dda_gain_m60 at ss_cold: 66.8 and 79.8 dB, met. q_mm_L, q_mm_H at every corner: missed (0.55-0.86 at tt, 0.24-1.31 at ss_cold, 0.60-0.82 at ff_hot). dda_bulk_headroom 33.7 mV at ss_cold against 94: missed. Open. |
| R4 | Q rests on about 30 % uncontrolled excess phase. | high | TA diode-node units at a quarter of the area, alpha 0.25; ISET2:ISET1 = 0.83 (C2eff/(2 C1eff) = 1.05 measured, the rest is DDA lag). | `ddta` bench, rows ta_phase_L, ta_phase_H (at most 3 deg): 1.7-3.04 deg extracted, range H missed at ss_cold by 0.04 deg. Partly fixed; the TA poles are at about 21 fo, not 100 fo. |
| R5 | The in-filter loop row cannot prove stability. | high | Closed-loop damping shown directly. | `ring` bench: a 10 nA, 5 us pulse into each W and a 10 mV step on IN, both ranges. Rows loop_damping (least 0.445, ff_hot, W3, range H) and step_damping (least 0.754, ss_cold), limit 0.4. Met. |
| R6 | BP and HP gains are 1 to 2.3 dB high. | medium | The TA lag is down (R4); the rest is the DDA's closed-loop phase and, for HP in range H, its peaking. | Rows bp_gain_L/H, hp_gain_L/H (+-0.5 dB): 0.07-3.0 dB. Missed. Open. |
| R7 | A fresh machine cannot run the main job. | medium | The Makefile makes and uses its own venv. | `make typ RANGE=L` and `make test` on a clean clone with an empty HOME (the CI run). Fixed. |
| R8 | The fo ratio falls apart across mismatch at ss_cold. | high | Traced by class: the DDA core offsets move the integrator nodes, and the follower currents, exponential in those levels, move each bulk's hand-over corner, which at ss_cold lies between fo_L and fo_H. Five sizings of the followers, CB and the core's area were tried (design notes). A bulk path whose summing is the same in both ranges is an architecture change. | Row fo_ratio_mm at every corner: met at tt and ff_hot, missed at ss_cold (5.37-9.82 at 3 sigma). Open. |
