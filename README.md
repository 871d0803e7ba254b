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
            W3 = 2 VCM - LP            HP = W3 - BP + IN             BP follows C1
  LP ──► [DDTA3 summer] ──► W3 ──► [DDTA1] ──► HP ──► TA1 ──► C1 6 pF ──► [DDTA2] ──► BP ──► TA2 ──► C2 12 pF = LP
                                    ▲  ▲  ▲ Y1 W3, Y2 BP, Y3 IN             Y1 C1 node, Y2 Y3 VCM
  IN ───────────────────────────────┘
  IREF, RANGE ──► [bias] ──► IB1..IB3 to the DDAs, ISET1, ISET2 to TA1, TA2 (1:8 by RANGE)
```

## Results

Figures come from `make test` on the schematic with estimated wire and n-well loads (no layout
yet), in the run recorded in the table's last column. fo is where the LP phase crosses -90 deg and Q
is |LP(fo)|/|LP(fo/20)|.

RESULTS_TABLE

The whole of `.ci/run` took CI_SECONDS s on 8 cores, most of it in `signoff run`.

Rows that are missed or not built yet are in `signoff/pending`, with their best figures and reasons.
Design failures met so far are in `docs/design-notes.md`; the design review's findings and the runs
that cover them are in `doc/design_review.rst`.

## Set-up

```
make netlists        # xschem leaves to build/*.spice
make test            # unit tests, then signoff run on every configuration in signoff/
```

`make typ RANGE=L` (or `RANGE=H`) runs the whole filter at typical and prints fo, Q and the gain of
each output. `make corners` runs every row at every corner and in the fixed-seed mismatch run.
`make core`, `make model` and `make datasheet` are not built yet.

## Pins

| pin | type | description |
|---|---|---|
| VDD | supply | 0.55-0.66 V |
| VSS | ground | |
| VCM | input | mid-supply, VDD/2, from the system |
| IN | input | signal about VCM |
| IREF | current input | PTAT reference sourced into the pin, IREF0 * T / 300.15 K with IREF0 = 6.9 nA; the pin sits near 0.3 V and needs 0.2 V of compliance below VDD |
| RANGE | digital input | 0 = range L (40 Hz), 1 = range H (320 Hz); VDD levels, tolerates 1.8 V |
| LP | output | high-impedance C2 node: no DC load, up to 0.5 pF |
| BP | output | DDA output, up to 0.5 pF |
| HP | output | DDA output, up to 0.5 pF |

IREF0 = 6.9 nA centres fo at typical (benches/reference.spice).

## Tools

The project needs the machine's EDA tools: ngspice 45, xschem with sky130A under PDK_ROOT, Python 3
with numpy, scipy and pytest, and `signoff`, the sign-off command, which judges every row of the
specification from the project's benches. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

## Repository

| folder | contents |
|---|---|
| design/ | xschem leaves (DDA, TA, bias) and the SPICE levels above them (DDTA, filter) |
| benches/ | ngspice decks and their Python measurements |
| signoff/ | configuration, locked limits, pending list |
| tests/ | unit tests of the measurements, their inputs (cases/) and planted faults (faults/) |
| docs/, doc/ | design notes, design review |
