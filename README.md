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
each corner where it was run. Each transistor figure comes from the whole IP with the sampler
simulated as its extracted layout (layout/extract.py on the drawn GDS) and the other blocks as
schematics, which signoff reports as "on the schematic" because those blocks have no layout. The
model rows come from the real-number model, whose parameters the model bench fits at each corner
from block simulations of the same netlists; stress_model is the transistors' stress over those
block simulations. The figures are from the sign-off run of commit 35dbfbe on 2026-12-27
(`make signoff-all` in the working tree, then `signoff run signoff/sampler.toml`). It gave SIGNOFF
FAIL for signoff/mestrack.toml only because its pending list still held stress_clockstart_ramp,
which every corner met, and that row has since left the list. The tables are
generated from that run's report by `tools/results_table.py`. Every row that is missed or not
measured is listed with its reason in `signoff/pending`. The datasheet (doc/datasheet.rst) sets the
same run out by parameter, with the model set against the transistors at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|---|
| function_tt | at least -0.5, at most 0.5 | -0.0066 |  |  |  | dB | met on the schematic |
| function | at least -0.5, at most 0.5 | -0.0066 | -0.0015 | -0.0094 | -0.0163 | dB | met on the schematic |
| sfdr | at least 60 | 101.2 | 65.11 | 72.62 | 88.92 | dBc | met on the schematic |
| settling | at most 0.5 | 0.0134 | 0.3984 | 0.1138 | 0.019 | mV | met on the schematic |
| stress_fft | at least 0 | 8.616 | 2.382 | 10.25 | 12.98 | mV | met on the schematic |
| stress_step | at least 0 | 8.65 | 2.621 | 10.17 | 11.87 | mV | met on the schematic |
| stress_droop | at least 0 | 8.631 | 2.46 | 10.34 | 12.97 | mV | met on the schematic |
| stress_rampup | at least 0 | 8.65 | 2.529 | 10.28 | 12.9 | mV | met on the schematic |
| stress_offset | at least 0 | 8.295 to 9.242 (30 samples) |  |  |  | mV | met on the schematic |
| stress_model | at least 0 | 8.558 | 2.461 | 9.859 | 11.87 | mV | met on the schematic |
| droop | at most 2 |  |  |  | 0.0041 | mV | met on the schematic |
| offset | at least -10, at most 10 | -8.167 to 7.145 (3sigma) |  |  |  | mV | met on the schematic |
| pm_dm | at least 55 | 74.76 | 61.51 | 75.31 | 69.87 | deg | met on the schematic |
| pm_cm | at least 55 | 62.43 | 68.73 | 62.43 | 58.85 | deg | met on the schematic |
| power | at most 3 | 2.462 |  |  |  | mW | met on the schematic |
| startup | at least 1 | 1 | 1 | 1 | 1 |  | met on the schematic |
| model_agreement | at most 1.5 | 1.358 |  |  |  | dB | met on the schematic |
| model_sndr | at least 58 (stretch) | 65.87 | 64.13 | 66.13 | 61.99 | dB | met on the schematic (stretch) |
| junction_fft | at most 300 | 228.5 | 296.4 | 187 | 202.2 | mV | met on the schematic |
| junction_step | at most 300 | 249.1 | 232.4 | 193.6 | 219 | mV | met on the schematic |
| junction_droop | at most 300 | 248.7 | 232.3 | 193.6 | 219.1 | mV | met on the schematic |
| junction_rampup | at most 300 | 345.5 | 294.5 | 275 | 218.8 | mV | missed on the schematic |
| junction_rampup_zero | at most 300 | 200.1 | 282.7 | 172.5 | 168 | mV | met on the schematic |
| startup_zero | at least 1 | 1 | 1 | 1 | 1 |  | met on the schematic |
| stress_rampup_zero | at least 0 | 8.602 | 2.526 | 10.27 | 12.89 | mV | met on the schematic |
| stress_clockstart_ramp | at least 0 | 8.658 | 2.393 | 10.3 | 12.98 | mV | met on the schematic |
| stress_clockstart_hold | at least 0 | 8.661 | 2.36 | 10.25 | 13.01 | mV | met on the schematic |
| stress_clockstart_track | at least 0 | 8.656 | 2.721 | 10.29 | 12.92 | mV | met on the schematic |
| settling_mismatch | at most 0.5 | 0.0086 to 0.0493 in 11 of 30 samples |  |  |  | mV | not measured |

The phase-margin rows of the project's own configuration are also run at each crossing of 1.08 V and
1.32 V with -40 C and 125 C, with the devices and passives of the corner named (tt typical, ss_cold
wcs, ff_hot bcs), and the loop bench loads each output with 1 pF of cap_cmim:

| Row | Devices and passives of | Supply | Temperature | Figure | Limit | Unit | Status |
|---|---|---|---|---|---|---|---|
| pm_dm_crossings | tt | 1.08 V | -40 C | 70.96 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | tt | 1.32 V | -40 C | 74.29 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | tt | 1.08 V | 125 C | 72.91 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | tt | 1.32 V | 125 C | 73.02 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ss_cold | 1.08 V | -40 C | 61.51 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ss_cold | 1.32 V | -40 C | 75.26 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ss_cold | 1.08 V | 125 C | 75.31 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ss_cold | 1.32 V | 125 C | 76.21 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ff_hot | 1.08 V | -40 C | 70.76 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ff_hot | 1.32 V | -40 C | 71.52 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ff_hot | 1.08 V | 125 C | 69.94 | at least 55 | deg | met on the schematic |
| pm_dm_crossings | ff_hot | 1.32 V | 125 C | 69.87 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | tt | 1.08 V | -40 C | 65.53 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | tt | 1.32 V | -40 C | 64.41 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | tt | 1.08 V | 125 C | 60.8 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | tt | 1.32 V | 125 C | 59.71 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ss_cold | 1.08 V | -40 C | 68.73 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ss_cold | 1.32 V | -40 C | 66.73 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ss_cold | 1.08 V | 125 C | 62.43 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ss_cold | 1.32 V | 125 C | 60.76 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ff_hot | 1.08 V | -40 C | 62.66 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ff_hot | 1.32 V | -40 C | 62.14 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ff_hot | 1.08 V | 125 C | 59.48 | at least 55 | deg | met on the schematic |
| pm_cm_crossings | ff_hot | 1.32 V | 125 C | 58.85 | at least 55 | deg | met on the schematic |

The drawn core is judged in its own configuration, signoff/sampler.toml, in the run that followed
(SIGNOFF OPEN):

| Check | Result |
|---|---|
| DRC (the kit's KLayout deck) | no violation |
| LVS | not judged by signoff, which refuses schematics that hold the kit's isolbox; the netgen match of the extracted netlist against the schematic, which signoff runs before each simulation, reports a unique match (listed in `signoff/pending`) |
| Extraction | 777.9 fF of wiring capacitance |
| Own rule check (`make rules`) | no violation, farthest N+ point 6.4 um from a substrate tie, no wide-metal pair within the search distance |
| Size | 292.9 um by 119.7 um, 35,057 um2 |
| core_stress | 8.650 (tt), 2.621 (ss_cold), 10.166 (ss_hot), 11.865 (ff_hot) mV, at least 0, met on the extracted core |

In that run the flip-around gate on p2b was caught by settling (no figure at any corner). The
Miller capacitors at 0.84 pF against 0.6 pF were not caught by model_agreement: the model bench
stopped at tt on its transfer block's residual of 1.431 uV rms, over its 1 uV bar, so no row went
from pass to fail (listed in `signoff/pending`). The layout fault was caught by the kit's DRC.

Run times of one bench at one corner in that run, with the runs sharing the 8 cores (the model
bench runs up to three ngspice processes of its own):

| Bench | Runs | Seconds per run | Budget |
|---|---|---|---|
| fft | 4 corners | 811 to 885 | 300 |
| step | 4 corners and 30 samples at tt | 141 to 318 | 120 |
| droop | 4 corners | 97 to 113 | 90 |
| rampup | 4 corners | 449 to 485 | 180 |
| rampup_zero | 4 corners | 593 to 617 | 180 |
| clockstart_ramp | 4 corners | 629 to 661 | none in the plan |
| clockstart_hold | 4 corners | 311 to 334 | none in the plan |
| clockstart_track | 4 corners | 303 to 340 | none in the plan |
| loop | 4 corners and 12 crossings | 376 to 443 at the corners, 145 to 202 at the crossings | 60 |
| offset | 30 samples at tt | 40 to 95 | 30 |
| model | 4 corners | 863 to 1228 | 10 minutes of ngspice time at tt, 4 elsewhere |
| planted faults | circuit faults at 4 corners and at tt | 750 in all | |

The spec check of signoff/mestrack.toml took 3709 s of wall time and its planted faults 750 s on
8 cores, which other simulations (the crossings decks of the OTA and the CMFB, and later the
project's CI) shared for part of the run. The model bench's time is measured on cores shared with the other benches, and its ngspice
time alone was not read in this run. The loop bench runs several times longer than the plan's
budget on those shared cores. A cell left empty is a corner that the row does not name, and "no
figure" is a run that printed none.

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OpenVAF-compiled models
(shipped with the PDK), Magic and netgen for the extraction of the drawn core, Icarus Verilog
(`iverilog` and `vvp`, 13.0 on this machine) for the real-number model, Python 3.11 with the
packages of `requirements.txt` (the klayout module draws the layout, matplotlib draws the
datasheet's plots) and the `signoff` command, which is the project's sign-off tool.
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

The real-number model runs inside the `model` bench of `signoff/mestrack.toml`: at each corner it
simulates the blocks behind its parameters on transistors (a staircase of constant levels for the
static transfer, small steps in track for the track time constant, the step bench for settling and
droop, and .noise in a tied track and hold for the sampled noise), fits the parameters
(`mestrack/modelfit.py`) and runs `model/mestrack.sv` in Icarus. At tt it also runs the fft bench on
transistors and prints the difference of the two SFDRs. One corner while designing:

    make model CORNER=tt

The run folder keeps the fitted parameters in `parameters.json`, and the model runs alone on them
with `python3 -m mestrack.model PARAMETERS FOLDER --frequency 19.0625e6 --points 128 --cycles 61 --noise`.
The model's noise is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient.

Longer runs outside CI are make targets: `make crossings` runs each block's shortest deck at the
crossings of the operating ranges (results in the document Crossings of the operating ranges), and `make picture` redraws
`layout/sampler.png` from the GDS.

## Layout of the tree

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: mestrack (top), clkgen, bootswitch, sampler, holdsw, ota, cmfb, bias |
| benches/ | the sign-off benches (fft, step, droop, rampup, rampup_zero, clockstart_ramp, clockstart_hold, clockstart_track, loop, offset, core) and their shared next-stage load |
| benches/blocks/ | block decks used while sizing, run with `tools/ngrun CORNER DECK` |
| benches/model/ | the block decks behind the model's parameters (transfer, track, noise in track and in hold) |
| model/ | the real-number SystemVerilog model and its Icarus testbench |
| mestrack/ | gm/ID sweeps, stress monitor, spectrum code, the benches' post scripts, the crossings run, the model's fits, runner and bench command |
| layout/ | the sampler's layout script, its extraction with isolbox devices, the own rule check (LU.b and wide-metal spacing), the layout picture |
| signoff/ | the sign-off configurations (mestrack, and sampler for the drawn core), the locked limits and the pending list |
| doc/ | datasheet (with its plots in doc/images/), design review, design failures, crossings run |
| tests/ | tests of the stress monitor, spectrum code, post scripts, extraction, rule check, crossings and loop-bench wiring, with their cases; planted faults in tests/faults/ |
| tools/ | design-time runners (`ngrun` for a block deck, `benchrun` for a whole-IP bench outside signoff), the generator of the results table, and the generators of the datasheet's tables and plots |
