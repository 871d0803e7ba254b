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
| lp_fo_L | >= 28, <= 52 Hz | 39.33 | 34.39 | 45.11 |
| lp_fo_H | >= 224, <= 416 Hz | 307.3 | 261.1 | 360.7 |
| lp_q_L | >= 0.60095, <= 0.81305 | 0.6778 | 0.6898 | 0.6727 |
| lp_q_H | >= 0.60095, <= 0.81305 | 0.7135 | 0.7513 | 0.7292 |
| fo_ratio | >= 7.36, <= 8.64 | 7.813 | 7.592 | 7.997 |
| fo_ratio_mm | >= 7.36, <= 8.64 | 7.599..8.015 (3sigma of 30 samples) | 6.067..9.251 (3sigma of 30 samples) | 7.836..8.13 (3sigma of 30 samples) |
| dda_gain | >= 66 dB | 78.47 | 78.66 | 71.73 |
| dda_pm | >= 45 deg | 57.92 | 86.22 | 63.99 |
| loop_pm | >= 45 deg | 53.6 | 82 | 62.29 |
| startup | <= 100 ms | 25.37 | 48.75 | 21.09 |
| thd_L | <= 1.5 % | 0.2566 | 0.564 | 0.2834 |
| noise_H | <= 200 uV | 134.6 |  |  |
| idd_H | <= 2.5 uA | 0.9401 |  |  |
| model_fo | <= 5 % | 0.2306 | 0.4733 | 0.103 |
| ctl_bench | <= 0 | 0 |  |  |
| ctl_reset | <= 0 | 0 |  |  |
| flow_violations | <= 0 | 0 |  |  |
| flow_slack_slow | >= 0 ns | 0.3929 |  |  |
| flow_slack_fast | >= 0 ns | 0.0979 |  |  |
| dr | >= 50 dB (stretch) | 60.13 |  |  |
| lp_offset | >= -10, <= 10 mV (stretch) | -60.62..57.77 (3sigma of 30 samples) |  |  |
| model_fo_ratio | >= 7.36, <= 8.64 | 7.825 | 7.573 | 7.988 |
| typ_fo_L | >= 28, <= 52 Hz | 39.33 |  |  |
| typ_fo_H | >= 224, <= 416 Hz | 307.3 |  |  |
| typ_q_L | >= 0.60095, <= 0.81305 | 0.6778 |  |  |
| typ_q_H | >= 0.60095, <= 0.81305 | 0.7135 |  |  |
| typ_fo_ratio | >= 7.36, <= 8.64 | 7.813 |  |  |
| lp_att_L | >= 45 dB | 54.59 | 55.22 | 53.03 |
| lp_att_H | >= 45 dB | 62.86 | 69.92 | 57.42 |
| dda_beta_inband | >= 0.3 | 0.7824 | 0.6391 | 0.7405 |
| dda_m1 | <= 0.8 | 0.5277 | 0.5817 | 0.7553 |
| dda_m2 | <= 0.8 | 0.6086 | 0.6154 | 0.6375 |
| dda_pm_margin | >= 55 deg | 57.92 | 86.22 | 63.99 |
| loop_pm_margin | >= 50 deg | 53.6 | 82 | 62.29 |
| dda_gain_margin | >= 69 dB | 78.47 | 78.66 | 71.73 |
| dda_gain_p60 | >= 66 dB |  | 71.22 |  |
| dda_gain_m60 | >= 66 dB |  | 80.44 |  |
| dda_bulk_headroom | >= 94 mV |  | 46.97 |  |
| gmin_move | <= 1 mV | 0.0001994 | 0.001389 | 0.0002149 |
| lp_dc_level | >= -50, <= 50 mV | -0.6348 | -1.09 | -4.269 |
| iref_headroom | >= 0.1 V | 0.3035 | 0.2122 | 0.418 |
| iset_vsd | >= 0.1 V | 0.2118 | 0.1006 | 0.3474 |
| iset2_vsd | >= 0.1 V | 0.2181 | 0.1062 | 0.3545 |
| iset1_junction | <= 1 % | 0.01015 | 0.01148 | 0.8013 |
| iset2_junction | <= 1 % | 0.008434 | 0.0118 | 1.034 |
| ib_vsd | >= 0.1 V | 0.2809 | 0.1946 | 0.3882 |
| dda_gain_fast_low | >= 66 dB |  |  | 69.71 (vdd=0.55) |
| dda_pm_margin_fast_low | >= 55 deg |  |  | 59.13 (vdd=0.55) |
| loop_pm_margin_fast_low | >= 50 deg |  |  | 55.66 (vdd=0.55) |
| dda_gain_margin_fast_low | >= 69 dB |  |  | 69.71 (vdd=0.55) |
| thd_fast_cold | <= 1.5 % |  |  | 0.9329 (temp=0) |
| thd_fast_low | <= 1.5 % |  |  | 0.6283 (vdd=0.55) |
| dda_pm_fast_cold | >= 45 deg |  |  | 50.64 (temp=0) |
| loop_pm_fast_cold | >= 45 deg |  |  | 48.18 (temp=0) |
| q_mm_L | >= 0.60095, <= 0.81305 | 0.5918..0.7686 (3sigma of 30 samples) | 0.4626..0.9276 (3sigma of 30 samples) | 0.6062..0.7428 (3sigma of 30 samples) |
| q_mm_H | >= 0.60095, <= 0.81305 | 0.6051..0.828 (3sigma of 30 samples) | 0.4121..1.062 (3sigma of 30 samples) | 0.6549..0.8049 (3sigma of 30 samples) |
| loop_damping | >= 0.4 | 0.6748 | 0.7797 | 0.6516 |
| step_damping | >= 0.4 | 0.7797 | 0.7748 | 0.7777 |
| bp_gain_L | >= -0.5, <= 0.5 dB | 0.4006 | 0.6275 | 0.5571 |
| bp_gain_H | >= -0.5, <= 0.5 dB | 0.8679 | 1.378 | 1.138 |
| hp_gain_L | >= -0.5, <= 0.5 dB | 0.6901 | 0.9386 | 0.8821 |
| hp_gain_H | >= -0.5, <= 0.5 dB | 2.832 | -0.4431 | 1.498 |
| ta_phase_L | <= 3 deg | 2.387 | 2.775 | 1.751 |
| ta_phase_H | <= 3 deg | 2.632 | 3.035 | 2.131 |
| ta_dc_gain_L | >= 46 dB | 37.15 | 37.09 | 34.76 |
| ta_dc_gain_H | >= 46 dB | 36.77 | 36.55 | 35.6 |
| iref_exponent_L | >= 0.9, <= 1.1 | 0.9789 |  |  |
| iref_exponent_H | >= 0.9, <= 1.1 | 0.9717 |  |  |
| iset_settle_lh | <= 10 ms | 5.456 | 8.981 | 3.968 |
| iset_settle_hl | <= 20 ms | 14.51 | 17.87 | 4.234 |
| lp_excursion | <= 40 mV | 24.3 | 25.16 | 5.954 |
| lp_settle_lh | <= 10 ms | 4.696 | 7.272 | 3.337 |
| lp_settle_hl | <= 80 ms | 15.3 | 17.93 | 10.09 |
| ready_margin | >= 0 ms | 8.335 | 5.759 | 9.694 |

Figures come from the clean-clone CI run (`.ci/run`, which runs `make test` and with it `signoff run
signoff/jesquad.toml`) at commit 163e041, the commit that the datasheet names. Every transistor row is simulated with the DDA and TA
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

Outside CI, on the tree of 163e041, the ac, dda, loop, dc and startup benches were also run with the
passives against the transistors (ss at 0.55 V and 0 C with low R and C, ff at 0.66 V and 70 C with
high R and C, a scratch configuration that adds those two corners) and at ss 70 C and ss 0.66 V:
Q reads 0.660-0.765 there, and the misses are the rows already missed at the three corners. The
pending list's crossings statement names every crossing run and its THD.

A clean clone's `.ci/run` (commit 163e041, empty HOME, 8 cores) took 3159 s after installing its
Python packages, over the 30 minutes that CI aims at (the run at 9726ced took 2598 s and the release
before it 1628 s; not yet traced); it ended with SIGNOFF PASS for `signoff/ddta_core.toml` and SIGNOFF OPEN for
`signoff/jesquad.toml`, so the filter is not signed off. The three planted faults of the filter's
configuration were caught there: the PPF1 slip by loop_pm (-85 to -62 deg), the settle count of the
wrong range by ctl_bench (17 failures), and the missing ISET1 slice by model_fo_ratio (7.13 at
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
frequency that the dda bench prints as bulk_corner_hz (290 Hz at ss_cold, 3.2 kHz at tt, 25 kHz at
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

![Drawn DDTA core: the DDA with its four CB, CC and the nulling resistor on the left, the TA on the right](doc/ddta_core_layout.png)

One DDTA is drawn (`layout/jesquad_ddta.tcl`, Magic's device generators placed and wired by explicit
coordinates): the DDA leaf with its four input capacitors, CC and CC's nulling resistor (16 equal
segments of res_high_po in series), and the TA leaf. The input pair is a
common-centroid cross-quad of split wells, PPF1 and PPF2 are in common centroid with dummies, the four
CB form a 2 x 2 common-centroid array, the TA pair's wells stand side by side, and each bulk's
follower stacks share rows. The script says what each arrangement cancels. `signoff/ddta_core.toml`
(kind analog) brings zero DRC errors in KLayout and Magic, an LVS match and the extraction, and holds
the DDA's gain with its next stage as load (78.5, 78.7 and 71.7 dB at tt, ss_cold and ff_hot); its CI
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

In the CI run the model settles within 1 % in 25.3 ms into range L and 4.1 ms into range H, so ready
rises about 55 ms and 9 ms after LP has settled. The model's bias lags are those that the mode
bench measures at ss_cold, the slowest corner.

## Range change

A range change moves seven of the eight tail slices of each TA between off and on. In steady range
H the idle slices' gate line is joined to the main one (GATE_ISET), so both ranges follow one diode
and one copy of IREF. After a change to H a timer holds that join open for a few milliseconds while
the idle slices' own diode, fed with three times IREF, slews their line to the diode level, so the
main line never shares charge with a line at VDD. In range L an nfet pulls the idle line to VDD with
nanoamperes where a pfet would give picoamperes at ss_cold. The `mode` bench runs the controller
in ngspice through d_cosim, with the whole filter as transistors: start-up in range L, a request for
range H at 150 ms and for range L at 250 ms, and a 20 Hz, 40 mV sine on IN. The controller's outputs
reach RANGE through a dac_bridge and two 1.8 V inverters; its 32.768 kHz clock stays digital, since an
analog clock would cost the extracted filter several timepoints a period.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ISET1 and ISET2 within 1 %, L to H | <= 10 ms | 5.5 | 9.0 | 4.0 |
| ISET1 and ISET2 within 1 %, H to L | <= 20 ms | 14.5 | 17.9 | 4.2 |
| LP's largest departure from its new steady response | <= 40 mV | 24.3 | 25.2 | 6.0 |
| LP within 1 % of the input amplitude, L to H | <= 10 ms | 4.7 | 7.3 | 3.3 |
| LP within 1 % of the input amplitude, H to L | <= 80 ms | 15.3 | 17.9 | 10.1 |
| ready after LP has settled | >= 0 ms | 8.3 | 5.8 | 9.7 |

Figures are from the CI run at 163e041. Most of the departure is the real difference between the two
ranges' steady responses at 20 Hz. The settle counts in `rtl/jesquad_ctl.sv` come from these
times at ss_cold with margin: 13 ms into range H (twice the measured change) and 80.4 ms into range
L (ten envelope time constants at the lowest fo_L that the specification allows, 28 Hz). The start-up
count of 100 ms covers LP's settling 63 ms after the supply ramp at ss_cold. With one reference in
both ranges fo_ratio_mm reads 7.60-8.02 at tt and 7.84-8.13 at ff_hot; H to L now takes 17.9 ms at ss_cold
against 20, since the idle slices' larger diode stays on their line while it is lifted.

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
| model_fo, worse range (limit 5 %) | 0.23 % | 0.47 % | 0.10 % |
| model fo_ratio (own row, 7.36-8.64) | 7.82 | 7.57 | 7.99 |

The `dr` bench reads the stretch row dr at tt on the model fitted there: LP reaches 1 % THD at
20 Hz in range H at 137 mV rms, over 134.6 uV rms of LP noise from the transistors' `.noise` in the
same bench, 60.1 dB. The model's large-signal limits are the TA's output compliance, the DDA outputs'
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
