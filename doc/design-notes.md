# Design notes

Each entry is a design failure met while building jesquad: what failed, its cause, and the fix or
its state. Figures come from `signoff sim signoff/jesquad.toml BENCH --corner C` on the schematic
unless another run is named.

## DDA

- **The bulk ignored its inputs.** With each input joined to the MI-MOST bulk by two cut-off
  pfet_01v8 in series, the DC ratio from FB to the bulk was below 1e-6 at every corner, and the
  follower's output railed. Cut-off devices in this kit carry femtoamperes, far less than the pair's
  forward source-bulk junction, so the bulk sits where the junctions balance and not where the
  inputs are. A chain of eight such devices changed nothing and left the operating point to
  ngspice's transient fallback. Fix: two antiparallel diode-connected pfet_01v8 (0.42/1) per input,
  which carry picoamperes at tt, so that the junction and the pseudo-resistor share the drop and the
  DC ratio is about 0.2 at tt and 0.35 at ff_hot (dda bench, beta_dc).
- **The DC path vanished at ss_cold.** The diode-connected pseudo-resistors carry only femtoamperes
  at ss_cold, the DC ratio fell to 5e-5 and the DDA's DC loop gain below 1 (dda bench: -63 dB at
  1 uHz). The filter lost its DC feedback and LP sat 260 mV above mid-supply (dc bench).
- **The bulk was a soft minimum of its inputs.** Both the junction and the diode-connected
  pseudo-resistors are exponential, so for a large difference between its two inputs the bulk
  followed the lower one. The follower's input range ended about 60 mV above VCM, and in 12 of the
  30 fixed-seed mismatch samples the filter's operating point latched with LP at 0 V and W3 at VDD.
- **Fix for both: a matched follower pair per input.** Each input Yk pulls its bulk up through an
  nfet (gate at Yk) and a pfet mirror, and down through a pfet follower whose gate is Yk and whose
  source is the bulk. Both currents are exponential in the same voltages, so with two inputs on a
  bulk the level is linear in their sum, no input carries DC current, and nothing latches (0 of 30
  mismatch samples). DC ratio 0.71 at tt, 0.65 ss_cold, 0.62 ff_hot; LP within 34 mV of mid-supply
  at every corner. The followers also act in band, so the in-band ratio rose from 0.46 to 0.59-0.71.
  This departs from the specification's cut-off pseudo-resistors and is listed for review.
  On the way: followers alone, with the junction as the pull-up, kept the soft minimum (a +50 mV
  input railed W at ss_cold); a 4x or 12x pull-up mirror flattened the bulk level over corners but
  put a pole inside the DDA loop (PM 33 deg, then 10 deg at ff_hot); minimum-size followers mapped
  their mismatch straight into offset (LP gain -6 to +7 dB over samples), so they were enlarged.
- **Slow and low-gain first loop.** The first sizing gave a follower loop of 36 dB at DC crossing at
  5.5 kHz, with m1 = 0.37 and m2 = 0.27. The PPF cross pairs were resized for m1 and m2 of about
  0.55, the pfet mirror onto the high-impedance node was made a self-cascode (L = 0.15 pfets have
  gm/gds of about 8), the sinks run at twice IB and CC is 0.2 pF. The loop crosses at about
  40 kHz with 59 deg of margin at tt; the gain from a Y pin is 59 dB at tt, short of 66 dB.
- **Gain, noise and m2 over corners.** With the PPF2 cross pair's wells at VDD, m2 swung from 0.32
  (ff_hot) to 0.76 (ss_cold), because M1's forward body bias moves with the corner and M7's did not.
  The cross pair now sits on the input bulks, so m2 is set by the finger count (6 to 4) and stays at
  0.61-0.70, and the pair adds its own bulk transconductance. With the pair and its copies at
  L = 0.18, sinks of 256 um2 and 3/3 second-stage nfets, the gain from a Y pin is 66-71 dB over the
  corners and the LP noise was 149 uV at tt. On the way: a wider L = 0.15 pair left its diodes at
  24 mV of VSG at ff_hot (gain 42.5 dB); L = 0.18 pairs with L = 0.15 copies drove m1 to 1.11 at
  ss_cold, since the copies carried three times the pair's current; a 4x bulk-path nfet put the
  bulk's transition from follower to capacitor inside the loop crossing (PM 11-18 deg at ff_hot);
  and the larger first-stage transconductance brought the margin down to -55 deg until the output
  stage ran at twice the current and CC grew to 1.8 pF. The loop then crossed at 14 kHz at tt.
  M7 shares BULK1 with M1 as one node; whether the layout draws them in one well or in two joined
  wells is left to the drawn core.
- **THD at ff and 0 C.** THD was 1.88 % at ff, 0 C, 0.66 V (and 1.51 % at tt and 0 C), while the
  bulks hardly moved. The summer's W3 error carried the second harmonic: the bulk level of each
  follower pair is linear only while the pull-up's exponential slope (the nfet at the input, 29 /V
  at ff 0 C) equals the pull-down's (the pfet follower, 18 /V at L = 0.15). Fix: followers at
  L = 0.16 (23.5 /V at ff 0 C, closer still at the other corners), 48 um wide for the current;
  0.49 % at that crossing, 0.11-0.44 % at the corners.
- **Gain at ff, 70 C, 0.55 V.** The gain from a Y pin was 62.3 dB. The pull-up mirror's diode sat
  at 32 mV of VSD, so its small-signal copy ratio fell to 1.14 and the DC ratio to 0.49, and the
  output driver M19 (L = 1) had 94 nS of gds. Fix: a 3 um mirror that keeps its VSD above 4 UT, M19
  at L = 4, and the PPF1 cross pair at 1.8 um; 67.0 dB there, 69.5-76.4 dB at the corners. Longer
  self-cascodes M18 and M20 would gain more but leave nodes E and F at 86 and 28 mV at ss_cold.
- **Q over mismatch.** Over the 30 fixed-seed samples at tt single samples had Q_L from 0.39 to
  1.02 and LP pass-band gains from -1.6 to +3.6 dB (own rows q_mm_L, q_mm_H: 0.33-1.18 at 3 sigma).
  Solving each sample for the DDAs' summing gains and the TAs' gm showed summing gains of 0.71-1.27
  and gm1/gm2 of 1.14-1.79, while the TA offsets cost under 1 % of gm. Switching mismatch off one
  device class at a time named the causes: the 3/0.15 pull-up mirrors of the bulk path (8.7 mV of
  threshold sigma, about 34 % in each input's weight on its bulk), then the TA's nfet loads. Fix so
  far: every bulk-path device and the TA's loads as series stacks of the same W/L with 4 to 16
  times the area (a longer pfet carries no current at ss_cold). Q sigma fell from 0.134 to 0.044
  and the LP gain sigma from 1.79 to 0.58 dB, but the rows still miss (0.565-0.830 and
  0.574-0.894); sigma must reach about 0.035. The stacks raised the in-band ratio to 0.74-0.77 and
  moved the loop crossing up, so CC grew to 3.2 pF to hold the margin at ff_hot (35 deg at 1.8 pF,
  now 50 deg); the loop now crosses at 8.5 kHz at tt. They also cost headroom: the gain at +100 mV
  of input falls to 28 dB at ss_cold, and THD at ff 0 C rose from 0.49 to 1.29 %; neither is
  traced yet.
- **fo ratio across mismatch at ss_cold.** The 30 fixed-seed samples spread fo_H/fo_L from 6.77
  to 10.04 at ss_cold (sigma 0.84) against 7.62-7.99 at tt and 8.05-8.26 at ff_hot. Switching
  mismatch off one class at a time (each class's devices given mult = 1e8 in the model's mismatch
  term, same seeds): TA devices 0.86, bulk-path devices 0.84, bias 0.85, DDA core devices
  (M1-M22) 0.098; the input pair and the PPF2 pair alone 0.40. The DDA offsets, bulk-referred and
  so divided by eta, move W3, BPC and LP by up to 46 mV (sample 8: W3 +45 mV, LP -46 mV). The
  follower currents of the bulk path are exponential in those levels, so each bulk's corner between
  follower and capacitor summing moves by a factor of 2 to 4. At ss_cold that corner (about
  100 Hz) lies between fo_L and fo_H, so range L's gains move with the offsets and range H's do
  not; at tt and ff_hot both ranges sit below it and the error is common to both. Headroom is
  not the cause: with the followers 16 times wider (bulk 95 mV under VDD) samples 1, 6, 8 and 11
  still read 6.94, 6.98, 9.22 and 8.55.
  Attempts, ss_cold, 30 samples, ratio sigma: followers 4 times wider, 0.60 (but the pair's
  junction at ff_hot rises to 1.25 nA against 9.7 nA of follower current); CB 2 pF, 1.03; CB
  0.5 pF, 0.63; both 0.5 pF and wider followers, 0.56. None closes the row (sigma about 0.1 is
  needed), so the followers and CB are unchanged. A smaller DDA offset alone will not do: the
  same seeds with the mismatch of every DDA core device divided by two (4 times the area) still
  read sigma 0.44, and the pair and PPF2 pair alone at 4 times the area 0.55. The follower corner
  moves 15 times from ss_cold to tt, so no follower current keeps it outside fo_L to fo_H at every
  corner; the fix needs a bulk path whose summing does not change between the two ranges, which
  is an architecture change and needs its own design review.
  After the TA rework below (lower currents with IREF0 = 5.1 nA) and the wider mirrors, the same
  run reads 6.60-10.30 (sigma 0.94) at ss_cold, 7.62-7.93 at tt and 7.80-7.97 at ff_hot; the row
  stays missed at ss_cold.
- **Q across mismatch, by class at tt.** Over the same 30 seeds at tt, Q sigma (L, H) was 0.044,
  0.053; without bulk-path mismatch 0.026, 0.036; without the TA's 0.038, 0.047; without the DDA
  core's 0.041, 0.046. Inside the bulk path the pull-up mirrors (MD, MU) carry it: without their
  mismatch 0.030, 0.039; without MN's or MF's it barely moves. At ss_cold the offsets above
  dominate (Q sigma 0.105, 0.156). Attempts on the rows q_mm_L and q_mm_H, tt, 30 samples:
  the TA rework below, 0.043, 0.051 (no change, since alpha 0.25 weighs the smaller loads' mismatch
  less); mirrors of the same W/L at 4 times the area (24/0.3), 0.049, 0.047; mirrors 4 times wider
  (48/0.15 in fours), 0.035, 0.044, kept; 8 times wider, 0.033, 0.044. With 48 um the rows read
  0.587-0.798 and 0.590-0.856 at tt, 0.623-0.768 and 0.651-0.811 at ff_hot, and 0.38-1.04 and
  0.21-1.31 at ss_cold. The wider mirrors cost 1 dB of DDA gain at ff, 70 C, 0.55 V (67.5 dB) and
  1.5 deg of loop margin at tt (50.9 deg); at ss_cold the ratio sigma rose from 0.80 to 0.94.
- **No model past L = 20 um.** An nfet_01v8_lvt at L = 32 um has no model bin (ngspice:
  could not find a valid modelname); bins end near L = 20 um.
- **Bench loop broken by an inductor.** A 1e15 H inductor from W to FB left ngspice without an
  operating point and W at 9 mV. The dda and loop benches open the loop with a series source
  between W and FB instead, which keeps FB's loading.
- **Noise four to five times the limit.** LP noise was 1079 uV rms at tt against 200. Flicker
  noise of the nfet sinks M3 and M4 (4 um2 of gate each) dominated, then the pair and the PPF1
  diodes; the bulk-driven input refers each current noise through 1/(eta*beta). Sinks of 64 um2 and
  the higher in-band ratio of the follower pairs brought it to 272 uV. Still open: each of DDA1 and
  DDA3 gives 175 uV against a budget of 80.
- **Start-up creep.** With pseudo-resistors the outputs crept with the bulk time constant, and LP
  was still 31 mV from its operating point after 200 ms at tt and 187 mV at ss_cold. The follower
  pairs settle the bulks in milliseconds: start-up takes 5-25 ms at every corner.
- **Margins with estimated loads.** The internal nodes carried no wire load, and the bulks carried
  0.4 pF guesses. Every internal node now has an ideal capacitor named CW* (A to F, the self-cascode
  midpoints E1, F1, X1 and W1, and both bulks), its basis written beside it: 0.32 fF for each
  diffusion on the node, 120 aF/um2 of n-well for the pair's wells, about 10 fF for each MIM bottom
  plate (12.37 aF/um2 and 41 aF/um of metal 3), and 10-30 fF of wire. The bulks come to 78 fF by
  area and carry 0.1 pF. With these loads the DDA's margin at ff_hot was 51.4 deg (loop 49.4 deg)
  and its gain at ff, 70 C, 0.55 V was 68.8 dB, against the design's own margins of 55 deg, 50 deg
  and 69 dB. At ff_hot 20 fF cost 0.94 deg on D, 0.67 on E, 0.63 on C, 0.42 on B and 0.25 on A, and
  under 0.05 deg on X, W, F and the midpoints. Attempts:
  - PPF1 devices (M5, M6, M9, M10, M15, M16) at L = 1.5, half their gate area on C and D: 56.9 deg
    at ff_hot, but the gain at ff 0.55 V fell to 67.4 dB (and the noise rose to 134 uV with the
    gain changes below). At L = 2
    with the gain changes below, 52.8 deg. Dropped.
  - CC from 3.2 to 4.1 pF: 57.2 deg at ff_hot and 56.0 deg in the loop, but no change at tt
    (58.4 deg), where the bulk's hand-over lies at the crossing (below).
  - Output source top M20B at L = 0.2 and 0.25: the longer top needs more VSG, W1 rises and M20A
    drops into triode; gain -4.5 dB and 17 deg, then a negative margin, at ff_hot. Dropped.
  - M18B alone at L = 0.2: the E mirror's ratio moved and the first stage lost its balance
    (m1 3 to 11). Dropped.
  - Kept: CC 4.1 pF, and each self-cascode top at 8 times its bottom (M20B 640 um with M21B 128 um,
    M17B and M18B 64 um), which raises each bottom's VSD and the output resistance. Gain 70.1 dB at
    ff 0.55 V and 72.1-78.0 dB at the corners; margin 55.6 deg at ff_hot, 56.7 deg at ff 0.55 V;
    loop 54.2 deg at ff_hot. The cost is the crossing at ss_cold (6.0 to 4.8 kHz), which raised
    lp_q_H at ss_cold from 0.801 to 0.809 (limit 0.813): Q_H there climbs as the DDA's crossing
    there falls (0.814 with CC 4.1 pF alone), so no further CC is spent.
- **The bulk's hand-over sits at the loop crossing.** The dda bench's bulk_corner_hz (where
  |v(bulk2)/v(FB)| in dB is halfway between its 1 Hz and 1 MHz levels) reads 3.97 kHz at tt,
  316 Hz at ss_cold, 34.4 kHz at ff_hot and 11.2 kHz at ff 0.55 V, against loop crossings of 7.9,
  4.8, 13.6 and 9.0 kHz. The transfer falls from its follower level (0.74-0.77) to its capacitor
  level (0.44) through that band and lags by 18 deg at the crossing at tt, 11 deg at ff_hot and
  15 deg at ff 0.55 V (+2 deg at ss_cold). This is the largest single phase loss in the loop and
  lies in the bulk path; a hand-over at least ten times away from the crossing at every corner
  would return most of it.
- **E mirror out of balance at ff_hot.** At ff_hot the E node sits only 92 mV under VDD, so the
  diode top M17B has 25 mV of VSD and M17A 66 mV, against 117 mV for M18A. The mirror copies 1.24
  times, the loop rebalances X by starving the D side, and the PPF1 factor on D rises to 0.69
  (0.40 on C). Narrower bottoms (M17A and M18A at 6 or 4 um) changed the margin by under 0.1 deg
  and raised Q_H at ss_cold to 0.815 and 0.831, since E drops at ss_cold; tops at 12 times the
  bottom cost 1.6 deg on E. The 8 times tops stay.
- **Bulk headroom and gain over the input range at ss_cold.** The bulks sit 34.8 mV under VDD at
  ss_cold (104 mV at tt, 217 mV at ff_hot), against 4 UT = 94 mV (row dda_bulk_headroom, missed).
  The gain from Y1 at +60 mV is 66.3 dB there (79.4 dB at -60 mV), just over the specification's
  66 dB, and 38.5 dB at +100 mV. The bulk level is set by the follower pairs, so the fix lies in
  the bulk path; the larger output resistance above took the +60 mV gain from 63.7 to 66.3 dB.

- **THD at ff, 70 C and 0.55 V.** Low-pass THD read 2.06 % there against 1.5 (HD2 1.96 %; own row
  thd_fast_low), from 0.26 % at ff_hot. Each pull-up mirror's diode stack (48/0.15 in fours) carried
  its input nfet's current at 16 to 91 mV of VSG over the 80 mVpp input, since VCM is only 0.275 V
  there. A diode at VSD = VSG under 4 UT copies 1/(1 - exp(-VSG/UT)) into its output, here 1.05 to
  2.4 times, so each pull-up followed its input on a bent slope. A DC sweep of IN through the whole
  filter read 1.42 mV of second-order error in LP at 40 mV (0.02-0.19 mV at the three corners), and
  5.0 mV in W3. A second, smaller bend lies at the cold corners, where the follower's slope is under
  the input nfet's (W3 bent 5.9 mV at ff, 0 C, 0.66 V). DDA1 sums W3 and IN through the same kind of
  pair, so at DC the two bends cancel, but at 5 Hz LP lags IN by 10 deg and about a fifth of W3's
  bend reaches LP (thd_fast_cold read 1.27 %). Fix: the mirror devices at L = 0.17, which holds each
  diode's VSG at 2.6 UT or more over the input there, and the followers twice as wide (192/0.16 in
  pairs), which bends W3 a third less at ff, 0 C and keeps the bulk 13 mV further under VDD at
  ss_cold. THD now reads 0.26-0.63 % at the corners and that crossing, and 0.93 % at ff, 0 C, 0.66
  V. The mirror's truer copy raised the follower path's in-band weight (0.60 to 0.70 at ff, 0.55 V)
  and cost 6 to 9 deg of margin there; the nulling resistor below wins it back. Attempts, on the
  schematic: mirror L = 0.16 (VSG from 1.3 UT; the DC sweep still gave 0.74 % of second harmonic),
  0.18 (the input nfet keeps 136 mV of VDS at ss_cold, and dda_gain_p60 fell to 66.5 dB), 0.2 (93
  mV), 0.3 and 0.6 (the pull-up starves at ss_cold, VSG reaches the supply); followers at L = 0.17
  and 0.18 with 96 to 288 um (W3's bend at ff, 0 C fell to -1.1 mV, but the bulk rose to within 7 to
  22 mV of VDD at ss_cold); followers at L = 0.165, which the generator draws at 0.17, so LVS
  failed.
- **DDA margin at ff, 0 C and 0.66 V.** The dda bench read 44.0 deg (crossing 7.4 kHz) and the loop
  bench 42.0 deg (DDA2, range H) against 45 (own rows dda_pm_fast_cold and loop_pm_fast_cold). The
  bulk's hand-over from followers to capacitors lay at 5.9 kHz, and the bulk transfer lagged 25 deg
  at the crossing, while the amplifier added 18 deg beyond its integrator. Fix: a nulling resistor
  in series with CC, 16 x 57 um of res_high_po (0.85 MOhm at tt), which puts a left-half-plane zero
  near 46 kHz. The margins now read 50.6 deg and 48.2 deg there and 57.9-86.2 deg and 53.6-82.0 deg
  at the three corners, so the own margin rows at tt and ff_hot are met too. Above the zero the
  resistor lets X drive W, and the loop bench's return ratio rises to -1.4 dB near 0.5 MHz at
  ff_hot, with +28 deg of phase. That is no instability, but the bench reads its margin at the last
  fall through 1, so a larger resistor would read falsely. Attempts: 0.5 MOhm on the schematic and
  0.65 MOhm drawn (54.8 deg at ff, 0.55 V against the own 55); 1 and 2 MOhm as ideal resistors (at 2
  MOhm the return ratio crosses 1 above 200 kHz); the output stage at 30 times IB (+1.3 deg,
  dropped); CC from W to the self-cascode midpoint X1 (the loop oscillates, since that node carries
  nanoamperes).

## Second bulk path (design study, not yet built)

The second bulk path of the architecture (each input to its bulk through CB and a matched poly
resistor RB driven from a low-impedance copy of the input, the bulk level set by a servo) was taken
as far as schematic trials. None of the trials below holds the DDA's rows at every corner, so the
follower pairs stay in the built design. Figures come from `signoff sim signoff/jesquad.toml dda
--schematic` on scratch copies of the DDA leaf, and from single-device decks with the kit's corner
models.

- **Followers cannot drive RB at ss_cold.** A source follower of either polarity, with its input at
  VCM - 60 mV and 4 UT across its current source, needs VGS of at most 0.12 V at ss_cold. An
  nfet_01v8_lvt 10/0.15 carries 35 pA at 0.15 V there (10/1: 46 pA), so a 10 nA follower needs
  thousands of squares. A driver must be an amplifier in unity feedback.
- **RB: res_xhigh_po.** One-resistor decks (bench `rb_check`), strips of about 30 MOhm: res_high_po
  (0.35 x 30000 um) puts 519, 638 and 406 fF on each end at tt, ss_cold and ff_hot, res_xhigh_po
  (0.35 x 4070 um) 63, 76 and 51 fF. Two res_high_po ends would take the capacitive weight from
  about 0.45 to 0.32. res_high_po reads its full thermal noise (703 nV/rtHz at tt), res_xhigh_po
  1.9 nV/rtHz against 705 (heads only) and keeps no temperature coefficient (30.0, 34.5 and
  25.5 MOhm, the corner factor alone), so its noise must be added on the bench side.
- **The hand-over lies near the loop crossing, not under fo_L.** 1/(2 pi (RB/2)(2CB + Cp)) is 3 to
  5 kHz for 30 MOhm and 1 pF: in band the resistors sum, above it the capacitors. Since every
  RB CB is equal, the weight moves only by the uncompensated Cp (about 0.50 to 0.45).
- **The bulk current sources shunt the bulk.** The servo (a replica of one bulk's network at VCM,
  an nfet pair of 1:36 area that holds the replica n UT ln 36 under VDD, and one pfet source per
  bulk on its output VIS) feeds about 10 nA into each bulk. A source's output conductance acts
  against 2/RB, so the weight falls by (bulk - S)/VA, about 0.16 V over the source's Early voltage.
  pfet_01v8 at 0.12-0.14 V of VSD: VA 0.4-0.5 V at L = 0.15, 0.8-1.05 V at L = 0.25, 1.4 V at
  L = 0.35, 2-2.2 V at L = 0.5; at ss_cold and full VSG a 10 um device carries 24 nA, 0.53 nA,
  64 pA and 15 pA at those lengths. Trials:
  - L = 0.15, W = 192, wells on the bulk they feed: weight 0.18, 0.20 and 0.08 (tt, ss_cold,
    ff_hot), gain from a Y pin 63.4, 66.3 and 50.0 dB. The sources' own source-well junctions feed
    the bulk at ff_hot, which then sits 43 mV under VDD whatever the servo does.
  - L = 1: weight 0.43 and 0.49 at tt and ss_cold (73.4 and 77.2 dB), but the sources starve and the
    bulks sit 288 and 272 mV under VDD.
  - L = 0.25, W = 256, wells at VDD: weight 0.47 and 0.49, gain 73.7 and 77.1 dB, phase margin 76
    and 78 deg at tt and ss_cold; at ff_hot weight 0.25 and 60.5 dB. The servo's output VIS cannot
    fall under its pair's tail node (0.19 V at tt), so the sources get at most 0.4 V of VSG and the
    bulks sit 234 mV under VDD at tt; at ff_hot the servo latches with its sources off, because the
    comparator's 64/0.15 pfet mirror leaks 2.4 nA at zero VSG, as much as the tail.
  Still to do: a servo output that swings to VSS, a comparator mirror that neither starves at
  ss_cold nor leaks at ff_hot, and sources of about L = 0.25-0.35 with their wells at VDD.
- **Integrator-node buffer.** BPC and LP may carry no DC current, so each needs a gate-input unity
  amplifier that sinks the RB current (5-10 nA). Two trials on the schematic, with a plain 30 MOhm
  load to a node at VDD - 5 UT (a buffer bench that is not kept):
  - An nfet pair (50/1) with a 1 nA tail, a self-cascode pfet mirror and an nfet sink: DC gain
    0.9953, 0.9949 and 0.982 (tt, ss_cold, ff_hot), 76-78 deg of margin, 15.9 nA at tt, 3 sigma
    offset -12.6 to +9.8 mV, 72 uV rms input noise (0.1 Hz-1 kHz). Short at ff_hot: the mirror has
    about 0.1 V of VSG there and the first stage loses its gain.
  - A 480/0.15 nfet pair with a 4 nA tail and body-biased loads: DC gain 0.997-0.998 at every
    corner, 63-67 deg, 15.8 nA at tt, 5.4 mV of offset at 3 sigma, 44-52 uV rms of noise, 265 fF on
    its input. Its loads are pfet_01v8_lvt, which the device rules of this design do not allow, so
    it is not taken.
- **RB layout.** A trial row of the RB halves in a palindrome between dummies (res_xhigh_po 0.35,
  ten-segment serpentines, each RB two halves in series) matched LVS with the trial schematic
  (2 x 2037 um extracted for 4070 um drawn) and brought the DDA cell to 174 x 487 um. The first
  routing put 15 fF between FB and BULK1, 1.5 % of CB in the wrong bulk; an empty track between
  those nets halved it.

## TA

- **Pair in triode.** With gates at VSS and a short pair the common source fell to the nfet diode
  level (0.32 V against 0.29 V at tt). Fix: weaker nfet diodes and a larger pair.
- **Output resistance.** A pfet self-cascode that still carries current at ss_cold reaches an Early
  voltage of only 3-10 V, so gm*Rout was 7-75. Fix: a cross-coupled nfet pair on the diode loads
  (alpha 0.5) and long nfet cascode tops.
- **Ratio from short pairs.** With L = 0.15-0.18 the pair's gmb/Id moves with current, and
  gm_H/gm_L was 6.4-7.5. Fix: L = 0.25 in deep weak inversion. A gate bias that tracked the corners
  with the range made it worse (the gate-bulk voltage moved with range) and was dropped.
- **Model bins and narrow-width effects.** Ratioed nfet_01v8_lvt copies in different width bins, or
  of unequal widths in one bin, moved mirror ratios and alpha by 2-4 % between ranges. Fix: every
  device on the diode nodes is the same composite of 2.8/4 unit fingers under L = 1 tops.
- **Excess phase.** The capacitance on the diode nodes, made worse by the positive feedback, put a
  pole near 1.9 kHz in range H, -9.5 deg at fo, which raised Q to 0.91 (L) and 0.97 (H). Smaller
  units brought the lag to -2.5 to -3.6 deg. The rest is trimmed by ISET2:ISET1, now 0.66 (slices
  of 485 against 730 um) since the TA's larger loads added node capacitance; Q is 0.68-0.80 over
  the corners, and IREF0 = 6.2 nA centres fo at tt.
- **Collapse at ff_hot.** With the pair's gates at VSS the common source fell to 0.20 V in range L
  at ff_hot, the diode nodes to 46 mV, the positive feedback stopped and gm_H/gm_L rose to 11.2.
  Fix: a small pfet-nfet pair lifts the gates to 33-87 mV over the corners, equal in both ranges so
  gmb/I does not move; gm_H/gm_L is now 7.7-8.0. gm*Rout is still only 82-100 at ff_hot and about
  160 at tt, against the plan's 200; the pfet output side limits it (L = 0.18 gives gm/gds of
  10-18, and longer pfets carry no current at ss_cold).
- **Tail headroom at ss_cold.** The tail's VSD was 99 mV at ss_cold, range H. Fix: pair widened from
  400 to 480 um, 104 mV.

- **Excess phase, second round.** With the wire and well loads now on every internal node (CW*,
  from a 12/0.18 x 4 pfet that extracted 7.3 fF of n-well), the new `ddta` bench read a TA lag of
  6.5 and 7.3 deg at 40 and 320 Hz at tt, 7.2 and 8.2 deg at ss_cold (second integrator, ISET2).
  The D nodes were the slow ones (about 450 Hz in range L at tt, 11 fo): 224 um2 of nfet gate on
  each, and a positive feedback of alpha 0.5 that leaves them only a third of the diode's
  conductance. Units of the same W/L at a quarter of the area (1.4/4 under 1.4/0.5) gave 3.7-4.5
  deg; the cross pair cut to one unit (alpha 0.25) with three-unit copies, so that the gain is
  still one, gave 2.2-3.1 deg; the P diode's self-cascode tops at half width gave 1.7-2.8 deg.
  Narrowing the P stack as well left P at 95 mV at ss_cold in range H and squeezed the copy, and
  L = 0.15 in the P stack lost the output resistance at ff_hot (LP gain -2.9 dB), so the stack is
  54/0.18 x 3 instead, which lifts P to 106 mV. The price is gm*Rout (the copies carry 1.8 times
  the current) and four times the mismatch area of the diode nodes.
  The lag left, 1.5-2.7 deg, still puts the TA's poles together at about 21 fo at ss_cold in
  range H, not at 100 fo. Without the cross pair (alpha 0, four-unit copies) the lag fell to
  0.4-1.5 deg, but fo_H/fo_L at ss_cold fell to 7.34, under its row, so alpha stays at 0.25.
- **Q by the current ratio, not yet.** With the lag under 3 deg, ISET2:ISET1 = 0.66 gave Q of
  0.62-0.70. The integrating nodes measure C1eff = 6.70 pF and C2eff = 14.02 pF at tt (ddta bench
  with the next DDA's Y input, plus the 0.5 pF LP load and wires), so C2eff/(2 C1eff) = 1.05 and
  Q would be 0.707 at that ratio with no excess phase. At 1.05 (slices of 767 um) the filter reads
  Q of 0.77-0.81 at tt and up to 0.90 at ss_cold, because each DDTA still lags 2.3-3.6 deg at tt and up to 6.4 deg at ss_cold in range H, of
  which the DDA's closed loop gives 0.1-3.7 deg. The ISET2 slices are therefore 606 um wide (0.83
  of ISET1), which gives Q of 0.69-0.72 at tt and ff_hot and 0.71-0.78 at ss_cold; the ratio alone
  would give 0.63, so about 10 % of Q still comes from excess phase. IREF0 = 5.1 nA centres fo_H
  at 322 Hz at tt.

- **Pass-band gains.** |BP(fo)| and |HP(10 fo)| are now own rows (the ac post read HP at 20 fo
  before). They read 0.38-1.51 dB and 0.40-2.54 dB over the corners and ranges, against 0.5 dB.
  The BP error follows the integrators' total excess phase (about 0.2 dB a degree); with the TA at
  1.5-2.7 deg, the rest is the DDA's closed loop (the ddta bench's DDTA lag less the TA's: 1.2 deg
  at 320 Hz at tt, 3.7 deg at ss_cold), and HP at 3.2 kHz in range H also sees the DDA's peaking.
- **Q at the crossing of passives against transistors.** With ss transistors at 0.55 V and 0 C
  but low R and C (a scratch configuration that adds that corner to signoff/jesquad.toml, ac bench,
  extracted DDA and TA) Q_H read 0.827 against 0.813: the lower C1 and C2 raise fo_H to 333 Hz,
  where the DDA's closed-loop lag is larger, and Q follows the excess phase. Fix: ISET2 slices
  606 to 576 um (0.79 of ISET1). Re-centring fo_H at 320 Hz at tt with IREF0 = 5.3 nA was tried and
  dropped: with the TA pair at 408 um the ISET1 tail's VSD at ss_cold fell to 99.7 mV (row
  iset_vsd, at least 0.1 V). IREF0 stays 5.1 nA, so fo_H is 311 Hz at tt. Q reads 0.664-0.785
  over tt, ss_cold, ff_hot, ss with low R and C, and ff with high R and C (extracted DDA and TA).

- **Junction share on the extraction.** The drawn pair leaked 1.00 and 1.21 % of the range L
  tail out of its bulk pins at ff_hot (rows at 1 %). In the extracted netlist the drains' sidewall
  perimeter carries about 80 % of it: with the drains' perimeter set to zero the share fell to
  0.14 %, with their whole junction to zero to 0.20 %, with the sources' to 0.92 %. The extracted
  perimeter includes the gate edges, so it is close to W per side whatever the finger count. The
  drains were also the outer stripes (13 of 25). Swapping the stripes so that the sources are
  outside gave 0.91 and 1.11 %. Cutting W at the same W/L (420/0.22) gave 1.07 % but lost 4-6 %
  of gm, because gmb/Id falls at shorter L. The pair is therefore 408/0.25 (17 um fingers): 0.80
  and 0.98 % at ff_hot, gm unchanged (17.15 nS at ss_cold in range H), fo_ratio 7.56-7.93. The
  price is tail headroom: the ISET1 tail's VSD at ss_cold in range H falls from 104.1 to 100.6 mV,
  against its 0.1 V row, so neither row can gain more from W.

- **DC gain with the loads.** The ddta bench prints v(O)/v(W) at 1 mHz with C2 and the next DDA
  on O: 37.2 and 36.8 dB at tt (L, H), 37.2 and 36.6 dB at ss_cold, 34.7 and 35.6 dB at ff_hot,
  against 46 dB. From the operating point at tt the pfet side's self-cascode conducts about four
  times the nfet side's (the top, 96/0.18, has gds/Id of 1.5 /V). Tried on the schematic and
  dropped: tops of the P stack at L = 0.36 (gain 29-30 dB, gm_H at ss_cold halved, since the
  longer pfet needs more VSG than P leaves); the same at twice the width (28.7-29.7 dB); every nfet
  top at L = 1 (0.5-1.4 dB lower, the self-cascode's inner node falls); the output pfet bottoms at
  half width (+3.5 to +4.5 dB, but a third less gm and an unequal P mirror). The row needs another
  output structure.

## Bias

- **ISET leakage.** Disabled slices drawn with nf = 20 leaked 1.04 % of ISET_L at ff_hot, almost
  all from the ends of the drain stripes. Fix: nf = 4 and L = 0.875 um, 0.46 %.
- **Well bias at ss_cold.** Fewer fingers weakened the forward body bias of the pfet tree and the
  NMOS feed's VDS fell to 95 mV at ss_cold. Fix: the well sink carries 2 IREF; 107 mV.
- **Ratio mismatch.** Slices of 560 um2 gave a ratio sigma of 0.58-0.67 % in 40 fixed-seed runs of
  the bias alone. Fix: 639 um2, about 0.61 %. The Q trim narrowed the ISET2 slices to 424 um2. In
  the whole filter the ratio is 7.62 at the low 3 sigma bound of 30 samples (row fo_ratio_mm).
- **IB over corners.** IB/IREF runs from 1.68 (ss_cold) to 2.13 (ff_hot) because the IB diode and
  its outputs sit at different VSD. Partly mended with L = 0.35.
- **Slow range change and ISET collapse.** The idle slices' gate line GATE_HIGH (about 53 pF) was
  joined to GATE_ISET by a pass nfet in range H and pulled to VDD by a 0.42/1 pfet in range L. That
  pfet sources about 20 pA at ss_cold, so after a change to L the idle slices turned off over
  hundreds of milliseconds; in a deck of the bias alone with a 10 us RANGE edge at ss_cold, ISET1
  read 3.39 nA 10 ms after the edge, 0.913 nA after 100 ms and 0.665 nA after 150 ms, still
  falling (final 0.52 nA). Going back to H, the line's charge was shared with GATE_ISET and every
  slice dipped before the diode pulled it back. Fix: the idle slices get their own diode MPH, a
  copy of MP0 in the same well, fed by MNH, a copy of MN1, through the switch MSH in range H, so
  GATE_ISET never meets GATE_HIGH. In range L a 20/0.5 nfet (MPN, gate at RANGE_LOW) lifts the line
  by nanoamperes even at ss_cold, where a pfet of any reasonable size gives picoamperes, and a 1/1
  pfet takes it the rest of the way to VDD. The same deck now reads ISET1 within 1 % of final
  12.8 ms after H to L and 6.1 ms after L to H at ss_cold (10.7 and 6.0 ms at tt, 2.7 and 3.7 ms at
  ff_hot).
  On the way: the pfet pull-up at L = 0.15 leaked 1.07 nA while off at ff_hot, which lifted
  GATE_HIGH 7.5 mV over GATE_ISET and cut ISET1 in range H by 16 %; it is L = 1 now. A 40 um MPN
  settled H to L faster (8.8 ms at ss_cold) but coupled a deeper dip into ISET1 through the wells
  at tt (0.41 against a final 0.62 nA), so it stays 20 um. MPH's well junction raised WELL by
  2.4 mV at ff_hot, which moved iset2_junction from 1.0348 to 1.0351 %; the well sink MN3 at
  W = 20 (2.5 IREF) brings it to 1.0341 % (iset1_junction 0.8018 to 0.8013 %, the ISET1 tail's VSD
  at ss_cold 100.58 to 100.60 mV, ISET2's 106.25 to 106.26 mV, IB1's 194.63 to 194.57 mV).
  fo_ratio moves from 7.804, 7.560 and 7.933 to 7.795, 7.546 and 7.923 (tt, ss_cold, ff_hot).
- **Ratio mismatch of the own diode.** With the idle slices on their own diode, seven eighths of
  ISET in range H follow MNH against MN1, two separate 8/16 nfets, and no longer the slices alone.
  In 30 fixed-seed runs of the bias alone at tt (ISET1 ratio at the operating point, 3 sigma) the
  ratio spread went from 7.80-8.08 (sigma 0.6 %) to 7.53-8.36 (1.75 %); in the filter fo_ratio_mm
  at tt went from 7.59-8.01 to 7.41-8.18 and at ff_hot from 7.79-8.08 to 7.60-8.26, still inside
  7.36-8.64; at ss_cold, where the row was already missed, from 5.37-9.82 to 4.79-10.40. Attempts:
  - MN1 and MNH each as 8/16 units, two in series twice (four times the area): bias alone
    7.65-8.20, filter 7.39-8.17; the stack carries more than one 8/16 device from the same gate,
    so fo rose 7.7 % at tt. Dropped.
  - MPH alone, then MPH and MP0, at nf = 8 instead of 32: 7.69-8.25 and 7.65-8.21, so the pfet
    diodes are not the cause.
  - Every feed nfet (MN0 to MN3 and MNH) as the same stacks, so that the mirror ratios stay one:
    bias alone 7.74-8.15 (sigma 0.87 %), but the ISET1 tail's VSD at ss_cold fell to 100.02 mV and
    iset2_junction rose to 1.0413 % at ff_hot. Dropped.
  The single 8/16 copies stay; a matched pair of larger nfets for MN1 and MNH needs the whole
  feed resized with its headroom at ss_cold.
- **One reference for both ranges.** The fix above left seven eighths of ISET in range H on MNH
  and MPH while range L follows MN1 and MP0. In steady range H the idle slices' gate line is now
  joined to GATE_ISET by MJN (5/0.5 nfet, several uS at every corner, about ten times the diode's
  conductance), so both ranges read one diode and one feed, and MNH and MPH only slew GATE_HIGH
  after a change to H. A timer holds HELP high for a few ms: MEN (8/0.35, 1/50 of an IB unit)
  charges CEN (38 x 38 um MIM) from the moment RANGE_LOW falls; two inverters make EN, which closes
  MJN, and HELP = NOR(RANGE_LOW, EN) opens MSH and MHS, the source switch of MNH, so that neither
  MNH nor MPH touches GATE_HIGH in steady state. MNH carries 3 IREF (24/16) into MPH, three copies
  of MP0 (17520/0.875), so GATE_HIGH slews three times faster and stops at the diode level before
  the join. With MPH's drain on SINK_HIGH and MNH switched off, MPH lifts SINK_HIGH to VDD and MSH
  stays off. Bench `bias_range` (bias alone, both TAs as tail loads, 10 us RANGE edges):
  | corner | L to H | H to L | lowest ISET1 after L to H |
  |---|---|---|---|
  | tt | 5.6 ms | 13.5 ms | 0.91 of its range-L value |
  | ss_cold | 7.4 ms | 14.0 ms | 0.88 |
  | ff_hot | 4.0 ms | 4.1 ms | 0.98 |
  Before, the same bench read 6.0, 7.7 and 3.7 ms (L to H) and 9.2, 10.0 and 2.7 ms (H to L); H to
  L is slower now because MPH's larger gate stays on GATE_HIGH for MPN to lift. In 30 fixed-seed
  samples of bench `ta_ratio` the ISET1 ratio's sigma fell from 1.75 % to 0.59 % at tt and from
  1.88 % to 0.63 % at ss_cold (ISET2 0.69 % and 0.72 %, its slices being smaller).
  On the way: MPH as an always-fed diode on its own node, shared into GATE_HIGH at the change, was
  slower, because MSH then carried only what its VGS above the diode level allowed (GATE_HIGH
  still 0.36 V at ss_cold 5 ms after the edge); MPH at L = 0.35 sat 80 mV off MP0's level. A first
  timer (30 x 30 um) joined the lines at ss_cold while GATE_HIGH was still 0.25 V off, and ISET1
  fell to 0.15 of its range-L value; the 38 um cap joins after GATE_HIGH has arrived.
  The mode bench (whole filter, controller through d_cosim) at ss_cold, run with the narrowed
  range-L slices of the next entry, reads iset_settle_lh 8.98 ms and iset_settle_hl 18.44 ms
  (rows at 10 and 20 ms), lp_settle_hl 17.97 ms and ready_margin 6.70 ms: H to L has only 1.6 ms
  left, and MPH's gate on GATE_HIGH is what costs it.
- **Range H short at ss_cold.** Bench `ta_ratio` measures gm_H/gm_L of each TA on its own tail
  (outputs held at mid-supply). Before the trim below: ISET1 ratio 7.95, 7.88 and 7.94 and TA1's
  gm ratio 7.80, 7.60 and 7.93 (TA2 7.81, 7.66, 8.02) at tt, ss_cold and ff_hot. Two causes:
  - the tails sit at 101 mV of VSD at ss_cold in range H against 155 mV in range L (1.5 % of
    current, mostly the exp(-VSD/UT) term, which no length removes);
  - in the TA the pair's gmb/Id is the same in both ranges (9.67 at tt, 11.05 at ss_cold), but the
    gain from the D nodes to the output current falls 4.7 % from L to H at tt, and at ss_cold the P
    node is at 0.10 V in range H, so M5C has 73 mV of VDS. A P diode 1.5 times wider raised
    gm_H/gm_L at ss_cold only from 7.60 to 7.64 and cost 0.3 deg of TA lag, so it was dropped.
  Tried: the range-L slices MS11 and MS21 3.3 % narrower than the idle slices (706 and 557 um),
  which leaves ISET_H and the tails' VSD as they were. gm_H/gm_L read 8.02, 7.83 and 8.17 (TA1)
  and 8.04, 7.88 and 8.26 (TA2), and the filter's nominal ratio 8.03, 7.74 and 8.16 at tt, ss_cold
  and ff_hot (first bulk path), but iset2_junction rose from 1.031 to 1.068 % at ff_hot, and on the
  extracted DDTA the ddta bench's operating point at tt in range L failed over to a transient one
  that landed in a wrong state (TA DC gain 3 dB). Not kept; both causes are still open.
- **Spread left to the bias and the TA.** Filter `ac` at ss_cold, 30 samples, with the DDA's
  mismatch off (MC_MM_SWITCH=0 on its netlist header for the run only): fo ratio sigma 0.057 and
  Q_H sigma 0.031; with the bias's mismatch off as well, 0.038 and 0.031, so Q's spread is the
  TAs' and still above 0.025. In the whole filter fo_ratio_mm now reads 7.87-8.19 at tt
  (7.41-8.18 before) and 8.02-8.28 at ff_hot (7.60-8.26); ss_cold still shows the first bulk
  path's spread (5.89-10.04). These runs had the narrowed range-L slices that were not kept.

## Model

The real-number model (`model/jesquad_model.sv`) is fitted by the `model` bench at each corner from
the blocks of that corner: TA curves and the summer's curve from DC sweeps, and each DDA follower,
each TA's transconductance and both integrating nodes from AC runs of the filter's own connection
with BPC and LP held by sources. Figures below are from `signoff sim signoff/jesquad.toml model` on
the extracted DDA and TA with the bias schematic.

- **fo_H 7.5 % low at tt.** The model read fo_H = 287 Hz against 311 Hz on transistors, while the
  fitted parameters put into the same equations by hand gave 309 Hz. The model's bias lag started in
  range L, because its initial block ran before the testbench set RANGE, so the 50 us pulse on IN
  met the range-L transconductance. Fix: the bias starts settled in the range of the first step;
  310.45 Hz against 310.64 Hz.
- **fo_L 4.5 % low at ss_cold.** The model read 33.4 Hz against 35.0 Hz (fo_H 256 against 265 Hz),
  the row's limit being 5 %. The measured block responses composed into the filter's equations gave
  34.9 and 267 Hz, so the single-pole fit was at fault, not the block split. Swapping one fitted
  block at a time for its measured response named the cause: each DDA follower's gain at ss_cold is
  1.044 (W3 into HP) and 1.034 (C1 node into BP), not 1, because the follower pairs weigh the inputs
  on each bulk unequally there, and C1eff is 7.77 pF at fo_L against 7.93 pF at fo_H. Fix: a weight
  on each DDA input that the filter's poles depend on, and C1eff, C2eff at each range's fo. The
  error is now 0.34 % at tt, 0.33 % at ss_cold and 0.58 % at ff_hot (`make model`, with the
  ss_cold corner re-run after the fix of the summer's curve below).
- **A bench of 14 minutes a corner.** The first block deck swept the TA inputs with the whole filter
  connected and its nodes held; every point of every DC sweep needed gmin stepping. Fix: the TA and
  summer curves run in a small deck of their own, the AC runs excite two nodes instead of three (LP
  excited gives TA1's transconductance as well), and the sweeps have 11 to 21 points. `make model` now takes 6 min 11 s
  for the three corners on two cores, 3.3 minutes of one core a corner.
- **One output curve for every DDA was the wrong form.** The summer's DC curve has a second-order
  term of about 0.9 /V when written as an output curve at tt, which as a curve on every DDA output
  would give about 2 % of second harmonic at 40 mV. The term comes from the bulk follower pair whose
  two inputs differ (LP and W3 on the summer's second bulk), and in the filter DDA1's first bulk
  carries W3 and IN in the opposite phase, so the two cancel. The model therefore puts the error on
  each bulk as a function of the difference of its two inputs, a polynomial N(d) from d^2 to d^5
  (N2 = 0.15 /V at tt), fitted from the same curve.
- **No 1 % THD inside the supply.** With the TA's tanh and a third-order bulk split fitted over
  ±0.15 V, the model's LP at 20 Hz in range H read 0.35 % THD at 0.2 V of input amplitude and
  0.59 % at 0.26 V, where the transistor filter's nodes would reach the rails. The split's second
  order cancels between DDA3 (LP against W3 on its second bulk) and DDA1 (W3 against IN on its
  first bulk), and nothing in the model bounded a swing. Fix: TA2's output, swept with its input
  steered by +-0.1 V each way, gives the output compliance, a current that falls as 1 - exp(-headroom / S)
  towards each rail (S = 39 mV sourcing and 31 mV sinking at tt, after the fix below); the DDA outputs are held inside
  the rails; and the split is fitted to fifth order over the summer's whole swing inside its rails.
  The model's 1 % point at tt then lies at 197 mV rms of LP (about 0.28 V of input amplitude),
  against 136.9 uV rms of integrated LP noise from the transistor .noise run: dr = 63.2 dB at tt
  (`signoff sim signoff/jesquad.toml dr --corner tt`). The bulk followers'
  dynamics and the output stages of DDA1 and DDA2 enter the model only through the summer's static
  curve, so the DR figure is the model's, not a transistor measurement.
- **The summer's curve at ss_cold.** At 0.55 V the summer's output jumps to VDD once Y2 is more
  than 0.2 V under mid-supply, and the split missed the curve by 23 mV. Fix: the fit keeps the
  points whose output stays within 80 % of VCM of mid-supply (residual 3.5 mV at ss_cold, allowed
  2 % of the swing), and the compliance fit leaves out the sweep's points past a rail.
- **Planted fault at the edge of its row at tt.** With the ISET1 slice MS18 left out of the
  range-H tail (tests/faults/iset1_slice_off.patch, applied to a scratch copy), the model's fo ratio
  reads 7.361 at tt against the row's 7.36 (7.823 without the fault) and 7.165 at ss_cold (7.604
  without it), so ss_cold catches it and tt alone does not. The row model_fo_ratio runs at every
  corner, and the model follows the transistors through the fault (fo error 0.34 % at tt, 0.33 %
  at ss_cold).

- **Output conductance counted twice.** The compliance fit took the TA output current's slope
  near mid-supply, which is the integrating node's conductance and already in the model as G, for
  the start of the roll-off towards the rail, and stopped after five rounds whatever their change:
  S read 46 and 35 mV at tt. The curve from the rail to 1.4 times mid-supply is now fitted as
  I (1 - exp(-headroom / S)) + g (headroom - mid-supply), and S reads 39 and 31 mV. The model's 1 %
  THD point moved from 191 to 197 mV rms (dr 62.9 to 63.2 dB at tt). Where THD stays under 1 % up to
  an input 10 mV from each rail, the dr bench now says that the supply bounds the figure.
- **A frozen offset in the TA fit.** ngspice writes a sweep's zero as about 1e-17 V; with that as the
  starting offset the fit's step for it was about 1e-25 V, so the offset never moved and the linear
  range took up its error. The guess is rounded to 1 nV, and a fit whose covariance can't be
  estimated is refused.
- **No IREF in the model.** gm, the output conductance and the TA poles followed RANGE alone. They
  now scale with IREF_SCALE, IREF over the fitted corner's, as weak inversion gives them (the sweep
  bench reads fo going as IREF^0.97-0.98).

## Benches

- **Loop gain inside the filter.** Opened inside the filter, each DDA's return ratio is below 1 at
  low frequency, because the integrator loops pass through the same amplifier. The loop bench reads
  the margin where the return ratio last falls through 1.
- **Damping bench too slow on the extraction.** The ring bench ran the kicks and the 100 ms step
  answer in one transient at 2 us steps; on the extracted leaves it took about 30 minutes a corner
  and most of CI. The step now runs apart at 20 us steps: under 6 minutes a corner.
- **Planted fault no longer caught.** The PPF1 fault patched only the DDA schematic; once the leaf was
  drawn, every bench simulated its extraction and the slip never reached the loop bench. The patch now
  draws the same slip in the layout script's table as well, and the loop bench reports -83 to
  -100 deg at the three corners.
- **Junction share by terminals.** The dc bench read the TA pair's junction current by device probes,
  which do not exist on an extracted leaf. The junction bench now holds each TA's pins with their own
  sources and reads the current out of the bulk pins against the tail: that counts the drain junctions
  too, so the figure rose from 0.89 to 1.11 % at ff_hot on the same circuit.
- **Currents that rang after an edge.** In the first range-change deck the ammeters on ISET1 and
  ISET2 read a steady 1.15 nA more than the slices' drain currents, with the sign flipping after
  the next edge, and node voltages that matched to the millivolt. Trapezoidal integration rings
  from step to step on a node held only by capacitance and a current source, and the ammeter
  carries that ringing. The mode bench runs with gear and reads ISET from the slices' drain
  currents, which the schematic bias keeps.
- **Clock cost in the mode bench.** A 32.768 kHz clock from an analog pulse source through an
  adc_bridge cost four to five timepoints a clock period (36 900 for 40 ms in a small deck), which
  would take the extracted filter hours. From a d_osc digital oscillator the same 40 ms took 931
  timepoints with the same controller timing, so the clock stays digital and only the controller's
  outputs cross into the analog side, through a dac_bridge and a 1.8 V buffer of two inverters.
  A clock generated inside the Icarus module does not work: its delays advance only when an input
  changes, so the counts came out wrong.
- **d_cosim bit order and repeated timepoints.** The first net of a d_cosim port vector is the
  module's top bit, so the first try clocked the controller with its request. XSPICE also writes a
  timepoint twice where a digital event falls on it; post_mode.py keeps the last solution of each
  repeated time.
- **TA figures from a false operating point.** With the drawn DDA of the THD and margin fixes, the
  ddta bench read ta_phase_L of -7.5 deg at tt and 4.7 deg at ss_cold, and a TA DC gain of 5-8 dB.
  Its DC loop from the output back to Y2 ran through 1e15 Ohm, the operating point failed gmin and
  source stepping there, and ngspice fell back to a transient operating point that left Y2 near 0 V
  behind its 1 F capacitor. At 1e14 Ohm, still 4000 times the TA's output resistance, the operating
  point converges at every corner and the figures return to 2.39, 2.78 and 1.75 deg.

## Layout

The DDA and the TA are drawn by `layout/jesquad_ddta.tcl` from the kit's Magic generators, in rows
of cells with a metal1 routing channel between rows and metal2 trunks at the left.

- **Cells refused on top of each other.** Magic will not place a cell on an exact copy of itself,
  so every second generator cell of equal size was never placed and the first LVS saw half the
  devices. Each new cell now waits two internal units from the last one until the rows are placed.
- **Via enclosure and notches.** Magic's full rules found via1 with 0.055 um of metal1 on every side
  (via.5a wants 0.085 on one), landings of a single-finger device's drain and source 0.12 um apart
  (met1.2), and 0.01 um bumps of those landings on 0.3 um tracks, which left 0.12 um notches
  between two vias of one net. Fix: a 0.32 um metal1 pad under each via1, drain and source landings
  at opposite ends of a finger of 1 um or more, and 0.34 um tracks. via2 needed its own metal2 pad
  (via2.4a).
- **MIM landing too near its plate.** The top plate's landing on metal3 stood 1.0 um from the MIM
  edge, under the 1.34 um that capm.11 asks of unrelated metal3. It now stands 1.6 um away.
- **CC larger than the generator.** The generator draws at most 30 um a side, and CC is 40 x 40 um.
  It is drawn as four 20 x 20 um units in parallel, which LVS merges; their perimeter adds about 1 %
  (3.26 against 3.23 pF).
- **Device probes on the extraction.** The dda and dc benches read device gm and currents through
  @m probes. The extracted leaves renumber their devices, so ngspice stopped and the gain, margin
  and bias rows were lost with them. The probes now sit in their own benches (ppf, junction), read
  with --schematic; the dda and dc benches run on the extraction.
- **Phase margin lost to wiring.** With the leaves first extracted the loop's margin at ff_hot fell
  from 53.3 to 43.7 deg (dda bench 55.0 to 46.0). Removing the extracted capacitors net by net
  showed no single cause: nodes A to E and BULK2 each cost 1.5 to 3 deg, from the drain and gate
  bars over their own devices and from couplings between antiphase nets (A to B 14 fF, BULK1 to
  BULK2 18 fF on neighbouring tracks). Series stacks now alternate their drain side so that inner
  nodes stay in one channel, the shortest trunks sit nearest the cells, antiphase nets keep an
  empty track between them, and only the generator's alternating gate contacts get a bottom bar.
  The margin is back to 45.2 deg at ff_hot (dda bench 47.4), 0.2 deg above the row.
- **Core row judged on the schematic.** The first whole run of signoff/ddta_core.toml failed its
  one row, because the bias tree was listed as a cell with no layout, which makes the row count as
  schematic. The bias tree is not part of the drawn core, so its netlist is now a spice include of
  the bench (a fixture), and the row passes on the extracted leaves (71.4 dB at ff_hot).
- **Wells.** The extraction carries each n-well as a capacitor to the substrate: BULK1 and BULK2
  have 56 and 66 fF to VSS (four split wells each, with their wiring), INP and INN 41 and 55 fF,
  against the 0.4 pF that the schematic held on each bulk before the layout.
- **PPF factors that do not survive extraction.** The dda bench read m1 and m2 as ratios of
  device gm (`@m...[gm]`), which only the schematic has: extraction renumbers the devices. They now
  come from node voltages at 10 Hz under two independent excitations (FB, then Y1): each diode
  node's equation, for C -gm11*a = (gm5 + gds)*c + gm9*d, is solved for the cross device's
  transconductance against the node's whole conductance. On the schematic the new figures read 7 to
  14 % below the old gm ratios (C side 0.534, 0.590, 0.405 against 0.578, 0.634, 0.444 at tt,
  ss_cold and ff_hot; m2 0.607, 0.600, 0.544 against 0.670, 0.695, 0.618), because the drain
  conductances on the node (gds of M5, M9 and M11 on C, of M1, M7 and M3 on A) now count; they
  are what holds a PPF pair off its latch. Each row now takes the worse side, which the old
  figure never looked at: m1 reads 0.690 at ff_hot (D side) against the old 0.444.
- **TA lag on the extraction.** With the drawn TA the ddta bench read a TA lag of 3.26 and 3.56 deg
  at ss_cold (40 and 320 Hz; 2.80 and 3.07 at tt), against 3 deg and against 2.47 and 2.71 on the
  schematic with estimated loads. Removing the extracted capacitors net by net at ss_cold showed
  the D nodes as the main cost (all D capacitors out: 2.70 and 2.96 deg), ahead of P (3.05 and
  3.34) and the stack nodes Y7, Y8 (3.16 and 3.45). The largest single items were 66 fF from ISET
  to each D node, from the pair's full-length metal1 stripes at 0.6 um pitch, and 39 to 53 fF from
  each D node to VSS, mostly D tracks that crossed three channels and the 97 um tall stack row.
  Three attempts were recorded (ss_cold, L and H):
  - The pair row moved between the diode rows and the stack, its drains leaving downwards, and
    M7C and M8C folded into six fingers (the stack row fell from 97 to 20 um): 3.04 and 3.31 deg.
  - On the pair, metal1 and its contacts only at the landing end of each stripe (generator via
    coverage of 5 %), which cut ISET to D to 27 fF: 2.90 and 3.16 deg.
  - The same on the P stack and the self-cascode tops (P to Y7 23 to 12 fF, O to Y8 18 to 9 fF)
    and 0.5 um between nfet cells, whose VSS rings need no well spacing: 2.87 and 3.14 deg.
  With every capacitor of the extracted TA removed the lag is still 2.43 and 2.67 deg, so the
  wiring left was worth only 0.47 deg. Gate contacts on one side only of the long nfets saved
  4 fF a D node, but the generator then moves the device within its cell and the landings broke
  metal1 spacing, so it was dropped. What closed the row was the smaller pair (next entry), whose
  own drain junction and overlap are a large part of the D node: 2.60 and 2.84 deg at ss_cold,
  2.22 and 2.45 at tt, 1.59 and 1.96 at ff_hot.

- **PPF1 in common centroid, not yet.** PPF1 is a row mirrored about its centre, whole devices on
  either side, so its pairs' centroids lie 6 to 45 um apart (`layout/centroids.py` on the placed
  GDS). Splitting M5, M6, M9, M10, M15 and M16 into halves in a palindrome between dummies puts every
  centroid on the row's centre, but each split moved a row that was met
  (`signoff sim signoff/jesquad.toml dda loop --corner tt,ss_cold,ff_hot`, extracted):
  - Halves of half the width (1.5 and 0.9 um): the narrower fingers lower m1 at ss_cold from 0.588
    to 0.543, and the gain with Y1 60 mV high at ss_cold falls from 66.8 to 64.8 dB (row
    dda_gain_p60, at least 66).
  - Halves of the whole width (twice the area): the gain returns (66.8 dB), but C and D carry twice
    the gate area and loop_pm at ff_hot falls to 44.7 deg, under the specification's 45.
  - Halves of 1.5 and 0.975 um, which restore m1: 66.5 dB and loop_pm 46.3 deg at ff_hot, but m1
    reaches 0.777 at ff_hot and the DDA's margin at ff, 0.55 V falls from 58.1 to 54.4 deg (row
    dda_pm_margin_fast_low, at least 55).
  The split waits for the second bulk path, whose larger bulk headroom frees the gain at +60 mV that
  the first split costs. The row stays as drawn, and the test of the placed GDS lists PPF1 as a miss.

## Range controller

- **Reset released off the clock.** The first controller released every register straight from the
  asynchronous `rst_n`. A release close to a clock edge can let some bits of the count leave reset a
  cycle before the others, so the first decrement lands on only part of the register: a start-up
  count whose first step clears several bits can wake near zero and raise ready at once. No bench
  showed it, since simulation has no recovery window. Fix: `rst_n` clears a two-flop reset
  synchroniser at once and is released on its second clock edge; every other register takes the
  synchronised reset. The flow then times the release as an ordinary removal and recovery path
  (0.087 ns of removal slack at the fast corner).

