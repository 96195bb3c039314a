Design review
=============

The plan was read against the specification before any circuit was drawn. Each case below was
computed from the kit's model files, the plan's budgets and the real loads, without simulation, and
names the failing condition, how much it matters, what was changed and which bench or row now covers
it. Thresholds in R2 and R3 were first estimated from the model files and are now read from the gm/ID
sweeps at each corner. The second group came from a
later reading of the plan and is marked S1 to S4. Cases found while designing are marked D.
Their figures come from the whole-IP benches run with tools/benchrun at the corner named, on the
commits before and after the fix (D1 to D3 around b21bf65, D4 around 4e75c64, D6 around 2be2404,
D5 in the attempts on OTA gain of the design failures, D7 to D12 in the design failures under the
two-stage design and power-up, with the run folders named there), and every row they point to is judged in
the sign-off run of commit 35dbfbe that the README's table comes from.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Step bench at ss_hot, 1.08 V. The switch closes with the plate at 0.29 V and the source at 0.79 V.
       A gate boosted by 0.85 vdd before the plate follows puts about 1.18 V from gate to drain once
       the switch resistance reaches 200 ohm.
     - high
     - Plate time constant at most 0.13 ns with wcs capacitors, gate rise over at least three of
       them, one step edge in hold just before track and one in mid-track.
     - stress_step, all corners
   * - R2
     - ss_cold, input at 0.79 V. A boosted NMOS with its bulk on the substrate sees 0.79 V plus a
       threshold from gate to bulk at the instant its channel vanishes, about 1.3 V against 1.11 V.
     - high
     - Boosted-gate NMOS devices sit in isolated p-wells. The monitor tests the channel against the
       threshold at the corner and source-bulk voltage.
     - stress_fft and stress_step at ss_cold, monitor test of a channel-less device
   * - R3
     - ss_cold, input at 0.79 V, r = 0.85, threshold about 0.6 V. The protection device sees
       Vin + Vth - (1 - r) vdd = 1.23 V from drain to source.
     - high
     - r between 0.8 and 0.85, with the protection device's bulk on its own source in an isolated
       p-well, so its threshold carries no body effect.
     - stress rows at ss_cold, worst device named by the monitor
   * - R4
     - Loop bench. In hold cmc reaches only capacitors and gates, so .op is singular and both phase
       margins are read with the outputs near a rail.
     - high
     - The loop bench settles a hold by transient, ties sp, sn and cmc through 1 Gohm to their
       settled values, checks the output common mode within 20 mV of vocm, and only then runs .ac.
       Transient decks set .ic on cmc and the CMFB capacitors.
     - pm_dm, pm_cm, all corners
   * - R5
     - Core bench. The sampler alone leaves sp and sn without a DC path and reads the plate stress low.
     - medium
     - The core bench is the step stimulus on the whole IP with the extracted sampler.
     - core_stress, not built yet
   * - R6
     - Rampup at ss_hot. A sine sample taken up to 0.4 ns late fails a 1 % test near every zero
       crossing.
     - medium
     - Constant 0.4 V differential input over the last 200 ns, each held sample within 4 mV.
     - startup, all corners
   * - R7
     - ss_hot, outputs at 0.29 V and 0.79 V. Saturation voltage rises 1.6 to 1.9 times from -40 C to
       125 C, so stacks sized at ss_cold enter triode when hot.
     - medium
     - At least 40 mV of stack margin at ss_hot as well as ss_cold.
     - sfdr at ss_hot, Vds minus Vdsat print of the OTA output devices
   * - R8
     - Step bench at ff_hot and ss_hot. A final value read 50 ns into hold includes 0.2 to 0.4 mV of
       droop.
     - medium
     - The final value is a line fitted from 50 ns to 150 ns of a stretched hold and taken back to
       10 ns.
     - settling, all corners
   * - R9
     - CI time. A 3 us ramp costs about 10 minutes a corner, and the model comparison ran at every
       corner.
     - medium
     - 1 us ramp, model comparison at tt only, per-bench time table.
     - CI wall time in the README
   * - R10
     - Offset at tt. The kit draws 2 nm of length mismatch per instance, so an input pair at 0.22 um
       alone gives 1.54 mV sigma.
     - medium
     - Input pair, sinks and loads each built from at least eight instances in common-centroid
       order, never with m.
     - offset, 30 samples
   * - R11
     - SFDR split. -72 dBc and -68 dBc add in phase to -63.8 dBc.
     - low
     - Switch below -76 dBc, OTA below -70 dBc.
     - sfdr, all corners
   * - R12
     - Stress target. An off device in a CMOS gate has Vds = vdd, so the margin can never exceed 30 mV.
     - low
     - Target 30 mV, boost_margin_mv printed for the boosted devices.
     - stress rows, monitor output
   * - S1
     - 1.32 V, 125 C, in hold. A boosted device's p-well tied to the input or to the plate is forward
       biased by up to 0.9 V when the input moves away from the held plate, and the parasitic NPN into
       the n-well ring turns on. No row sees it.
     - high
     - Both p-wells sit on Cb's bottom plate, which is the input in track and vss in hold, and it is
       pulled to vss only after the gate has fallen. The monitor prints junction_forward_mv, the
       largest forward bias of any source or drain junction.
     - junction_forward rows of the project's configuration, all corners
   * - S2
     - A permanent 1 pF load is cleared by the output reset every track, so the OTA slews only half
       the charge that a real next stage asks for (0.375 pC instead of 0.625 pC).
     - medium
     - The benches load each output with a next stage whose 1 pF is switched in during hold only and
       floats in track, so each hold starts from the previous sample.
     - settling and sfdr, all corners
   * - S3
     - Rows with only an upper bound pass any negative figure, so a signed settling error, droop or
       model difference escapes.
     - medium
     - settle_error_mv and droop_mv are magnitudes taken before the worst is picked.
       sfdr_delta_db follows the same rule when the model is built.
     - settling, droop
   * - S4
     - Rampup starts with cmc already charged, so a second stable state reached from discharged
       capacitors would go unseen.
     - medium
     - Rampup starts from zero charge with uic and no .ic, and its post script fails a deck that
       holds a non-zero .ic.
     - startup, all corners
   * - D1
     - fft at ff_hot. The CMFB refreshed its capacitors to vbn, but the cmc that balances the sinks in
       hold sits 17 mV from vbn, so the held common mode missed vocm by 16.5 mV and the fft window
       never opened.
     - high
     - The refresh level came from a quarter-scale replica of one OTA half, and vocm got its own
       divider away from the vcmi kicks. The two-stage design replaced the replica with a
       finite-gain error amplifier (T1, T2), which divides this error by its gain.
     - function and sfdr rows through the fft window, all corners
   * - D2
     - fft and step at ss_cold. The CMFB switches on cmc (0.45 V) and the transmission gates at
       mid-rail are almost off at 1.08 V and -40 C, so the common mode takes more than 80 periods to
       settle from the typical cmc of the benches' initial condition (0.38 V against 0.45 V).
     - high
     - The CMFB of the two-stage design releases its bottom plates first, so its mid-rail gates can
       be wide (8 um and 16 um) without leaving charge, and its refresh capacitor is refreshed within
       a phase at ss_cold. The clock change of D6 keeps the first holds within the stress limit.
     - function, sfdr, settling, pm_dm and pm_cm at ss_cold
   * - D3
     - Every corner. The bottom-plate switch charge drops the summing nodes by 44 to 69 mV in hold,
       which moves the tail current, and the sink gate charge on cmc then shifts the held common mode
       by a few millivolts.
     - medium
     - The replica input sits at 0.24 vdd, the hold level of the summing nodes.
     - fft window, all corners
   * - D4
     - Rampup at every corner. At half supply the bootstrap capacitor's bottom plate floats in hold
       while the top plate is charged, and the isolated p-well of the main switch is forward biased
       by up to 485 mV against its input.
     - high
     - A 200 kohm divider holds both plates near vdd/2 while nothing switches, and a long-channel
       pull-down driven from its own release inverter takes the top-plate charge current at half
       supply. The worst rampup junction is now 294 mV at tt against the 300 mV row.
     - junction_rampup, all corners
   * - D5
     - ss_hot, outputs at 0.29 V and 0.79 V. The kit's saturation voltage at 125 C is at least 138 mV
       even in weak inversion, so the two devices between an output extreme and a rail cannot both
       keep the 40 mV margin of R7, and the NMOS gm/gds of 13 to 16 caps the gain near 38 dB.
     - high
     - None in the single-stage OTA after three attempts. The plan moved to a two-stage OTA (T3),
       whose output devices each keep one saturation voltage to their rail.
     - startup and settling, all corners, and the headroom print of the fft bench
   * - D6
     - Track start at every corner. The flip-around gates released a plate held at the top of the
       range while sp still floated, and p1e and p1 then added their own kicks, so the plate rose
       0.26 to 0.31 V above its held value. In the step bench at ss_cold, with the common mode still
       high in the first periods, xflipnn saw 1.30 V from gate to drain against 1.11 V.
     - high
     - p1e rises with clk and hold ends only once p1e is up, so the kicks land on the whole 1 pF
       and stay within 110 mV. Hold now starts about 130 ps later at ss, which adds 6 to 8 % to the
       settling error there.
     - stress rows, all corners, and clamp_lead_ps of the clkgen timing deck
   * - D7
     - Every transient deck of the two-stage design, at its start. With .ic on cmc, the operating
       point of a common-mode loop with about 70 dB of gain put both outputs near ground, and the
       sensing node was pulled 0.2 V below ground (1.40 V from gate to source on the sensing switch,
       step bench at tt).
     - high
     - For the operating point only, a bench-side switch ties the CMFB sensing node to the level
       that the sensing capacitors hold, and opens 10 ps into the transient. It is an ideal switch
       in the bench on an inner node of the IP and acts only before the first time step. The rampup
       bench starts from zero charge without it.
     - stress rows, all corners, and startup
   * - D8
     - Rampup at ss_hot. Until the input pair conducts, the error amplifier holds cmc at ground,
       the outputs then fall to 0.04 V, and the refresh charge takes the sensing switch's node to
       -0.15 V (1.156 V from gate to source against 1.11 V).
     - high
     - A start-up clamp charges the CMFB's lag capacitor while the sensing node is above half
       supply. It is off in normal operation and cannot latch.
     - stress_rampup, all corners
   * - D9
     - Rampup at tt. At the first hold of the ramp, at 0.41 V of supply, the top plate of the
       uncharged Cb lifts the bottom plate and forward biases xmain's p-well against its input by
       339 mV, against the project's 300 mV.
     - medium
     - None yet. Six attempts on the power-up pull-down closed ss_cold (296.8 mV) but not tt.
     - junction_rampup, listed as open
   * - D10
     - Rampup at ss_cold with zero input. Holds lift the summing nodes past the input pair's range,
       latching the outputs at the supply.
     - high
     - A CMFB comparator turns on 120 uA fold-node lift sources in track.
     - startup_zero, all corners
   * - D11
     - Clock started after the ramp or a long stop: sense has leaked low, outputs at the supply.
     - high
     - Bleed from sense to the output common mode, and OTA tail steering for a clock held in hold
       at power-up.
     - clock-start stress rows
   * - D12
     - Loop bench loaded through the next stage's gate, hiding 1 pF: pm_dm 49 deg at ss_cold.
     - high
     - Miller 0.6 pF, Rz 0.94 kohm; lag-lead leg in rsil, whose gain rises hot.
     - pm rows, all crossings

Two-stage OTA, CMFB and extraction
----------------------------------

The first cut missed settling, startup and the common-mode window with a single-stage OTA, so the
plan moved to a two-stage OTA, a CMFB with gain on its static error, and the project's own
extraction of the sampler. The changed plan was read against the specification, and each case below
was computed from the first cut's measured figures and the kit's model files. No simulation was run
for these cases.

.. list-table::
   :header-rows: 1
   :widths: 6 44 8 26 16

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - An integrating CMFB inside a loop that already passes through the OTA's dominant pole (0.25 to
       0.45 MHz for 250 MHz and 55 to 60 dB). Settling within 10 periods needs a crossover near
       2 MHz, where the phase is -167 deg, so pm_cm is about 13 deg.
     - high
     - The error amplifier has finite gain (20 to 30 dB, output pole above 1 GHz), and cmc steers
       only a share of the first-stage current.
     - pm_cm, all corners
   * - T2
     - CMFB error amplifier at 1.08 V. The sensed common mode and vocm sit at 0.54 V, where an NMOS
       pair at ss_cold needs its sources below ground and a PMOS pair needs them above 1.09 V, and at
       ss_hot either tail keeps 0.09 V against a saturation voltage of 0.14 V.
     - high
     - The switched capacitors store vocm less vcmi, so a PMOS pair compares the shifted common mode
       near vcmi and its tail keeps about 0.16 V at ss_cold.
     - function and sfdr at ss_cold and ss_hot, common mode printed by the fft and step post scripts
   * - T3
     - First stage at ss_hot. The second stage gives about 7.5, so 55 dB needs about 75 from the
       first. Cascodes on the NMOS side only give the input device's own gm/gds, about 41 dB in
       total, and a telescopic first stage cannot hold its output high enough for the second-stage
       gate at the hot corners.
     - high
     - A folded-cascode first stage with cascodes on both sides, whose output can reach
       1.08 V - 2 x 0.138 V = 0.80 V, with its gain shown at 0.29 V and 0.79 V at ss_hot before the
       rest was sized.
     - OTA gain block deck at ss_hot and ss_cold, startup and settling, all corners
   * - T4
     - Hold start. With Cc = 1 pF, 300 uA slews 0.25 V in 2.1 ns, most of the settling margin. In
       track nothing holds the first-stage outputs, so 2 mV of offset times 70 puts 140 mV across
       them and recovery costs up to 3 ns at three sigma. The power split assumed 0.65 mW outside
       the OTA where the first cut measured 1.13 mW.
     - medium
     - Second-stage current sized from (CL + Cc) x 0.25 V / 1.5 ns, first-stage outputs shorted
       during p1, and power budgeted from the measured figure.
     - settling, all corners, settling_mismatch (step bench on 30 samples at tt), power at tt
   * - T5
     - Extraction. The kit's isolbox takes the l and w of the whole box and derives the p-well as
       (w - 2.1 um)(l - 2.1 um). Written with area and perimeter it keeps a 1 fF default, and
       written with the p-well's own size the inset is applied twice, so an 8 um by 6 um well of
       about 57 fF becomes 30 fF. LVS and the wiring-capacitance check both pass, while the boost
       ratio of the switch moves.
     - medium
     - Each isolbox is written with the l and w of its drawn box, and the extraction script fails
       when the derived p-well area differs from the drawn one by more than 3 %.
     - tests of the extraction script with a known box, core_stress and every stress row on the
       extracted core

