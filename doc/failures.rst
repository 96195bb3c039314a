Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Bootstrapped switch
-------------------

Boost ratio too low
   Cause: with a 250 fF bootstrap capacitor, r was only 0.55 to 0.64 against the gate and wiring
   load, and the switch resistance reached 94 ohm. Fix: Cb raised to 650 fF.

Protection device over its drain-source limit
   Cause: the discharge device pulled the protection device's source down faster than the boosted
   gate could follow, so R3's bound was exceeded at ss_cold. Fix: a 32 um protection device with its
   bulk on its own source in an isolated p-well, a 2 um discharge device and r near 0.8.

Bottom plate driven below ground
   Cause: the bootstrap capacitor's bottom plate went negative when the gate fell while the plate
   floated, or when its pull-down let go too early in track. Fix: two bottom-plate pull-downs, one
   that turns on after the gate has fallen and one that turns off 0.5 ns into track.

Logic nodes above the supply
   Cause: small logic nodes overshot vdd by 30 to 50 mV through gate-drain coupling of fast edges.
   Fix: 10 to 30 fF of cap_cmim on those nodes, which is only partial (see the open stress rows).

Floating gate stack node
   Cause: the middle node of a NAND stack was kicked to -0.2 V. Fix: the gate was replaced by two
   parallel bottom-plate devices.

Operating point on the isolated p-well
   Cause: .op failed at ss_cold on the internal node of the kit's isolbox diode. Fix: rshunt of 1e12
   ohm in the block decks.

OTA, CMFB and bias
------------------

Floating cascode bias
   Cause: the first bias had no path from the ibias pin to vbnc, so the cascode gates floated.
   Fix: a small rppd tie from the pin to vbnc.

Common mode still moving at the step read
   Cause: the block step deck ran too few cycles and started cmc 60 mV from its ss_cold value.
   Fix: 12 cycles and a refresh capacitor of 0.2 pF instead of 0.1 pF.

Benches
-------

Loop bench operating point at a rail
   Cause: gate and switch leakage into the summing nodes and cmc flows through the 1 Gohm ties at
   DC, which moved sp by 34 mV at tt, and the open-loop OTA drove both outputs to 1.11 V. At ff_hot
   an off bottom-plate switch is a few hundred kilohms at zero Vds, so a tie at the settled value
   cannot hold the node at all. Fix: the loop bench moves each tie source by secant steps until its
   node sits within a microvolt of the value that the transient left, then checks the output common
   mode. The transient runs twenty periods before the hold, because two left the common-mode loop
   57 mV from vocm.

Comparison read as a file name
   Cause: a less-than sign in a .control expression was taken as input redirection. Fix: the
   comparison is written with lt.

Differential loop gain read as 0 dB
   Cause: a differential current injection of 0.5 A per side was divided by a unit forward current.
   Fix: 1 A into each side, which is a unit differential-mode current.

Initial conditions on a renamed net
   Cause: in the loop bench cmc is a port of the opened subcircuit, so .ic on xdut.cmc named no
   node. Fix: the loop bench sets its own .ic on cmc and cmc_amp.
