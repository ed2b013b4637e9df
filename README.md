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

Every figure below comes from `signoff run signoff/juradm.toml` on the schematic with
estimated wire loads (no layout has been drawn yet) and names the corner it was read at.
RESULTS_TABLE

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

Both commands install the Python packages of requirements.txt first. CI runs `.ci/run`, which
installs the system packages it uses, then runs `make tables`, `make test` and `make signoff`.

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
