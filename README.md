# mestrack

mestrack is a differential track-and-hold for the front end of a 10-bit, 40 MS/s pipelined ADC, built
in IHP SG13G2 with sg13_lv devices only. The input is sampled on 1 pF of cap_cmim per side through two
constant-Vgs bootstrapped switches, with bottom-plate sampling, and a fully differential PMOS-input
folded-cascode OTA with switched-capacitor common-mode feedback holds the sample by flipping the same
capacitors around itself. It runs from 1.08 V to 1.32 V and from -40 C to 125 C without trim.

```
            +------------------------ sampler -----------------------+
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

RESULTS_TABLE

## Use

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with OpenVAF-compiled models
(shipped with the PDK), Python 3.11 and the `signoff` command, which is the project's sign-off tool.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every miss is on
the list in `signoff/pending`.

Set up and run the sign-off:

    python3 -m pip install -r requirements.txt
    make signoff

Run the tests and the whole sign-off, as CI does:

    make check

One bench at one corner while designing:

    make sim BENCH=step CORNER=ss_hot

## Layout of the tree

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file: mestrack (top), clkgen, bootswitch, sampler, holdsw, ota, cmfb, bias |
| benches/ | the sign-off benches (fft, step, droop, rampup, loop, offset) and their shared next-stage load |
| benches/blocks/ | block decks used while sizing, run with `tools/ngrun CORNER DECK` |
| mestrack/ | gm/ID sweeps, stress monitor, spectrum code and the benches' post scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | tests of the stress monitor and the spectrum code, with their cases |
