# juradm

juradm is an asynchronous delta modulator for IHP SG13G2. It digitizes one I or Q channel of
a low-IF receiver into a single clockless bit whose duty cycle follows the input, and a
low-pass filter after it recovers the signal. It runs from 1.08 to 1.32 V on sg13_lv devices
over -40 to 85 C, and aims at 46 dB SNDR over a 4 MHz band with a 1 MHz tone at -6 dBFS.

```
             Rin                 Cint
  VIN ─50Ω─/\/\/─┬───────────────||───────────┐
                 X (virtual ground)           │
                 ├─(−)                        │
  VCM ───────────┼─(+) OTA ───────────────────┴─ VINT ─(+) CMP ─ Q ──┬─ inv ─ OUT
                 │                        VCM ─(−)        └─ QB ─┐   │
                 └──/\/\/── FB ◄── DRV (inverter) ◄──────────────┘   │
                    Rfb                                              │
  BIAS: beta multiplier with start-up → VBP, VBN;  rppd divider → VCM
```

The input and the rail-to-rail feedback FB sum their currents into the integrator at X,
which the OTA holds at VCM = VDD/2. The hysteretic comparator flips each time the
integrator output VINT reaches VCM ± h, so the loop oscillates, and over one period

    2α/T - 1 = (Rfb/Rin) · (VIN - VCM) / (VDD/2)

with α the time OUT is high. Full scale is VDD/2 peak, ratiometric to the supply. The datasheet
in [doc/datasheet.rst](doc/datasheet.rst) gives the ports, the operating conditions and the
curves.

## Results

Every figure below is simulated on the schematic with estimated wire loads, because no layout
has been drawn yet. None comes from the model, which is not built yet.

| Row | Limit | tt | slow | slow_hot | fast | Status |
|---|---|---|---|---|---|---|
| Idle limit cycle f0 (MHz) | 20 to 70 | 31.3 | 27.4 | 23.0 | 43.6 | met |
| Comparator delay at 10 mV (ns) | at most 1.0 | 1.17 | 1.60 | 1.45 | 0.99 | missed, pending |
| Offset sigma, 30 mismatch samples (mV) | at most 4.0 | 3.04 | | | | met |
| OTA phase margin (deg) | at least 55 | 76.8 | 81.3 | 82.2 | 69.9 | met |
| Oscillating after VDD crosses 1.08 V (us) | at most 2.0 | 0 | 0.10 | 0 | 0.03 | met |
| Power (mW) | at most 1.2 | 0.50 | | | | met |
| SNDR, 1 MHz at -6 dBFS, transistors (dB) | at least 46 | 68.6 | 66.0 | 65.6 | 69.7 | met |
| Bias start-up (us) | at most 1.0 | 0.14 | 0.25 | 0.19 | 0.10 | met |
| Bias current at the end of each ramp (%) | at most 10 | 0.00 | 0.00 | 0.00 | 0.00 | met |
| SNDR, model at the slow corners (dB) | at least 46 | | | | | model not built, pending |
| Model f0 against transistors (%) | at most 10 | | | | | model not built, pending |

The figures come from `signoff run signoff/juradm.toml` at commit 7facdc3. An empty cell
is a corner at which the specification does not hold the row. A start-up time of 0 means that
the loop was already oscillating steadily before VDD reached 1.08 V. The last row but two
is the project's own and guards the bias start-up (see doc/design_review.rst).

Rows that are not met yet, and parts of the specification that are not built yet, stand in
[signoff/pending](signoff/pending) with their figure and reason. The run prints them too.

## Running it

You need ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with pip,
GNU make, and the sign-off command `signoff`, which is a tool this project needs and does not
contain. Its last line is the verdict, and only `SIGNOFF PASS` means that the design is
signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending.

The main job builds the sizing tables and signs off the design, printing the table of results:

    make tables signoff

The tests of the measurement code run with:

    make test

Both commands first install the Python packages of requirements.txt, and `patch` from
Debian's packages where it is missing, because the sign-off plants its faults with it. The
main job ends with the results table of each configuration. CI runs `.ci/run`, which installs
the system packages it uses, then runs `make tables`, `make test` and `make signoff`.

While you work on one block, run its bench at one corner without the mismatch samples:

    make sim BENCH=ota_loop CORNER=slow

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top cell juradm |
| tb/ | ngspice testbenches, one for each bench of signoff/juradm.toml |
| juradm/ | raw-file reader, edge times, duty, SNDR and the post scripts of the loop benches |
| sizing/ | gm/ID and inverter delay sweeps, their generator and the generated tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review and the log of design failures |

## Sizing tables

`sizing/build_tables.py` sweeps an sg13_lv NMOS and PMOS of 10 um width over gate voltage and
length at each corner of signoff/juradm.limits.toml, and an inverter behind a shaping stage over
widths and loads. It writes `sizing/tables/gmid_{nmos,pmos}_CORNER.csv` and `inverter_CORNER.csv`, which
are generated files and are committed with their generator. Each device in spice/ names the
table entry that set its size. `python3 sizing/lookup.py nmos slow --l 1 --gmid 20` prints the
entry nearest to a gm/ID.
