# mestrack

mestrack is a differential track-and-hold for the front end of a 10-bit, 40 MS/s pipelined ADC, built
in IHP SG13G2 with sg13_lv devices only. The input is sampled on 1 pF of cap_cmim per side through two
constant-Vgs bootstrapped switches, with bottom-plate sampling, and a fully differential two-stage
OTA (PMOS-input folded-cascode first stage, common-source second stage, Miller compensation) with
switched-capacitor common-mode feedback holds the sample by flipping the same capacitors around
itself. It runs from 1.08 V to 1.32 V and from -40 C to 125 C without trim. The sampler (both
switches, their bootstrap capacitors and the Cs array) is drawn, and every bench simulates its
extracted netlist.

```
            +------------------- sampler (drawn core) ----------------+
 inp --50R--+--[bootswitch]--xp--||Cs 1 pF||--sp--+                  |
 inn --50R--+--[bootswitch]--xn--||Cs 1 pF||--sn--+                  |
            +-------------------------------------|------------------+
                  p1 p1b                           |
 clk --[clkgen]-- p1 p1b p1e p1eb p2 p2b      [holdsw]  p1e: sp, sn to vcmi
                                               |        p2: xp, xn to outp, outn
 ibias --[bias]-- vcmi vocm, bias lines        |        p1: outp to outn
                        |                     [ota] <-- cmc -- [cmfb]
                        +-------------------> outp, outn (next stage, 1 pF per side)
```

## Results

The table below holds every row of the specification and of the project's own configuration at
each corner where it was run. The figures are from the schematic (no layout is drawn yet), taken
from the sign-off run of commit 54d14ee on 2026-12-25 (`signoff run
signoff/mestrack.toml`), and the table is generated from that run's report by
`tools/results_table.py`. Every row that is missed or not measured is listed with its reason in `signoff/pending`.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|---|
| function_tt | at least -0.5, at most 0.5 | -0.1188 |  |  |  | dB | met on the schematic |
| settling | at most 0.5 | 0.4287 | 5.63 | 3.306 | 0.7939 | mV | missed on the schematic |
| stress_fft | at least 0 | 8.244 | 2.465 | 10.25 | 7.544 | mV | met on the schematic |
| stress_step | at least 0 | 8.26 | 2.724 | 7.839 | 7.932 | mV | met on the schematic |
| stress_droop | at least 0 | 8.256 | 2.72 | 8.331 | 7.934 | mV | met on the schematic |
| stress_rampup | at least 0 | 8.245 | 2.748 | 4.533 | 9.453 | mV | met on the schematic |
| stress_offset | at least 0 | 7.872 to 8.918 (30 samples) |  |  |  | mV | met on the schematic |
| droop | at most 2 |  |  |  | 0.1979 | mV | met on the schematic |
| offset | at least -10, at most 10 | -6.467 to 7.199 (3sigma) |  |  |  | mV | met on the schematic |
| power | at most 3 | 2.088 |  |  |  | mW | met on the schematic |
| startup | at least 1 | 0 | 0 | 0 | 0 |  | missed on the schematic |
| junction_fft | at most 300 | 250.8 | 267.5 | 203.1 | 234.3 | mV | met on the schematic |
| junction_step | at most 300 | 260.7 | 231.3 | 209.6 | 261.2 | mV | met on the schematic |
| junction_droop | at most 300 | 260.6 | 231.3 | 209.6 | 260.9 | mV | met on the schematic |
| junction_rampup | at most 300 | 282.5 | 289.2 | 250.1 | 204.8 | mV | met on the schematic |
| function | at least -0.5, at most 0.5 | -0.1188 | no figure | -0.2041 | no figure | dB | not measured |
| sfdr | at least 60 | 80.64 | no figure | 63.59 | no figure | dBc | not measured |
| stress_model | at least 0 |  |  |  |  | mV | not measured |
| pm_dm | at least 55 | 96.41 | no figure | 99.38 | 89.65 | deg | not measured |
| pm_cm | at least 55 | 114.1 | no figure | 119.8 | 110.7 | deg | not measured |
| model_agreement | at most 1.5 |  |  |  |  | dB | not measured |
| model_sndr | at least 58 (stretch) |  |  |  |  | dB | not measured (stretch) |

Run times of one bench at one corner in that run, on one ngspice thread each:

| Bench | Runs | Seconds per run | Budget |
|---|---|---|---|
| fft | 4 corners | 177 to 192 | 300 |
| step | 4 corners | 25 to 26 | 120 |
| droop | 4 corners | 22 to 23 | 90 |
| rampup | 4 corners | 99 to 105 | 180 |
| loop | 4 corners | 46 to 51 | 60 |
| offset | 30 samples at tt | 13 to 14 | 30 |

The whole spec check of that run took 266 s of wall time on 8 cores. A cell left empty is a corner
that the row does not name, and "no figure" is a run that printed none.

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OpenVAF-compiled models
(shipped with the PDK), Magic and netgen for the extraction of the drawn core, Python 3.11 with the
packages of `requirements.txt` (the klayout module draws the layout) and the `signoff` command,
which is the project's sign-off tool.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on
the list in `signoff/pending`.

Set up and run the sign-off:

    python3 -m pip install -r requirements.txt
    make signoff

Run the tests and the whole sign-off, as CI does:

    make check

`make check` draws the sampler (`make layout`), extracts it (`make extract`), runs the tests and
the project's own rule check (`make rules`), and then runs `signoff run` on each configuration in
`signoff/`. One bench at one corner while designing:

    make sim BENCH=step CORNER=ss_hot

Longer runs outside CI are make targets: `make crossings` runs each block's shortest deck at the
crossings of the operating ranges (results in `doc/crossings.rst`), and `make picture` redraws
`layout/sampler.png` from the GDS.

## Layout of the tree

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: mestrack (top), clkgen, bootswitch, sampler, holdsw, ota, cmfb, bias |
| benches/ | the sign-off benches (fft, step, droop, rampup, loop, offset, core) and their shared next-stage load |
| benches/blocks/ | block decks used while sizing, run with `tools/ngrun CORNER DECK` |
| mestrack/ | gm/ID sweeps, stress monitor, spectrum code, the benches' post scripts and the crossings run |
| layout/ | the sampler's layout script, its extraction with isolbox devices, the own rule check (LU.b and wide-metal spacing), the layout picture |
| signoff/ | the sign-off configurations (mestrack, and sampler for the drawn core), the locked limits and the pending list |
| doc/ | design review, design failures, crossings run |
| tests/ | tests of the stress monitor, spectrum code, post scripts, extraction, rule check, crossings and loop-bench wiring, with their cases; planted faults in tests/faults/ |
| tools/ | design-time runners (`ngrun` for a block deck, `benchrun` for a whole-IP bench outside signoff) and the generator of the results table |
