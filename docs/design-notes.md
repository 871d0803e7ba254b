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

## Benches

- **Loop gain inside the filter.** Opened inside the filter, each DDA's return ratio is below 1 at
  low frequency, because the integrator loops pass through the same amplifier. The loop bench reads
  the margin where the return ratio last falls through 1.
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
