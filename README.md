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

Figures come from `make test` (`signoff run signoff/jesquad.toml`) on the commit that adds this
table, on the schematic with estimated wire and n-well loads (no layout yet). fo is where the LP
phase crosses -90 deg, and Q is |LP(fo)|/|LP(fo/20)|.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| LP fo, range L | 28-52 Hz | 40.5 | 36.4 | 44.1 |
| LP fo, range H | 224-416 Hz | 317 | 275 | 360 |
| LP Q, range L | 0.601-0.813 | 0.696 | 0.720 | 0.678 |
| LP Q, range H | 0.601-0.813 | 0.732 | 0.804 | 0.735 |
| fo(H)/fo(L) | 7.36-8.64 | 7.82 | 7.56 | 8.17 |
| fo(H)/fo(L), 30 mismatch samples, mean -+ 3 sigma | 7.36-8.64 | 7.62-7.99 | | |
| LP Q, 30 mismatch samples, mean -+ 3 sigma, L / H (own rows, missed) | 0.601-0.813 | 0.565-0.830 / 0.574-0.894 | | |
| DDA gain from a Y pin at DC, next stage as load | at least 66 dB | 76.3 | 74.2 | 71.3 |
| DDA phase margin | at least 45 deg | 57.7 | 78.7 | 51.8 |
| least DDA loop margin inside the filter | at least 45 deg | 56.6 | 76.7 | 50.0 |
| start-up from a zero state | at most 100 ms | 5.8 | 24.5 | 5.1 |
| LP THD, 80 mVpp at 5 Hz, range L | at most 1.5 % | 0.44 | 0.59 | 0.07 |
| LP noise 0.1 Hz-1 kHz, range H (.noise) | at most 200 uV | 129 | | |
| supply current, range H, with IREF | at most 2.5 uA | 1.12 | | |
| LP attenuation at 20 fo, range L / H | at least 45 dB (own row) | 60.7 / 54.4 | 62.8 / 60.0 | 58.7 / 55.0 |

The corners are tt (0.60 V, 27 C), ss_cold (ss, 0.55 V, 0 C, high R and C) and ff_hot (ff,
0.66 V, 70 C, low R and C). The DDA gain also meets its row at ff, 70 C and 0.55 V (68.8 dB), and the
THD at ff, 0 C and 0.66 V (1.29 %); both crossings are own rows. The real-number model, the range
controller and its flow, the drawn core and the datasheet are not built yet, so their rows stand open.

A clean clone's `.ci/run` took 77 s on 8 cores (66 s after installing its Python packages), most of it in
`signoff run`.

Rows that are missed or not built yet are in `signoff/pending`, with their best figures and reasons.
Design failures met so far are in `docs/design-notes.md`; the design review's findings and the runs
that cover them are in `docs/design_review.rst`.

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
| IREF | current input | PTAT reference sourced into the pin, IREF0 * T / 300.15 K with IREF0 = 5.3 nA; the pin sits near 0.3 V and needs 0.2 V of compliance below VDD |
| RANGE | digital input | 0 = range L (40 Hz), 1 = range H (320 Hz); VDD levels, tolerates 1.8 V |
| LP | output | high-impedance C2 node: no DC load, up to 0.5 pF |
| BP | output | DDA output, up to 0.5 pF |
| HP | output | DDA output, up to 0.5 pF |

IREF0 = 5.3 nA centres fo at typical (benches/reference.spice).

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
| docs/ | design notes, design review |
