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
block simulations. The figures are from the sign-off run of commit 41bc0e2 on 2026-12-26
(`make signoff-all` in the working tree: SIGNOFF FAIL for signoff/mestrack.toml on the planted
Miller fault, whose row was added to `signoff/pending` after the run, and then `signoff run
signoff/sampler.toml`), and the table is
generated from that run's report by `tools/results_table.py`. Every row that is missed or not
measured is listed with its reason in `signoff/pending`. The datasheet (doc/datasheet.rst) sets the
same run out by parameter, with the model set against the transistors at every corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|---|
| function_tt | at least -0.5, at most 0.5 | -0.0065 |  |  |  | dB | met on the schematic |
| function | at least -0.5, at most 0.5 | -0.0065 | -0.0027 | -0.0104 | -0.016 | dB | met on the schematic |
| sfdr | at least 60 | 101.9 | 68.06 | 75.74 | 90.07 | dBc | met on the schematic |
| settling | at most 0.5 | 0.0072 | 0.1431 | 0.0372 | 0.0135 | mV | met on the schematic |
| stress_fft | at least 0 | 8.626 | 2.384 | 10.26 | 12.93 | mV | met on the schematic |
| stress_step | at least 0 | 8.639 | 2.417 | 10.15 | 11.87 | mV | met on the schematic |
| stress_droop | at least 0 | 8.645 | 2.511 | 10.27 | 12.91 | mV | met on the schematic |
| stress_rampup | at least 0 | 8.662 | 2.384 | 10.25 | 12.84 | mV | met on the schematic |
| stress_offset | at least 0 | 7.903 to 9.279 (30 samples) |  |  |  | mV | met on the schematic |
| stress_model | at least 0 | 8.565 | 2.417 | 9.859 | 11.87 | mV | met on the schematic |
| droop | at most 2 |  |  |  | 0.001 | mV | met on the schematic |
| offset | at least -10, at most 10 | -8.579 to 7.22 (3sigma) |  |  |  | mV | met on the schematic |
| pm_dm | at least 55 | 82.52 | 59.85 | 86.09 | 70.54 | deg | met on the schematic |
| pm_cm | at least 55 | 65.66 | 74.14 | 69.28 | 61.28 | deg | met on the schematic |
| power | at most 3 | 2.457 |  |  |  | mW | met on the schematic |
| startup | at least 1 | 1 | 1 | 1 | 1 |  | met on the schematic |
| model_agreement | at most 1.5 | 0.599 |  |  |  | dB | met on the schematic |
| model_sndr | at least 58 (stretch) | 65.4 | 66.35 | 66.01 | 61.35 | dB | met on the schematic (stretch) |
| junction_fft | at most 300 | 228.6 | 305.2 | 186.9 | 202.2 | mV | missed on the schematic |
| junction_step | at most 300 | 244.4 | 232.3 | 193.6 | 219.1 | mV | met on the schematic |
| junction_droop | at most 300 | 243.9 | 232.2 | 193.5 | 219 | mV | met on the schematic |
| junction_rampup | at most 300 | 345.6 | 294.8 | 274.2 | 218.8 | mV | missed on the schematic |
| junction_rampup_zero | at most 300 | 200.1 | 282.6 | 172.1 | 168 | mV | met on the schematic |
| startup_zero | at least 1 | 1 | 1 | 1 | 1 |  | met on the schematic |
| stress_rampup_zero | at least 0 | 8.64 | 2.459 | 10.31 | 12.83 | mV | met on the schematic |
| stress_clockstart_ramp | at least 0 | -101.4 | -54.63 | -58.92 | -149.4 | mV | missed on the schematic |
| stress_clockstart_hold | at least 0 | 8.667 | 2.346 | 10.29 | 12.95 | mV | met on the schematic |
| stress_clockstart_track | at least 0 | 8.627 | 2.358 | 10.26 | 12.87 | mV | met on the schematic |
| settling_mismatch | at most 0.5 | 0.0053 to 0.0205 in 13 of 30 samples |  |  |  | mV | not measured |

The drawn core is judged in its own configuration, signoff/sampler.toml, in the run that followed
(SIGNOFF OPEN):

| Check | Result |
|---|---|
| DRC (the kit's KLayout deck) | no violation |
| LVS | not judged by signoff, which refuses schematics that hold the kit's isolbox; the netgen match of the extracted netlist against the schematic, which signoff runs before each simulation, reports a unique match (listed in `signoff/pending`) |
| Extraction | 777.9 fF of wiring capacitance |
| Own rule check (`make rules`) | no violation, farthest N+ point 6.4 um from a substrate tie, no wide-metal pair within the search distance |
| Size | 292.9 um by 119.7 um, 35,057 um2 |
| core_stress | 8.639 (tt), 2.417 (ss_cold), 10.154 (ss_hot), 11.865 (ff_hot) mV, at least 0, met on the extracted core |

In that run the flip-around gate on p2b was caught by settling (no figure at any corner). The
Miller capacitors at 0.7 pF were not caught by model_agreement: the model bench stopped at tt on its
transfer block's residual of 1.046 uV rms, over its 1 uV bar, so no row went from pass to fail
(listed in `signoff/pending`). The layout fault was caught by the kit's DRC.

Run times of one bench at one corner in that run, with the runs sharing the 8 cores (the model
bench runs up to three ngspice processes of its own):

| Bench | Runs | Seconds per run | Budget |
|---|---|---|---|
| fft | 4 corners | 313 to 332 | 300 |
| step | 4 corners and 30 samples at tt | 62 to 89 | 120 |
| droop | 4 corners | 38 to 41 | 90 |
| rampup | 4 corners | 155 to 163 | 180 |
| rampup_zero | 4 corners | 219 to 255 | 180 |
| clockstart_ramp | 4 corners | 261 to 298 | none in the plan |
| clockstart_hold | 4 corners | 133 to 153 | none in the plan |
| clockstart_track | 4 corners | 141 to 149 | none in the plan |
| loop | 4 corners | 241 to 301 | 60 |
| offset | 30 samples at tt | 21 to 47 | 30 |
| model | 4 corners | 412 to 598 | 10 minutes of ngspice time at tt, 4 elsewhere |
| planted faults | circuit faults at 4 corners and at tt | 306 in all | |

The spec check of signoff/mestrack.toml took 1452 s of wall time and its planted faults 306 s on
8 cores. The model bench's time is measured on cores shared with the other benches, and its ngspice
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
