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

The figures below come from ``python3 -m mestrack.crossings --blocks clkgen sampler holdsw
holdsw_ron`` on commit 617c2c5, with the crossings script itself not yet committed. The decks
and spice/clkgen.sp, spice/bootswitch.sp, spice/sampler.sp and spice/holdsw.sp were as committed.
The OTA, the CMFB and the bias are being redesigned, so their decks have not been run at the
crossings yet.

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
     - **-3.06**
     - 8.69
     - 10.53
     - 11.86
   * - sampler
     - junction forward bias (mV)
     - 144.9
     - 144.2
     - 179.0
     - 139.7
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
     - settling error of the block deck
     - not run yet
     - not run yet
     - not run yet
     - not run yet
   * - cmfb
     - started
     - not run yet
     - not run yet
     - not run yet
     - not run yet
   * - bias
     - operating point
     - not run yet
     - not run yet
     - not run yet
     - not run yet

The junction forward bias of the clock generator and of the hold switches stays below 30 mV at
every crossing.

A second run on the same commit, with uncommitted changes to spice/bootswitch.sp and
spice/sampler.sp (isolated p-wells at their drawn size and no wire estimates), gave the same
verdicts. The sampler's stress margin was -3.07 mV at ss_bcs and 9.05 to 12.23 mV at the other
crossings, and the clock generator and hold switch figures did not change.

Misses
------

The bootstrapped switch misses the stress row at ss_bcs. At each track start the p1 edge kicks
pgate to 1.114 V through the overlap of xopen, and with bcs capacitors the 5 fF of xpgatecap
holds it less than at ss_cold. xfollow then sees 1.113 V from drain to source against the limit
of 1.110 V, on both sides and in every period. The case stands as a listed miss until the switch
is changed (a larger xpgatecap or a weaker xopen).

The flip-around and reset switch resistances at ss_bcs are those of ss_cold, because the
passives do not enter that deck. They are listed for reference and have no limit here.
