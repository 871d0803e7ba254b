# jesquad

jesquad is a 0.6 V, microwatt second-order gm-C filter for the ECG channel of a wearable monitor, on
SKY130 (sky130A) at transistor level. One input gives low-pass, band-pass and high-pass outputs. A
range pin moves fo between 40 Hz (range L, monitoring) and 320 Hz (range H, diagnostic capture),
Q is 0.707, and within a range fo follows a PTAT reference current.

The filter is built from three differential difference transconductance amplifiers (DDTAs) and two
MIM capacitors. Each DDTA is a bulk-driven multiple-input DDA with two partial-positive-feedback
loads and a Miller-compensated output stage, followed by a bulk-driven transconductor (TA). A PMOS
bias tree selects the 1:8 ratio of the TA tails with the range pin.

```
                  ┌──────────────────────────── LP ◄──────────────────────────────┐
                  ▼                                                               │
  VCM ──► [DDA3] W3 = 2 VCM - LP                                                  │
                  │                                                               │
  IN ───────────► [DDA1] HP = W3 - BP + IN ──► TA1 ──► C1 6 pF ──► [DDA2] BP ──► TA2 ──► C2 12 pF
                    ▲                                                │
                    └──────────────────────── BP ◄───────────────────┘
  IREF, RANGE ──► [bias] ──► IB1..IB3 to the DDAs; ISET1, ISET2 to TA1, TA2, 1:8 by RANGE
```

## Results

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| lp_fo_L | >= 28, <= 52 Hz | 39.83 | 35.06 | 45.74 |
| lp_fo_H | >= 224, <= 416 Hz | 310.5 | 264.6 | 362.4 |
| lp_q_L | >= 0.60095, <= 0.81305 | 0.6774 | 0.6972 | 0.6763 |
| lp_q_H | >= 0.60095, <= 0.81305 | 0.71 | 0.7717 | 0.7186 |
| fo_ratio | >= 7.36, <= 8.64 | 7.795 | 7.546 | 7.923 |
| fo_ratio_mm | >= 7.36, <= 8.64 | 7.414..8.184 (3sigma of 30 samples) | 4.791..10.4 (3sigma of 30 samples) | 7.596..8.263 (3sigma of 30 samples) |
| dda_gain | >= 66 dB | 78.05 | 76.98 | 71.55 |
| dda_pm | >= 45 deg | 52.43 | 79.43 | 52.98 |
| loop_pm | >= 45 deg | 48.46 | 75.13 | 51.31 |
| startup | <= 100 ms | 25.74 | 49.55 | 20.93 |
| thd_L | <= 1.5 % | 0.4104 | 0.5751 | 0.2621 |
| noise_H | <= 200 uV | 136.9 |  |  |
| idd_H | <= 2.5 uA | 0.9546 |  |  |
| model_fo | <= 5 % | 0.3126 | 0.3112 | 0.4905 |
| ctl_bench | <= 0 | 0 |  |  |
| ctl_reset | <= 0 | 0 |  |  |
| flow_violations | <= 0 | 0 |  |  |
| flow_slack_slow | >= 0 ns | 0.3929 |  |  |
| flow_slack_fast | >= 0 ns | 0.0979 |  |  |
| dr | >= 50 dB (stretch) | 63.17 |  |  |
| lp_offset | >= -10, <= 10 mV (stretch) | -62.59..67.57 (3sigma of 30 samples) |  |  |
| model_fo_ratio | >= 7.36, <= 8.64 | 7.814 | 7.59 | 7.97 |
| typ_fo_L | >= 28, <= 52 Hz | 39.83 |  |  |
| typ_fo_H | >= 224, <= 416 Hz | 310.5 |  |  |
| typ_q_L | >= 0.60095, <= 0.81305 | 0.6774 |  |  |
| typ_q_H | >= 0.60095, <= 0.81305 | 0.71 |  |  |
| typ_fo_ratio | >= 7.36, <= 8.64 | 7.795 |  |  |
| lp_att_L | >= 45 dB | 54.65 | 55.67 | 53.06 |
| lp_att_H | >= 45 dB | 58.92 | 65.43 | 54.7 |
| dda_beta_inband | >= 0.3 | 0.7667 | 0.5504 | 0.7206 |
| dda_m1 | <= 0.8 | 0.5295 | 0.5839 | 0.7154 |
| dda_m2 | <= 0.8 | 0.6093 | 0.6128 | 0.6327 |
| dda_pm_margin | >= 55 deg | 52.43 | 79.43 | 52.98 |
| loop_pm_margin | >= 50 deg | 48.46 | 75.13 | 51.31 |
| dda_gain_margin | >= 69 dB | 78.05 | 76.98 | 71.55 |
| dda_gain_p60 | >= 66 dB |  | 66.79 |  |
| dda_gain_m60 | >= 66 dB |  | 79.75 |  |
| dda_bulk_headroom | >= 94 mV |  | 33.68 |  |
| gmin_move | <= 1 mV | 0.000107 | 0.0008699 | 8.184e-05 |
| lp_dc_level | >= -50, <= 50 mV | -0.496 | 0.2321 | -3.273 |
| iref_headroom | >= 0.1 V | 0.3035 | 0.2122 | 0.418 |
| iset_vsd | >= 0.1 V | 0.2118 | 0.1006 | 0.3474 |
| iset2_vsd | >= 0.1 V | 0.2181 | 0.1063 | 0.3545 |
| iset1_junction | <= 1 % | 0.01015 | 0.01148 | 0.8013 |
| iset2_junction | <= 1 % | 0.008433 | 0.0118 | 1.034 |
| ib_vsd | >= 0.1 V | 0.2809 | 0.1946 | 0.3882 |
| dda_gain_fast_low | >= 66 dB |  |  | 68.82 (vdd=0.55) |
| dda_pm_margin_fast_low | >= 55 deg |  |  | 58.09 (vdd=0.55) |
| loop_pm_margin_fast_low | >= 50 deg |  |  | 55.42 (vdd=0.55) |
| dda_gain_margin_fast_low | >= 69 dB |  |  | 68.82 (vdd=0.55) |
| thd_fast_cold | <= 1.5 % |  |  | 1.272 (temp=0) |
| q_mm_L | >= 0.60095, <= 0.81305 | 0.5776..0.7844 (3sigma of 30 samples) | 0.3549..1.063 (3sigma of 30 samples) | 0.6009..0.7502 (3sigma of 30 samples) |
| q_mm_H | >= 0.60095, <= 0.81305 | 0.5925..0.8432 (3sigma of 30 samples) | 0.2476..1.296 (3sigma of 30 samples) | 0.638..0.803 (3sigma of 30 samples) |
| loop_damping | >= 0.4 | 0.5826 | 0.7797 | 0.4471 |
| step_damping | >= 0.4 | 0.7797 | 0.7543 | 0.7797 |
| bp_gain_L | >= -0.5, <= 0.5 dB | 0.4116 | 0.7919 | 0.5308 |
| bp_gain_H | >= -0.5, <= 0.5 dB | 0.8398 | 1.642 | 0.9996 |
| hp_gain_L | >= -0.5, <= 0.5 dB | 0.6945 | 1.007 | 0.8415 |
| hp_gain_H | >= -0.5, <= 0.5 dB | 2.986 | 0.06574 | 1.641 |
| ta_phase_L | <= 3 deg | 2.381 | 2.771 | 1.742 |
| ta_phase_H | <= 3 deg | 2.63 | 3.042 | 2.13 |
| iref_exponent_L | >= 0.9, <= 1.1 | 0.9794 |  |  |
| iref_exponent_H | >= 0.9, <= 1.1 | 0.9716 |  |  |
| iset_settle_lh | <= 10 ms | 6.005 | 6.142 | 3.652 |
| iset_settle_hl | <= 20 ms | 8.224 | 11.21 | 2.785 |
| lp_excursion | <= 40 mV | 25.02 | 25.46 | 5.974 |
| lp_settle_lh | <= 10 ms | 5.952 | 6.477 | 3.696 |
| lp_settle_hl | <= 80 ms | 14.94 | 16.59 | 10.09 |
| ready_margin | >= 0 ms | 7.079 | 6.554 | 9.335 |

Figures come from the clean-clone CI run (`.ci/run`, which runs `make test` and with it `signoff run
signoff/jesquad.toml`) at commit f9dc890. Every transistor row is simulated with the DDA and TA
extracted from the drawn core (`layout/jesquad_ddta.tcl`, capacitance only, wells included) and the
bias tree as a schematic; signoff's own report calls such rows "on the schematic" because the bias is
not drawn. Model rows come from the real-number model fitted at that corner, and the controller's
rows (one run, no analog corner) from Icarus and the stock flow. fo is where the LP phase crosses
-90 deg, and Q is |LP(fo)|/|LP(fo/20)|. Mismatch cells
give mean -+ 3 sigma of 30 fixed-seed samples. The corners are tt (0.60 V, 27 C), ss_cold (ss,
0.55 V, 0 C, high R and C) and ff_hot (ff, 0.66 V, 70 C, low R and C); cells with a condition in
brackets are crossings of the specification's ranges, kept as own rows. `make corners` prints the
same table.

The amplifier rows moved as follows from the bare schematic (`signoff sim ... dda loop --schematic`,
no wiring at all) to the extracted core, both at commit 4eeb49a:

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| dda_gain, dB | 78.05 to 78.05 | 77.10 to 76.98 | 71.53 to 71.55 |
| dda_pm, deg | 57.0 to 52.4 | 81.0 to 79.5 | 59.5 to 53.2 |
| loop_pm, deg | 53.1 to 48.2 | 76.7 to 75.0 | 57.7 to 51.5 |

Before drawing, the schematic with estimated loads on every internal node read 57.5, 78.7 and
55.6 deg of DDA margin (design notes); the extraction costs a little more than those estimates at tt.

A damping figure of 0.7797 is the bound that the ring measurement gives when the second swing (or
the step's overshoot) stays under 2 % of the first: at least that well damped.

Outside CI, the ac, dda and ddta benches were also run with the passives against the transistors (ss
at 0.55 V and 0 C with low R and C, ff at 0.66 V and 70 C with high R and C, a scratch configuration
that adds those two corners): Q reads 0.675-0.806 there, and the misses are the rows already missed at
the three corners.

A clean clone's `.ci/run` (commit f9dc890, empty HOME, 8 cores) took 1628 s after installing its
Python packages; it ended with SIGNOFF PASS for `signoff/ddta_core.toml` and SIGNOFF OPEN for
`signoff/jesquad.toml`, so the filter is not signed off. The three planted faults of the filter's
configuration were caught there: the PPF1 slip by loop_pm (-83 to -95 deg), the settle count of the
wrong range by ctl_bench (17 failures), and the missing ISET1 slice by model_fo_ratio (7.15 at
ss_cold). The datasheet, `doc/datasheet.md`, was built from that run by `doc/make_datasheet.py`, which
`make datasheet` runs.

Rows that are missed are in `signoff/pending`, with their best figures and
reasons. Design failures met so far are in `doc/design-notes.md`; the findings of every design review
and the runs that cover them are in `doc/design_review.rst`.

## Bulk bias: a departure from the specification

The specification biases each MI-MOST bulk through cut-off pseudo-resistors. In this kit a cut-off
pfet carries femtoamperes, far less than the pair's forward source-bulk junction (0.22 nA at ff_hot),
so the bulk had no DC path and sat where the junctions balance. Three cut-off and diode-connected
variants failed (no DC path, start-up creep past 200 ms, latching in 12 of 30 mismatch samples). Each
input therefore sets its bulk through a matched follower pair: an nfet with its gate at the input and
a pfet mirror pull the bulk up, and a pfet follower with its gate at the input pulls it down. Both
currents are exponential in the same voltages, so the bulk level is linear in the sum of its two
inputs.

In band the inputs are summed by these followers, not by the MIM capacitors, up to the hand-over
frequency that the dda bench prints as bulk_corner_hz (231 Hz at ss_cold, 3.1 kHz at tt, 26 kHz at
ff_hot on the extracted core); the capacitors sum above it. At ss_cold that corner lies between the
two ranges' fo, so mismatch of the DDA moves range L's gains and not range H's. This is why the ratio
across mismatch misses at ss_cold (`signoff/pending`).

A second bulk path, in which every input reaches its bulk through a matched poly resistor and a
servo sets the bulk level, has been taken through schematic trials but is not built. Its bulk current
sources either shunt the bulk or starve at one corner or another, and no integrator-node buffer within
this design's devices reached 0.5 % of unity gain at every corner. The trials' figures are in the
design notes, and the bench `rb_check` compares the two candidate poly resistors at the three corners.
Until that path is built the VCM pin has no stated tolerance: the filter is specified at VCM = VDD/2.

## Drawn core

![Drawn DDTA core: the DDA with its four CB and CC on the left, the TA on the right](doc/ddta_core_layout.png)

One DDTA is drawn (`layout/jesquad_ddta.tcl`, Magic's device generators placed and wired by explicit
coordinates): the DDA leaf with its four input capacitors and CC, and the TA leaf. The input pair is a
common-centroid cross-quad of split wells, PPF1 and PPF2 are in common centroid with dummies, the four
CB form a 2 x 2 common-centroid array, the TA pair's wells stand side by side, and each bulk's
follower stacks share rows. The script says what each arrangement cancels. `signoff/ddta_core.toml`
(kind analog) brings zero DRC errors in KLayout and Magic, an LVS match and the extraction, and holds
the DDA's gain with its next stage as load (78.1, 77.0 and 71.6 dB at tt, ss_cold and ff_hot); its CI
run ends in SIGNOFF PASS. The extraction carries each n-well as a capacitor to the substrate (BULK1 and
BULK2 about 60 fF each with their wiring, against the 0.4 pF that the first schematic assumed). A
planted layout fault (one half of M7's well ring wired to BULK2) is caught by LVS.

## Set-up

```
make typ RANGE=L     # the whole filter at typical, range L: fo, Q and the gain of each output
make test            # unit tests, then signoff run on every configuration in signoff/
```

Each make target sets up what it needs: the xschem netlists, the layout under `build/layout/`, and
the Python packages in `build/venv`. `make typ RANGE=H` runs range H. `make corners` runs every row at
every corner and in the fixed-seed mismatch run and prints one table, row by corner. `make core` draws
the DDA and TA in Magic, runs `signoff run signoff/ddta_core.toml` and then the amplifier benches on
the extraction at the three corners. `make model` fits the real-number model
(`model/jesquad_model.sv`) from the DDA, TA and bias at each of the three corners, runs it in Icarus
and prints its fo and Q beside the transistor filter's. `make ctl` runs the controller's bench and
reset test, and `make flow` takes the controller through the stock OpenROAD flow. `make datasheet`
builds `doc/datasheet.md` and its plots from the latest `signoff run` reports, and runs the sign-off
first where no report exists.

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 0.55-0.66 V |
| VSS | ground | |
| VCM | input | mid-supply, VDD/2, from the system |
| IN | input | signal about VCM |
| IREF | current input | PTAT reference sourced into the pin, IREF0 * T / 300.15 K with IREF0 = 5.1 nA; the pin sits near 0.3 V and needs 0.2 V of compliance below VDD |
| RANGE | digital input | 0 = range L (40 Hz), 1 = range H (320 Hz); VDD levels, tolerates 1.8 V |
| LP | output | high-impedance C2 node: no DC load, up to 0.5 pF |
| BP | output | DDA output, up to 0.5 pF |
| HP | output | DDA output, up to 0.5 pF |

IREF0 = 5.1 nA sets fo_H at 311 Hz at typical (benches/reference.spice); a higher IREF0 would squeeze the ISET1 tail at ss_cold.

## Range controller

`rtl/jesquad_ctl.sv` runs in the chip's 1.8 V domain on the 32.768 kHz clock. The request passes two
synchroniser flops before it drives the filter's RANGE pin, and `ready` drops on the edge that
changes RANGE. It rises again once the new range's settle count has run out, or, after reset, the
start-up count; a change during a count keeps the longer of the two waits. Reset asserts at once and
is released through two flops of its own. The counts are parameters in clock cycles, stated in the
code with their reasons.

| port | direction | description |
|---|---|---|
| clk | input | 32.768 kHz |
| rst_n | input | asynchronous reset, active low |
| range_req | input | requested range from the system (0 = L, 1 = H), asynchronous |
| range | output | to the filter's RANGE pin |
| ready | output | high while the filter has settled in the range that RANGE selects |

The `ctl` bench (`benches/ctl/`, Icarus) drives the real-number model with the controller and holds
a second and third copy of the model in ranges L and H from the start, all on the same 20 Hz,
80 mVpp sine. From a fixed seed it applies random requests, glitches shorter than a clock period,
requests during settling and start-up, and a reset in operation. It counts a failure whenever ready
is high while LP is 1 % of the input amplitude or more away from the copy held in the same range,
whenever RANGE differs from the request two clock edges earlier, and whenever ready rises before or
more than three cycles after its count. A reset test counts every unknown output from the first
reset on, with the clock running and stopped. `make ctl` runs both; `make flow` runs the kit's stock
OpenROAD flow (sky130hd) on the controller, with the SDC in `flow/`, and times the routed layout in
OpenSTA at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, one at a time,
with a 5 % derate on cells and nets.

| row | limit | figure |
|---|---|---|
| ctl_bench | 0 | 0 failures (53 range changes, 13 glitches, 30 requests during settling) |
| ctl_reset | 0 | 0 unknown outputs |
| flow_violations | 0 | 0 (synthesis check, routing DRC, antennas, KLayout DRC of the GDS, the flow's slew, load, fanout, setup and hold counts) |
| flow_slack_slow | >= 0 ns | 0.393 ns (hold, removal of the released reset; setup 24.4 us) |
| flow_slack_fast | >= 0 ns | 0.098 ns (hold, removal of the released reset) |

In the CI run the model settles within 1 % in 21.2 ms into range L and 3.2 ms into range H, so ready
rises about 59 ms and 10 ms after LP has settled. The model's bias lags are those that the mode
bench measures at ss_cold, the slowest corner.

## Range change

A range change moves seven of the eight tail slices of each TA between off and on. The idle slices
have a diode of their own (MPH, fed in range H through a switch by a copy of the reference mirror), so
the main gate line never shares charge with them, and an nfet pulls their gate line to VDD in range L
with nanoamperes where a pfet would give picoamperes at ss_cold. The `mode` bench runs the controller
in ngspice through d_cosim, with the whole filter as transistors: start-up in range L, a request for
range H at 150 ms and for range L at 250 ms, and a 20 Hz, 40 mV sine on IN. The controller's outputs
reach RANGE through a dac_bridge and two 1.8 V inverters; its 32.768 kHz clock stays digital, since an
analog clock would cost the extracted filter several timepoints a period.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ISET1 and ISET2 within 1 %, L to H | <= 10 ms | 6.0 | 6.1 | 3.7 |
| ISET1 and ISET2 within 1 %, H to L | <= 20 ms | 8.2 | 11.2 | 2.8 |
| LP's largest departure from its new steady response | <= 40 mV | 25.0 | 25.5 | 6.0 |
| LP within 1 % of the input amplitude, L to H | <= 10 ms | 6.0 | 6.5 | 3.7 |
| LP within 1 % of the input amplitude, H to L | <= 80 ms | 14.9 | 16.6 | 10.1 |
| ready after LP has settled | >= 0 ms | 7.1 | 6.6 | 9.3 |

Figures are from the CI run at f9dc890. Most of the departure is the real difference between the two
ranges' steady responses at 20 Hz. The settle counts in `rtl/jesquad_ctl.sv` come from these
times at ss_cold with margin: 13 ms into range H (twice the measured change) and 80.4 ms into range
L (ten envelope time constants at the lowest fo_L that the specification allows, 28 Hz). The start-up
count of 100 ms covers LP's settling 64 ms after the supply ramp at ss_cold. The own diode costs
ratio matching: fo_ratio_mm at tt reads 7.41-8.18, against 7.59-8.01 before (design notes).

## Real-number model

`model/jesquad_model.sv` is the filter in SystemVerilog reals, run in Icarus: each DDA is a summing
node with its input weights, finite gain and one pole, and the error of each bulk's follower split;
each TA is gm(IREF, RANGE) with its internal pole, output conductance, tanh curve and output
compliance (IREF enters as IREF_SCALE, its ratio to the fitted corner's); C1 and C2 are the effective
capacitances with the Y inputs' loading. The `model` bench fits these at each
corner from block simulations of the DDA, TA and bias through the corner's netlist (the DDA and TA
extracted), runs the model's response, and runs the transistor filter's AC in the same bench.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model_fo, worse range (limit 5 %) | 0.31 % | 0.31 % | 0.49 % |
| model fo_ratio (own row, 7.36-8.64) | 7.81 | 7.59 | 7.97 |

The `dr` bench reads the stretch row dr at tt on the model fitted there: LP reaches 1 % THD at
20 Hz in range H at 197 mV rms, over 136.9 uV rms of LP noise from the transistors' `.noise` in the
same bench, 63.2 dB. The model's large-signal limits are the TA's output compliance, the DDA outputs'
rails and the summer's static curve, so the figure near the rails is the model's, not a transistor
measurement. Its defaults are the tt fit of `make model`.

## Tools

The project needs the machine's EDA tools: ngspice 45, xschem and Magic with sky130A under PDK_ROOT,
Netgen and KLayout (used by `signoff` for LVS and DRC), Icarus Verilog 13 for the model and the controller's benches,
Yosys and OpenROAD with the stock OpenROAD flow under FLOW_HOME for its layout, Python 3 with numpy,
scipy, matplotlib and pytest (installed into `build/venv` by the Makefile), and `signoff`, the sign-off command,
which judges every row of the specification from the project's benches. Only a last line of SIGNOFF
PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

## Repository

| folder | contents |
|---|---|
| design/ | xschem leaves (DDA, TA, bias) and the SPICE levels above them (DDTA, filter) |
| layout/ | Magic Tcl script of the drawn core (DDA and TA leaves) |
| benches/ | ngspice decks and their Python measurements |
| rtl/ | range controller (SystemVerilog) |
| flow/ | the controller's flow configuration, SDC, flow and timing scripts |
| signoff/ | configurations (the filter, kind models; the drawn core, kind analog), locked limits, pending list |
| tests/ | unit tests of the measurements, their inputs (cases/) and planted faults (faults/) |
| model/ | SystemVerilog real-number model of the filter |
| doc/ | datasheet and its generator, design notes, design review, layout plot and its script |
