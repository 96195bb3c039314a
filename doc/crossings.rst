Crossings of the operating ranges
=================================

The sign-off corners pair slow transistors with slow passives and fast transistors with fast
passives. Each block's shortest deck is also run once, outside CI, at the crossings that the
specification's ranges allow, where process, passives, supply and temperature no longer move
together. Every transient goes through the stress monitor with thresholds swept at the crossing
itself, and the block's own figures are held to the plan's limits.

The run is started with ``make crossings`` (``python3 -m mestrack.crossings``, which takes
``--blocks`` and ``--corners`` to run a part). Each case writes its deck, log and waveforms in
build/crossings/BLOCK_CORNER, the threshold tables in build/crossings/gmid and the summary in
build/crossings/summary.txt. The command fails when any case fails or misses a limit.

Crossings
---------

The ss crossing is taken slow and cold, and the two ff crossings that keep the passives of ff_hot
move only supply and temperature.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - ss_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
   * - ff_low
     - ff
     - 1.08 V
     - 125 C
     - bcs

Decks and limits
----------------

Every transient is held to the stress row (margin at least 0 mV below the supply plus 30 mV) and
to the junction row of the project's configuration (forward bias at most 300 mV). The sampler's
tracking error is the difference between the differential plate voltage and the differential
input 0.1 ns before each of the two tracks ends.

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Limits besides stress and junction
   * - clkgen
     - benches/blocks/clkgen_timing.sp
     - p1 falls 150 to 400 ps after clk, p1e leads p1 by at least 100 ps, p2 rises at least
       100 ps after p1 falls and at most 800 ps after clk, p1 rises after p2 has fallen
   * - sampler
     - benches/blocks/sampler_step.sp
     - tracking error at most 0.5 mV
   * - holdsw
     - benches/blocks/holdsw_switching.sp
     - none
   * - holdsw_ron
     - benches/blocks/holdsw_ron.sp
     - none, the switch resistances are printed (no transient, so no stress)
   * - ota
     - benches/blocks/ota_step.sp
     - none
   * - cmfb
     - benches/blocks/cmfb_startup.sp
     - started is 1
   * - bias
     - benches/blocks/bias_op.sp
     - none (no transient, so no stress)

Results
-------

Each block was run on the last commit that changed it or its deck. The clock generator and the hold
switches ran on commit 617c2c5, and the sampler and the bias on commit b0174a9, each from a copy of
that commit. The OTA and the CMFB ran on commit 35dbfbe, from a copy of that commit whose run
folders are not kept. The sampler deck simulates the
schematic of the switch, which carries no wiring estimate on its gate and top plate since the core
was drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure
     - ss_bcs
     - ff_wcs
     - ff_cold
     - ff_low
   * - clkgen
     - p1 after clk (ps)
     - 356.8
     - 246.5
     - 212.7
     - 259.9
   * - clkgen
     - p1e lead (ps)
     - 141.4
     - 130.5
     - 102.5
     - 117.0
   * - clkgen
     - p1 to p2 gap (ps)
     - 344.5
     - 178.3
     - 154.1
     - 225.0
   * - clkgen
     - p2 after clk (ps)
     - 701.3
     - 424.8
     - 366.8
     - 484.9
   * - clkgen
     - p2 to p1 gap (ps)
     - 937.1
     - 536.2
     - 436.3
     - 616.9
   * - clkgen
     - stress margin (mV)
     - 2.65
     - 17.97
     - 12.18
     - 15.30
   * - sampler
     - tracking error (mV)
     - below 0.001
     - below 0.001
     - below 0.001
     - below 0.001
   * - sampler
     - stress margin (mV)
     - 4.43
     - 10.51
     - 9.41
     - 14.26
   * - sampler
     - junction forward bias (mV)
     - 134.8
     - 136.7
     - 177.7
     - 134.6
   * - holdsw
     - stress margin (mV)
     - 2.52
     - 9.56
     - 4.57
     - 13.22
   * - holdsw_ron
     - bottom-plate switch (ohm)
     - 18.9
     - 5.9
     - 4.8
     - 10.2
   * - holdsw_ron
     - flip-around switch, largest over the swing (ohm)
     - 685
     - 16
     - 20
     - 27
   * - holdsw_ron
     - output reset switch, largest over the swing (ohm)
     - 3519
     - 77
     - 99
     - 136
   * - ota
     - settling error of the block deck (mV)
     - -0.0085
     - -0.081
     - -0.0014
     - -0.0041
   * - ota
     - stress margin (mV)
     - 27.87
     - 29.55
     - 27.95
     - 28.13
   * - cmfb
     - started
     - 1
     - 1
     - 1
     - 1
   * - cmfb
     - stress margin (mV)
     - **-20.25**
     - 7.48
     - **-0.103**
     - 3.50
   * - cmfb
     - junction forward bias (mV)
     - 208.2
     - 109.4
     - 140.4
     - 91.2
   * - bias
     - vocm divider (uA)
     - 19.29
     - 18.76
     - 23.58
     - 18.74
   * - bias
     - vcmi divider (uA)
     - 20.57
     - 20.00
     - **25.14**
     - 19.98

The junction forward bias of the OTA deck stays at or below 68.9 mV at every crossing, and the bias
deck is an operating point, so it has no stress figure. In the OTA deck the least margin at every
crossing is that of xovp, the pmos of the CMFB's overload detector.

Misses
------

The CMFB deck misses the stress row at ss_bcs and, by 0.103 mV, at ff_cold. Its worst device at
both is the deck's own phase inverter that drives p2 (1.1302 V from drain to source at 1150 ns at
ss_bcs, 1.3501 V at ff_cold), and at ss_bcs the inverter's overshoot on p2 leaves the refresh
switch xsrp of the CMFB 1.1206 V from gate to bulk with no channel, 10.6 mV over the limit. At
ss_bcs the deck's own bottom-plate switch xbpn reaches 208.2 mV of junction forward bias. The deck drives the CMFB phases from four unloaded inverters with no non-overlap, which the
IP does not. A version of the deck with the project's clock generator in place of the inverters was
run on commit b0174a9 and missed at ss_bcs, ff_cold and ff_low on the clock generator's p1e driver
(xearlyn, up to 1.151 V at 1.08 V), because the deck loads p1e with 16 um of switches where the IP
loads it with 360 um. It was not kept. A run of the whole IP at these crossings is the next step,
and the CMFB row stays a listed miss until then.

The vcmi divider draws 25.14 uA at ff_cold, 0.14 uA over the plan's 25 uA, because the bcs
resistors at -40 C are lowest there. The vocm divider stays at 23.58 uA.

The sampler's miss of the first run at ss_bcs (-3.06 mV on xfollow, from the p1 kick on pgate
through xopen) was mended by a 14 fF xpgatecap, and the sampler now passes at every crossing.

The flip-around and reset switch resistances at ss_bcs are those of ss_cold, because the
passives do not enter that deck. They are listed for reference and have no limit here.
