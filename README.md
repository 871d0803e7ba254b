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

{TABLE}

Figures come from the CI run of the commit that adds this table (`make test`, which runs `signoff run
signoff/jesquad.toml`). The DDA and TA are simulated from the extraction of the drawn core
(`layout/jesquad_ddta.tcl`, capacitance only, wells included); the bias tree is a schematic. fo is where
the LP phase crosses -90 deg, and Q is |LP(fo)|/|LP(fo/20)|. Mismatch cells give mean -+ 3 sigma of 30
fixed-seed samples. The corners are tt (0.60 V, 27 C), ss_cold (ss, 0.55 V, 0 C, high R and C) and
ff_hot (ff, 0.66 V, 70 C, low R and C); cells with a condition in brackets are crossings of the
specification's ranges, kept as own rows. `make corners` prints the same table.

{SHIFT}

Outside CI, the ac, dda and ddta benches were also run with the passives against the transistors (ss
at 0.55 V and 0 C with low R and C, ff at 0.66 V and 70 C with high R and C, a scratch configuration
that adds those two corners): Q reads 0.675-0.806 there, and the misses are the rows already missed at
the three corners.

Rows that are missed or parts not built yet are in `signoff/pending`, with their best figures and
reasons. Design failures met so far are in `docs/design-notes.md`; the findings of every design review
and the runs that cover them are in `docs/design-review.md`.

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

## Tools

The project needs the machine's EDA tools: ngspice 45, xschem and Magic with sky130A under PDK_ROOT,
Netgen and KLayout (used by `signoff` for LVS and DRC), Python 3 with numpy, scipy and pytest (installed
into `build/venv` by the Makefile), and `signoff`, the sign-off command, which judges every row of the
specification from the project's benches. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| design/ | xschem leaves (DDA, TA, bias) and the SPICE levels above them (DDTA, filter) |
| layout/ | Magic Tcl script of the drawn core (DDA and TA leaves) |
| benches/ | ngspice decks and their Python measurements |
| signoff/ | configurations (the filter, kind models; the drawn core, kind analog), locked limits, pending list |
| tests/ | unit tests of the measurements, their inputs (cases/) and planted faults (faults/) |
| docs/ | design notes, design review, layout plot and its script |
