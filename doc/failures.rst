Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. A figure
in an entry comes from the bench or block deck that the entry names, run at the corner it names
with tools/benchrun or tools/ngrun on the commit that carries the fix. The first six entries on
the bootstrapped switch and the first two on the OTA, CMFB and bias come from the block decks of
the first cut, whose runs were not kept. The rows as they stand now are in the README's table.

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
   Fix: 10 to 30 fF of cap_cmim on those nodes, which was only partial until the clock generator
   changes below.

Floating gate stack node
   Cause: the middle node of a NAND stack was kicked to -0.2 V. Fix: the gate was replaced by two
   parallel bottom-plate devices.

Operating point on the isolated p-well
   Cause: .op failed at ss_cold on the internal node of the kit's isolbox diode. Fix: rshunt of 1e12
   ohm in the block decks.

Bottom-plate release from a delayed clock
   Cause: the bottom plate was let go by a delayed copy of p1 through two inverter chains, whose
   fast edges coupled onto the bottom-plate devices and whose delay did not follow the gate
   discharge at every corner. Fix: the release inverter is driven from the guard node, so xground
   waits for the gate to fall at every corner, and xcharge was widened to 8 um so the top plate
   stays within 0.12 V of vdd while the bottom plate falls.

Bottom plate forward biased during power-up
   Cause: in the rampup bench the clock generator gives no valid phases below about 0.45 V at
   ss_cold, and Cb starts uncharged. The bottom plate floated, followed the input peaks and drifted
   up, and once the gate fell near 0.55 V, xcharge lifted the top plate about 20 ns before the
   guard-driven release turned xground on. The bottom plate rose to 0.53 V with the input at
   0.04 V, which forward biased xmain by 485 mV. Pulling the bottom plate down alone does not help,
   because an uncharged Cb then drags the top plate down and forward biases xcharge. Fix: a
   200 kohm divider holds both plates near vdd/2 while nothing switches, and a second release
   inverter on guard with no extra load drives xgroundearly, a 1 um long pull-down whose low
   threshold lets it sink the xcharge current at 0.55 V. At full supply xgroundearly is slower
   than xground, so the bottom-plate fall is unchanged.

Clock generator
---------------

Plate lifted above the supply at track start
   Cause: the flip-around gates let go of xp and xn while sp and sn still floated, and p1e and the
   bootstrapped gates rose only afterwards, so every kick landed on Cs in series with the small
   summing-node capacitance. A plate held at the top of the range rose 0.26 to 0.31 V above its
   held value, and in the step bench at ss_cold, while the common mode was still high in the
   first periods, xn reached 1.30 V against the 1.11 V limit of xflipnn and xmain. Fix: p1e
   follows clk directly, and the hold gate takes an inverter on p1e (clamped_n) in place of clk_n,
   so hold ends only once sp and sn sit on vcmi. The kicks now land on the whole 1 pF and stay
   between 30 and 110 mV on a full-scale held sample at every corner.

Clock phases above the supply in the whole IP
   Cause: p1 and p1b drive about 40 fF of gates in the IP, against the 140 fF that the block deck
   assumed, so the kick from their own inputs put p1 46 mV above vdd in the fft bench at
   ss_cold. Taking p1e off track_n left track_n, and the new clamped_n, just as lightly loaded.
   Fix: cap_cmim of 100 fF on p1, 75 fF on p1b and 25 to 55 fF on early_n, track_n, clamped_n
   and hold_n, a clamp inverter strong enough to rise before p1b, and a 24 um p2b pull-up whose
   channel couples less of the rising p2 into p2b. The block deck now loads p1 and p1b with 40 fF.

Floating nodes in the first clamp logic
   Cause: the first version held p2b low until p1e was up. Its series PMOS pull-up left a stack
   node that the rising p2 lifted 0.19 V above vdd, a NAND on p1e had its stack node pumped
   0.19 V below ground, and p2b floated low for 0.3 ns and dipped 57 mV below ground. Fix: the
   condition moved to the end of hold, where an inverter is enough and no node floats.

Bootstrap bottom plate behind the first hold
   Cause: with the clamp and the capacitors above, p1b and the gate discharge came about 40 ps
   later, and in the first hold of the step and droop benches at tt the flip-around gates pulled
   xn 0.33 V below the still high bottom plate, over the 300 mV junction row. Fix: 40 fF on hold_n
   and a 3 um hold-gate stack move p2 back by about 50 ps at tt. With the bottom-plate release of
   the current bootstrapped switch the first hold gives 261 mV.

Bottom-plate lead lost
   Cause: the shorter late-phase resistor that came with the clamp change left p1 only 42 ps
   behind p1e at ff_hot and 60 ps at tt, against the 100 ps that the plan asks for. Fix: xlateres
   of 8 um and xclockres of 10 um, which give 102 ps at ff_hot and 181 ps at ss_cold in the clkgen
   timing deck, with p2 still 0.77 ns after clk at ss_cold.

Next-stage bottom-plate gates kicked through a shared node
   Cause: the benches' next stage tied every terminal of its hold switches to one quiet node. With
   q1e now high while q2b rises, the flip gate kick reached q1e through the bottom-plate channels
   and put it 40 mV above vdd at ff_hot. Fix: the summing nodes and vcmi of those switches sit on
   a second node, tied to the first through 10 kohm so that it draws no supply current.

OTA, CMFB and bias
------------------

Floating cascode bias
   Cause: the first bias had no path from the ibias pin to vbnc, so the cascode gates floated.
   Fix: a small rppd tie from the pin to vbnc.

Common mode still moving at the step read
   Cause: the block step deck ran too few cycles and started cmc 60 mV from its ss_cold value.
   Fix: 12 cycles and a refresh capacitor of 0.2 pF instead of 0.1 pF.

Output common mode away from vocm
   Cause: the CMFB refreshed its capacitors between vocm and vbn, but the cmc that balances the
   sinks in hold was 1 mV above vbn at tt and 17 mV at ff_hot (bias_op deck against the fft bench),
   so the held common mode missed the 2 mV window of the fft bench by 16.5 mV at ff_hot. vocm also shared a divider with vcmi and moved by 7 mV with the
   bottom-plate switch kicks. Fix: the refresh level vbcm comes from a quarter-scale replica of
   one OTA half with its input at the hold level of the summing nodes, and vocm has its own
   divider.

Tail with a longer channel
   Cause: a 1 um tail was tried to make the sink current less sensitive to the 55 mV drop of the
   summing nodes between track and hold. Its current no longer matched the 0.35 um PMOS reference,
   cmc moved by 30 mV in the fft bench at tt and the first hold overstressed the flip-around
   devices by 70 mV. Fix: the tail was
   put back to the load unit.

CMFB switches in the dead zone at ss_cold
   Cause: at 1.08 V and -40 C the 0.3 um NMOS switches on cmc (0.45 V) were barely on, and the
   transmission gates at mid-rail reach 115 kohm for a 1u/2u pair (cmfb_ron deck), so the common
   mode took more than 80 periods to settle from its initial condition in the fft bench at ss_cold. Fix, in part: the cmc-side and vbcm-side
   switches sit in isolated p-wells with their bulk on their source, and the gates were widened to
   1u/2u. The ss_cold convergence is still open.

Layout of the sampler core
--------------------------

The entries below name the run folders of their design runs under build/dev, which are not kept.
A frozen run used a copy of the other blocks and of the bench start, taken while the OTA and CMFB
were still being changed, so that those blocks did not move the comparison. A sampler figure is the
worst over the sampler's own devices on the extracted core.

Isolated device too close to its n-well ring
   The first isolated NMOS had its active area 0.5 um from the inner edge of the isolbox ring. The
   kit's rule nmosi.b asks for 1.24 um of nBuLay around every active area in an isolated p-well, and
   the isolbox PCell stops the nBuLay 0.65 um outside the p-well, so every active area must stay 0.6
   um inside it. layout/sampler.py keeps 0.6 um on every side and sizes each box from its contents.
   Shown by the drc check of a configuration on the single isolated device.

Kit tap joins an isolated p-well to the substrate
   The kit's ptap1 PCell writes a sub! text on layers 40/0 and 63/0. Inside an isolated p-well,
   Magic took that text as the substrate name and merged the p-well with vss, so the extracted
   source and bulk of the device landed on the substrate. Taps inside isolated p-wells are drawn as
   plain active, pSD, contacts and Metal1 (layout/devices.py), and layout/extract.py removes sub!
   texts from its flat copy before Magic reads it. Shown by the netlist of layout/extract.py on the
   single device.

PMOS PCell lists every Metal1 strip twice
   The pmos PCell draws each source and drain strip twice. Assigning nets to strips in turn then put
   the drain of xcharge on vdd and shorted top, gate, guard and pgate to vdd through the channel.
   The strips are now read as merged shapes. Shown by the device list of the extracted sampler,
   where xcharge and xprotect had every terminal on vdd.

Lines from both rows cross in the channel
   With every terminal brought to its track on Metal2, a line coming up from the row below and a
   line coming down from the row above at the same x overlapped between their tracks. Lines from the
   row below the channel use Metal2, lines from the row above use Metal4, and capacitor drops on
   Metal4 search for an x clear of those lines. Shown by netgen on the extracted sampler against the
   schematic, before the change many nets were one.

Input and plate tracks side by side
   The first channel ran the input and plate tracks, both 2 um wide, next to each other over the
   whole switch, which gave 29 fF from inp to xp, about 3 % of Cs across the open switch in hold.
   The plate now leaves xmain on a Metal2 bar above the device and the input track sits at the far
   side of the channel, and every track spans only its own connections. The extracted coupling from
   inp to xp is 5.4 fF, most of it between the Metal1 strips inside xmain. Shown by the capacitance
   of the extracted sampler, summed by net pair.

Rule fixes found by the kit's DRC
   Via arrays of more than three by three need 0.29 um spacing (V3.b1, V4.b1), TopMetal1 must
   enclose TopVia1 by 0.42 um (TV1.d), a 0.3 um finger gives too little Metal1 area under a via pad
   (M1.d), and Metal4 lines at the 0.51 um strip pitch must be at most 0.28 um wide (M4.b). Shown by
   the drc check of signoff/sampler.toml.

signoff does not know the isolbox in a schematic
   signoff 1.6c stops the lvs check of the sampler with "xswitchp/xmainwell uses isolbox, which is
   neither a defined subcircuit nor a device of the kit", although the kit's isolbox is a subcircuit
   of its diodes.lib and signoff itself asks for the project's own netlist of such a cell. No
   schematic with an isolbox can pass lvs. netgen with the kit's setup, run by hand on the extracted
   netlist against the schematic (parasitic capacitors and shorted dummies left out), reports that
   the circuits match uniquely. Shown by the lvs check of signoff/sampler.toml.

Kit LVS deck leaves the isolbox ring unconnected
   The kit's KLayout LVS deck joins the isolbox's n terminal to nBuLay only, and the ring's active
   area lies under the PCell's diode marker, which the deck excludes from its n-taps. The ring's
   Metal1 and the label on it therefore form a net apart from the isolbox, and the deck reports a
   mismatch on the first isolated device however its ring is wired. Magic joins the ring, the n-well
   and nBuLay into one net. Shown by the kit's run_lvs.py on the single isolated device.

Wire estimates in the switch schematic
   spice/bootswitch.sp carried cparasitic wire estimates on gate and top, which lvs refuses as ideal
   elements once the switch is part of a drawn cell. They were removed, since the extracted netlist
   now carries the wiring. Shown by the lvs check of signoff/sampler.toml.

Long clock and guard tracks kick their neighbours past the rails
   The channel first ran p1 beside p1b and groundlate and groundgate beside guard over the whole
   switch. The extraction gave 24 fF from p1 to p1b and 5 to 7 fF from guard to groundlate,
   groundgate and pgate, and the core bench at ss_cold showed xopen with p1 35 mV below ground at
   the hold edge and xgroundlate with groundlate 35 mV above vdd at track start (core_stress -5.2
   and -4.9 mV on the sampler's own devices). p1 now lies between vin and vss, groundlate between
   vss and vdd, and guard between vdd and p1b, and the drains of xprotect join on a bar above the
   device, so no gate line runs beside a guard line. The sampler's own worst device at ss_cold is
   then the boosted xcharge at +4.9 mV. Shown by the core bench of signoff/sampler.toml at ss_cold.

Follower over its drain-source limit at the ss_bcs crossing
   Cause: at each track start the p1 edge kicks pgate above vdd through the overlap of xopen. With
   bcs capacitors the 5 fF of xpgatecap held it to 1.114 V, so xfollow saw 1.113 V from drain to
   source against the 1.110 V limit. Fix: xpgatecap raised to 3 um by 3 um (14 fF) in
   spice/bootswitch.sp and layout/sampler.py. On the block deck at ss_bcs a 10 fF capacitor left 2.8
   mV of margin and halving xopen left 3.0 mV, against 5.7 mV for 14 fF, and the gate's rise time
   stayed at 1.69 ns. Figures: stress_margin_mv in benches/blocks/sampler_step.sp at the crossing
   ss_bcs, run folders build/dev/switch/base_ss_bcs, cap10_ss_bcs, open05_ss_bcs and cap13_ss_bcs.

Boost ratio below the plan's range on the extracted core
   Cause: the extracted gate and top carry 29 and 17 fF of wiring, against the 6 fF estimate of the
   schematic. With every other net held at its value 285 ns into the tt core bench, gate and top
   together load Cb with 185 fF, so the 650 fF Cb gave r = 0.779 (0.783 with the input at 0.85 V).
   Fix: Cb raised to 22.5 um by 22.5 um (763 fF at tt), which gives r = 0.805 (0.808 at 0.85 V). On
   the frozen core at ss_cold, with the input at 0.79 V in hold b, the largest drain-source voltage
   of xprotect rose from 0.975 to 1.004 V, and the least stress margin of the sampler's devices went
   from 4.83 to 4.78 mV. Figures: 1 MHz AC on gate and top (build/dev/switch/ratio_tt,
   ratio_final_285e-9, ratio_final_310e-9), frozen core at ss_cold
   (build/dev/switch/runs/base_ss_cold, v8_ss_cold).

p-well of xmain forward biased at the first hold after the start
   Cause: the benches start in track from an operating point in which Cb holds little charge (top
   and gate at 1.17 V, bottom at 0.76 V at tt), so the first track is not boosted. In every later
   hold the falling boosted gate drags top and, through Cb, the bottom plate down before xground
   turns on. At the first hold the gate falls from only 1.17 V, xcharge holds top at once, and the
   recharge of top even lifts the floating bottom plate by 35 mV. The bottom plate therefore stays
   near 0.74 V until xground turns on, while the flip-around switch takes the plate xn to the OTA
   output, which dips to 0.40 V. The extracted wiring on guard (40 fF) and groundgate (24 fF) delays
   that release by about 170 ps against the schematic. Fix: xdischarge widened from 2 to 5 um, so
   guard, the gate and groundgate fall sooner and the bottom plate is released before the plate
   dips. Sizing xreleasep, xground, xgroundearly, xcharge or xopen instead moved this figure by at
   most 8 mV and raised the forward bias of xcharge's source at the same hold by up to 86 mV. On the
   frozen core at tt, xmain's worst junction went from 331.0 mV (2 um) to 307.9, 264.1 and 209.0 mV
   (3, 4 and 5 um) while xcharge stayed at 244 mV, and at ss_cold xprotect's largest drain-source
   voltage went from 1.004 V to 1.014, 1.018 and 1.026 V. Figures: frozen core at tt and ss_cold,
   build/dev/switch/runs/c1_tt, v11_tt, v12_tt, v13_tt, v8_ss_cold, v11_ss_cold, v12_ss_cold and
   v13_ss_cold, and the discarded variants in e1_tt, v6_tt, v7_tt, v9_tt and v10_tt (xground at 6 um
   was run on the working tree at 10:08 UTC, build/dev/switch/e3_tt). With the clock held low for
   the first 2 ns, so that Cb is charged before the first track, the unchanged core gave 111.0 mV on
   xmain (build/dev/switch/runs/basehold_tt), which confirms the cause.

Holdfast pulled below ground by the faster guard
   Cause: with xdischarge at 5 um, guard falls from vdd to 0.6 V in about 50 ps at hold start and
   pulls holdfast to -44 mV through the overlap of xsensep and xsensen, so xsensep missed the stress
   row by 14 mV at the ss_bcs crossing. A 30 fF xguardcap did not help (-12.2 mV), because the fall
   before xprotect conducts is set by xdischarge. Fix: xholdfastcap, 3.6 um by 3.6 um (20 fF), on
   holdfast. It gives back about 38 mV of the junction gain above, because holdfast and xgroundearly
   turn on later. Figures: benches/blocks/sampler_step.sp at ss_bcs (build/dev/switch/crossings2.out
   with no capacitor at -13.99 mV, t4_ss_bcs, t3_ss_bcs with 10 fF at -0.56 mV, t6_ss_bcs with 20 fF
   at +4.43 mV), the frozen core at tt (build/dev/switch/runs/v13_tt and c3_tt, 209.0 and 247.7 mV
   on xmain) and the core bench at tt on the working tree (build/dev/switch/live/c2_tt and c3_tt,
   185.3 and 222.9 mV).

Input edge in hold pulls the discharged gate below ground
   Cause: the step bench's input edge 1 ns before track pulls the gate and guard of the n-side
   switch below ground through their coupling to inn while xdischarge holds them. On the core as
   first drawn, at ss_hot, the gate dipped to -28.6 mV and left the sampler's devices 1.4 mV of
   stress margin. Fix: the 5 um xdischarge above holds guard, and through xprotect the gate, harder.
   The dip is now -16.1 mV and the least stress margin of the sampler's devices at ss_hot is 10.08
   mV. Figure: core bench at ss_hot on the working tree, build/dev/switch/live/c3_ss_hot.

Benches
-------

CMFB start-up deck clocked above the supply
   Cause: the deck's clock sources swung a fixed 1.2 V, so at the 1.08 V crossings its own phase
   inverters saw 1.22 V from gate to drain (crossings run on commit 9cdf70c). Fix: the clock swings
   the corner supply. A version driven by the project's clock generator was tried on commit b0174a9
   and not kept, because its lightly loaded p1e driver overshoots (Crossings of the operating ranges, section Misses).

Planted clock fault no longer caught
   Cause: the planted fault that moves p1's load capacitor to p1b made p1 overshoot the supply at
   ss_cold on the single-stage design (-9.0 mV in the step bench). The two-stage OTA and the new
   CMFB hang their own switch gates on p1, so with the fault the least stress margin stays +2.2 mV
   and the fault run of commit 1ae903c failed. Fix: the fault stays in tests/faults as a listed
   miss, and the configuration's circuit fault is now a flip-around gate on p2b, which leaves the
   held common mode 47 mV (tt) and 376 mV (ss_hot) from vocm, so the step bench gives no settling
   figure.

Step bench read before the common mode had settled
   Cause: the step bench ran four plain periods before hold a and did not look at the output common
   mode, so a settling figure could include a common-mode loop still on its way from its start. On
   the single-stage OTA and its CMFB the held common mode after twelve periods was still -2.26 mV at
   ff_hot and 41.7 mV at ss_cold (step bench on commit 617c2c5 with the new deck). Fix: twelve plain
   periods, and the step post script gives no figure when a hold's common mode at its 10 ns read is
   more than 2 mV from vocm.

Common mode moved by the stretched hold
   Cause: with the CMFB of the first cut, which refreshed only in track, the held common mode at tt
   moved from +1.1 mV to -1.6 mV over the 160 ns of hold a and read +2.26 mV at hold b after a
   single track, outside the 2 mV window (step bench at tt, commit 617c2c5). Fix: the finite-gain
   CMFB of the two-stage design, described below.

Loop bench operating point at a rail
   Cause: gate and switch leakage into the summing nodes and cmc flows through the 1 Gohm ties at
   DC, which moved sp by 34 mV at tt, and the open-loop OTA drove both outputs to 1.11 V. At ff_hot
   an off bottom-plate switch is a few hundred kilohms at zero Vds, so a tie at the settled value
   cannot hold the node at all. Fix: the loop bench moves each tie source by secant steps until its
   node sits within a microvolt of the value that the transient left, then checks the output common
   mode. The transient runs twenty periods before the hold, because two left the common-mode loop
   57 mV from vocm.

Loop bench operating point lost at a crossing
   Cause: after the OTA's tail steering was added, the third op of the tie search at tt, 1.08 V
   and -40 C failed in gmin and source stepping, and the transient op that ngspice then started did
   not finish within signoff's time-out, so pm_dm_crossings and pm_cm_crossings had no value in the
   sign-off run of commit 16c06c8. The two ops before it converged, and the same op converged with
   the steer divider in rppd or with steering of twice the size, so the failure lies in the
   solver's path and not in the circuit. Fix: a nodeset of 0.7 vdd on the OTA's tail in the loop
   bench (pm_dm 70.96 deg, pm_cm 65.53 deg at that crossing, signoff sim in a copy of the tree).

Operating point lost in one mismatch sample
   Cause: with rshunt at 1e12 ohm, in the sign-off run of commit c990443 the operating point of
   offset sample 14 at tt failed in every
   stepping method and in the transient fallback, so the offset row had no value. Fix: rshunt of
   1e10 ohm in the sign-off options, which moves a held summing node by less than 10 uV over the
   droop bench's 200 ns.

Comparison read as a file name
   Cause: a less-than sign in a .control expression was taken as input redirection. Fix: the
   comparison is written with lt.

Differential loop gain read as 0 dB
   Cause: a differential current injection of 0.5 A per side was divided by a unit forward current.
   Fix: 1 A into each side, which is a unit differential-mode current.

Initial conditions on a renamed net
   Cause: in the loop bench cmc is a port of the opened subcircuit, so .ic on xdut.cmc named no
   node. Fix: the loop bench sets its own .ic on cmc and cmc_amp.

Attempts on OTA gain and settling
---------------------------------

The startup row asks for every held sample within 4 mV of 0.4 V, which needs about 50 dB of OTA
gain over the swing, and the settling row asks for 0.5 mV at ss_hot. Three attempts were made on
the single-stage folded cascode.

1. First cut (spice/ota.sp as it stands): 38 to 44 dB mid-swing, 31 dB at ss_hot near the output
   extremes. Held samples in rampup are 5.5 to 10.6 mV from 0.4 V, settling at ss_hot is 3.1 mV.
2. Gain-boost amplifiers on both cascodes: 55 to 61 dB mid-swing but 44.5 dB at ss_hot near the
   extremes, and the boosters' slow settling left a 0.81 mV error at ss_hot. Not kept.
3. Same topology with 1.5 times the current and lower current density in the loads: settling at
   ss_hot fell to 0.66 mV, gain at ss_hot stayed at 34 to 39 dB, and the larger tail and cmc gate
   loads broke the common-mode loop in the loop bench. Not kept.

Analysis: at 125 C the kit's PSP model gives a saturation voltage of at least 138 mV (PMOS) and
142 mV (NMOS) even in weak inversion, so two stacked devices sharing the 0.29 V between an output
extreme and a rail at 1.08 V cannot both keep the 40 mV margin of the plan, and the NMOS gm/gds at
ss_hot (13 to 16 at L = 0.5 um) caps the cascode's output resistance. A single-stage OTA therefore
cannot reach 50 dB over the swing at ss_hot. The next step is a two-stage OTA (a folded-cascode
first stage and a class-A output stage), which changes the plan and needs its own review. The two-stage
OTA that followed gives 61.1 dB at the output extremes at ss_hot in its gain deck, and in the
sign-off run of commit 1ae903c settling is 0.0057 to 0.14 mV and startup is met at every corner.

Attempts on the held common mode
--------------------------------

The fft bench opens its window only once the held common mode stays within 2 mV of vocm. Four
attempts were made, each judged on the last reads of a 30-period run of the fft stimulus
(benches/blocks/cm_settle.sp).

1. Replica of one OTA half for the refresh level, vocm on its own divider (kept): tt +0.9 to
   +1.4 mV, ss_hot -0.2 to +0.2 mV, ff_hot -2.2 to -2.4 mV.
2. Replica input at other levels (vcmi filtered, 0.215 vdd): moves the figure by less than
   0.5 mV, because the replica shifts only about 1 mV for 58 mV of input. Not kept.
3. Cr shared in hold and refreshed in track, with Cs and Cr of 0.2 pF, and an error amplifier that
   holds the replica's cascode drains at vocm: tt -0.7 mV, but ff_hot -3.7 mV and ss_hot -3.3 mV,
   and vbcm starts far from its ss_cold and ff_hot values, so the fft window at ff_hot no longer
   opened. Not kept.
4. 4 pF on vbp and 2 pF on vbpc and vbnc against the bias-line ripple: tt +0.4 to +0.8 mV, but
   ff_hot -3.3 to -4.0 mV and ss_hot -0.5 to -1.2 mV. Not kept.

Analysis: the remaining error at ff_hot comes from the replica's NMOS cascode, whose drain sits at
vbcm (0.31 V at ff_hot) instead of near vocm, so its fold node is 22 mV below the OTA's, and from
the step of cmc between track and hold (3.8 to 7 mV, mostly bias-line ripple), which the sink gate
charge carries onto Cs. A replica whose output sits at vocm without a second high-impedance node
is the next step.

Two-stage OTA, CMFB and bias
----------------------------

The entries below name the block decks and run folders (under build/dev/amp, not kept) of the
design runs of the two-stage amplifier.

Open-loop deck pinned at a rail
   Cause: the dc common-mode servo of the OTA gain deck had no limit, so .op found a solution with cmc at
   -119 V, where gate leakage held every fold node at ground and both outputs at vdd. Fix: the servo is
   clamped to 0.1 V to 0.8 V and the deck gives .nodeset values for the outputs and cmc
   (benches/blocks/ota_gain.sp, every corner).

Sink currents below their ratio
   Cause: the first sinks were single fingers of 3.04 um against a 6.4 um reference, and they carried
   7.7 uA where the ratio promised 9.5 uA, so the common-mode loop ran its error amplifier into its
   rail and the loop deck at tt held the outputs 82 mV below vocm (benches/blocks/ota_loop.sp, tt).
   Fix: every current source is built from fingers of its reference (4 um nmos sinks, 2 um pmos loads)
   at the reference's own vds, set by the cascodes.

Common-mode error with a diode-loaded error amplifier
   Cause: a pmos pair into diode loads gave a sensing-to-cmc gain of 1.0 to 1.4, so a few microamperes
   of mismatch between the first-stage currents left the loop deck's common mode 13 mV (tt), 40 mV
   (ss_hot) and 26 mV (ff_hot) from vocm (benches/blocks/ota_loop.sp). Fix: a five-transistor error
   amplifier with a cascoded nmos mirror, 26 to 28 dB at dc, and a lag-lead load (4 kohm in series
   with a lag capacitor) that leaves about 2.5 above 4 MHz. The static error dropped below 1 mV.

Common-mode phase margin short at ff_hot
   Cause: with 1 um long shares on cmc the error amplifier's output pole sat near 0.3 GHz and pm_cm
   in the loop deck was 52.4 deg at ff_hot. Fix: shares and error-amplifier mirror at L = 0.5 um,
   a lighter cmc node, twice the error-amplifier current, 66 to 69 deg in the same deck.

Outputs at a rail at the start of every transient deck
   Cause: the .ic on cmc forced an open node of a loop with about 70 dB of common-mode gain, so the
   operating point put both outputs at 30 mV and the sensing capacitor charged to the wrong level.
   The held common mode started 190 mV low and took 25 periods to reach 2 mV
   (benches/blocks/cm_settle.sp, tt). Fix: the decks start the outputs and the CMFB capacitors
   with .ic and leave cmc and the lag capacitor to the operating point. The common mode now settles
   within four periods at tt, ss_hot and ff_hot.

Summing-node reference steps between track and hold
   Cause: vcmi, now fed by a 25 uA divider, steps by 30 mV between track and hold because of the
   bottom-plate switches, and a 50 kohm, 1 pF copy still moved 2 mV within a hold, which the CMFB
   saw as common-mode error (cm_settle.sp, tt). Fix: the error amplifier and the refresh take vcmi
   through 200 kohm and 2 pF. The sensing network stores vocm less that copy and compares it with the
   same copy, so its slow drift after a supply step does not reach the output.

Track and hold need different cmc
   Cause: the summing nodes sit about 80 mV lower in hold than in track (bottom-plate charge), so the
   tail's vsd is longer and gives 0.8 uA more per side at tt. The lag capacitor averages both phases,
   and the hold was left 1.6 mV low (cm_settle.sp, tt). Longer tails (1 um, 2 um) made it worse, and a
   separate lag capacitor per phase integrated the start-of-hold transient instead. Fix: a hold-only
   sink of 0.8 uA per side in the OTA, switched by p1b.

CMFB gates at mid-rail off at ss_cold
   Cause: at 1.08 V and -40 C an nmos or pmos gate at vocm has less than its threshold of drive, so the
   refresh capacitor never reached vocm within a hold and the top-plate gates, opening before the
   bottom ones, left their charge on it (Cr 4.7 mV from its target, cm_settle.sp, ss_cold). A refresh
   to vdd and 0.79 vdd, where pmos gates conduct, moved the plates by 0.54 V every period and left
   4.6 mV on the sensing capacitor, so it was not kept. Fix: the bottom plates are let go first at the
   end of both phases (the sensing switch on p1e, the refresh switch in series with a p1eb gate), so
   the top-plate gates can be wide (8 um and 16 um) without leaving charge, and Cr is 0.2 pF.

Charge from the bottom-plate switches
   Cause: with bottom-first switching the remaining error came from the two small bottom switches,
   2.3 to 4.8 mV across corners on the sensing capacitor (cm_settle.sp). Fix: dummy switches of
   0.33 um on the sensing node and on each refresh bottom plate, driven by the complementary phase. A
   half-size dummy overshot by 1.8 mV at every corner, and 0.33 um leaves -0.2 to +0.5 mV.

Loop bench tie on an actively driven cmc
   Cause: cmc is now the error amplifier's output, so a 1 Gohm tie could not hold it, and the tied
   operating point put the outputs at a rail (loop bench, tt). A tie on the floating sensing node alone
   left the common-mode loop open at dc. Fix: the sensing node is tied through 10 Mohm to a copy of
   the output common mode shifted as the transient left it, so .op closes the loop as the sensing
   capacitors do. The common-mode sweep starts at 1 Hz, where its sign is read, and the phase is
   wrapped into 0 to 360 deg, because the lag-lead takes the common-mode phase past -180 deg between
   10 kHz and 1 MHz while the loop gain is still high.

First-hold samples in the fft window
   Cause: the fft post script opens its window at the first sample from which the held common mode
   stays within 2 mV. With the common-mode loop now settled from the start, that is sample 0 at
   ss_hot, the first hold after the .ic start, which is 20 mV off and gives 56.2 dBc (fft bench, ss_hot,
   build/dev/amp/sig_fft_ss_hot). The same run gives 70.8 dBc from sample 1 or sample 20. Fix: the fft
   post script opens its window only after the 20 settling holds of the deck.

Slewing held up by a cut-off cascode
   Cause: with 40 uA in each cascode branch and 120 uA of tail, the whole tail in one fold node cut
   the nmos cascode off, the fold node rose by 0.2 V and the output slewed at about 70 mV/ns, so the
   step bench at ss_hot missed by 0.61 mV with a 16 mV overshoot at 7 ns. A 0.4 pF Miller capacitor
   made it 0.94 mV and took pm_dm at ff_hot to 57 deg, so it was not kept. Fix: 160 uA of tail,
   80 uA per cascode branch (the branch must carry at least half the tail), and 450 uA per output
   stage, so the pull-up outruns the 80 uA that the first stage puts into Cc. The step bench gives
   0.010 mV at ss_hot and 0.009 mV at tt.

Outputs crashing at the start of every transient deck
   Cause: .ic on the outputs with cmc left free still started the OTA from an operating point whose
   first stage sat at a rail, so the outputs fell to 40 mV within 0.1 ns and pulled the sensing node
   to -0.2 V (xssn at 1.40 V gate-source, step bench, tt). Fix: benches/lib/start.sp ties the sensing
   node to the output common mode less vocm plus the sensing level for the operating point only,
   through a switch that opens 10 ps into the transient, so .op closes the common-mode loop and every
   node starts where the loop holds it.

Sensing level shared with the summing nodes
   Cause: the filtered copy of vcmi still carried part of the 30 mV track-to-hold step (about 0.4 mV
   with 100 kohm and 1 pF, step bench at ff_hot +3.7 mV), and with 200 kohm and 2 pF it lagged a
   supply ramp by 70 mV, which the refresh stored as extra shift. Fix: the bias block gives the CMFB its
   own level, vcms, from a copy of the vcmi divider with 5 pF, which no bottom-plate switch touches
   and which follows a ramp as slowly as vocm.

Isolated wells of the CMFB switches forward biased at power-up
   Cause: during the supply ramp the refresh plates swing below the wells that carried the switches'
   bulks (sense and the sensing level), 0.43 V to 0.59 V forward (rampup, ss_hot and ss_cold). At
   0.31 V the body effect adds only 25 mV of threshold at ss_cold (gm/ID threshold table), so the
   switches sit on the substrate now and the isolated wells are gone.

Common mode slow to recover after power-up
   Cause: with Cr at 0.2 pF against 0.8 pF of sensing capacitance, a start-up upset of the sensing
   charge decays by only 20 % per period, and the held common mode was 23.5 mV from vdd/2 at 1.2 us
   (rampup, ss_cold). With the mid-rail gates at 8 um and 16 um (9.7 kohm at ss_cold), Cr of 0.4 pF is
   refreshed within a phase, so Cr is 0.4 pF and the lag capacitor 10 pF. rampup gives 15.0 mV (ss_hot)
   and 18.8 mV (ss_cold).

Phase margins short with the next stage's 1 pF on the outputs
   Cause: the loop bench loaded the outputs through the next stage's 8 um and 16 um sampling gate,
   which at ss_cold near mid-rail barely conducts and hid most of its 1 pF, and the compensation had
   been sized against that lighter load. With 1 pF of cap_cmim on each output pm_dm was 49.07 deg at
   ss_cold, and pm_cm 54.56, 54.01 and 53.33 deg with tt, ss and ff transistors at 1.32 V and -40 C,
   where no sign-off corner ran (loop bench, signoff sim of the working tree, extracted sampler).
   Above the Miller zero the loop gain grows with Rz rather than falling with Cc, so the crossing sits
   near the higher poles. The attempts below ran the loop bench at ss_cold and at the three cold
   1.32 V crossings and the step bench at ss_hot (and ss_cold from attempt 5 on), on copies of the
   working tree (run folders not kept).

   1. Miller capacitors of 0.6 and 0.65 pF, Rz 1.2 kohm: pm_dm 55.7 and 58.3 deg at ss_cold, pm_cm
      at least 61.8 and 65.5 deg cold at 1.32 V; with 0.65 pF the step bench's held common mode at
      ss_hot was 2.34 and 2.50 mV from vocm at the 10 ns read, outside its 2 mV window (1.72 and
      1.83 mV before). Not kept.
   2. Rz alone: 1.6 kohm lifted the crossing to 476 MHz and gave 31.0 deg at ss_cold; 1.0 and
      0.8 kohm gave 53.1 and 52.7 deg, with pm_cm down to 51.3 and 48.7 deg at ff, 1.32 V, -40 C.
      Not kept.
   3. Miller capacitors of 0.6, 0.65 and 0.7 pF with Rz 1 kohm: pm_dm 61.1, 64.7 and 68.1 deg at
      ss_cold, pm_cm at least 59.3, 62.7 and 65.9 deg cold at 1.32 V, but the held common mode at
      ss_hot was 2.40 mV (0.6 pF) and 2.58 mV (0.65 pF) at the read, and the fft bench at ss_cold
      fell from 68.06 to 64.85 dBc (0.65 pF). Not kept.
   4. 16 % more second-stage current (drivers 56 um, sources 256 um): the crossing rose with gm2 and
      pm_dm fell to 48.6 deg at ss_cold, 51.9 deg with 0.55 pF. Not kept.
   5. Rz and the lag-lead leg in silicided poly, whose +3100 ppm/K raises the loops' gain hot and
      lowers it cold against their transistors' gm: pm_dm 64.3 deg at ss_cold and pm_cm at least
      64.0 deg with 0.65 pF, pm_cm at least 61.6 deg cold at 1.32 V with 0.6 pF, but the step bench
      at ss_hot missed settling by 0.94 mV (0.6 pF) and 1.82 mV (0.65 pF), as the hot Rz of
      1.55 kohm put the zero below the closed-loop band and left a slow tail. Not kept.
   6. 0.6 pF and 1 kohm as in attempt 3, with the CMFB's lag-lead leg alone in silicided poly: every
      margin met (pm_dm 61.14 to 78.38 deg, pm_cm 60.34 to 71.15 deg at the sign-off corners and the
      twelve crossings) and the held common mode at ss_hot was 1.12 mV at the read, but at tt the
      step's tail was a fast settling with a slow doublet of 0.03 % of the step, where the model's fit
      band ends, and the model bench stopped with "settling tail is not exponential (log residual
      0.263)", so the model rows had no figure (margins and model from make signoff-all in the
      working tree, the held common mode from a copy). Not kept.

   Fix: Miller capacitors of 0.6 pF, Rz of 0.94 kohm in rppd, and the CMFB's 4 kohm lag-lead leg in
   silicided poly, which speeds the common-mode loop hot and slows it cold. With 0.94 kohm the tail
   at tt is one exponential of 0.62 ns after a small overshoot, and it fits at the other corners as
   well (the model's settling deck of that run, rerun with 0.94 kohm). In the sign-off run of commit c31b937 (make signoff-all in the working tree): pm_dm 61.76 to
   76.37 deg and pm_cm 59.12 to 69.04 deg over the four corners and the twelve crossings, the held
   common mode at most 1.09 mV (ss_hot) and 1.51 mV (ss_cold) from vocm at the step bench's read.
   The slower loop costs settling and distortion at the slow corners: settling 0.3965 mV at ss_cold
   (0.1431 mV in the run of 41bc0e2), SFDR 65.12 dBc at ss_cold and 72.97 dBc at ss_hot (68.06 and
   75.74 dBc), model_agreement 1.073 dB (0.599 dB). junction_fft is met there, 296.4 mV at ss_cold.

Attempts on the held common mode, two-stage design
--------------------------------------------------

The fft window and the step bench's check ask the held common mode to stay within 2 mV of vocm at
the 10 ns read. Figures are the last 20 reads of benches/blocks/cm_settle.sp (fft stimulus) and the
two reads of the step bench, each at the corner named.

1. Single lag capacitor, wide sensing switches, mid-rail refresh (build/dev/amp/cmsi_*): tt -1.4 to
   -2.2 mV, ss_hot -1.5 to -2.7 mV, ss_cold +0.7 to -2.4 mV, ff_hot +0.6 to +1.4 mV. The hold needs
   3.7 mV more on cmc than track at tt (the tail's current rises by 1 uA a side with the 70 to 80 mV
   lower summing nodes), and the lag capacitor averages both phases. Not kept.
2. One lag capacitor per phase, switched by p1 and p2 (cmsj_*): tt -1.4 to -2.0 mV, ss_hot -0.7 to
   -1.9 mV, ss_cold -0.8 to -2.2 mV, ff_hot +2.4 to +3.5 mV. The hold capacitor integrates the
   start-of-hold transient as well, and the switch in series with the 4 kohm leg lowered pm_cm at
   ss_cold to 53.5 deg in the OTA loop deck. Not kept.
3. Bottom-plate-first switching of the CMFB (p1e, p1eb), 0.2 pF refresh, 0.25 um dummies, a 0.5 um
   hold-only sink per side and 450 uA output stages (the design as it stands): cm_settle reads at
   ss_cold -1.3 to -1.6 mV and at ff_hot +0.4 to +2.0 mV with a 0.6 um hold sink; step bench reads
   at tt -0.5 and -1.3 mV, at ss_hot +2.4 and +1.8 mV with a 0.6 um hold sink. The remaining spread
   is set by the start-of-hold transient at ss_hot, where the common-mode loop crosses at 70 MHz,
   against 180 MHz at ss_cold.

Power-up
--------

Sensing switch over its gate-source limit at power-up
   Cause: until the amplifier's input pair conducts (near 0.95 V of supply at ss_hot), the outputs sit
   at the supply and the sensing node far above vcms, so the error amplifier holds cmc and the lag
   capacitor at ground for several hundred nanoseconds. When the pair wakes, cmc can rise only as fast
   as the error amplifier charges the 10 pF lag capacitor, the outputs fall to 0.04 V in the next hold,
   and the refresh capacitor, which holds vocm less vcms, takes the bottom plate of xssn to -0.15 V at
   the start of the next track. xssn saw 1.156 V from gate to source at 928.6 ns against 1.11 V
   (rampup, ss_hot, stress_rampup -45.9 mV, build/dev/amp/final2/rampup_ss_hot). Fix: a start-up clamp
   in the CMFB. An inverter pair on the sensing node trips near half the supply and turns on an nmos
   from erd, which takes half the error amplifier's current past the mirror, so the lag capacitor is
   charged to just below erd before the pair wakes. Because cmc then stays below erd, the outputs are
   pulled down and the clamp lets go once sense falls. In normal operation sense sits near 0.29 vdd and
   the clamp is off.

   1. A 2 um clamp from erd to cmc (build/dev/cmfbramp/a1_rampup_ss_hot and a1_rampup_ss_cold): the
      lowest output during the ramp rose from 0.04 V to 0.20 V at ss_hot, and the CMFB's own least
      margin was 16.3 mV (ss_hot) and 12.7 mV (ss_cold). stress_rampup is 10.26 mV at ss_hot and
      2.44 mV at ss_cold, where the worst device is now in the next stage's clock generator of the
      bench. At ss_cold the clamp held cmc only at the supply less 0.7 V, and the outputs still fell to
      0.02 V at 900 ns, with the bottom plate at -0.086 V while the supply was 0.97 V. Not kept.
   2. An 8 um clamp to cmc (a2_rampup_*): cmc follows the supply less 0.57 V at ss_cold, and
      stress_rampup is 10.25 mV (ss_hot), 2.70 mV (ss_cold) and 8.55 mV (tt). At ff_hot it fell from
      12.62 mV to 10.19 mV, because the clock kicks on sense reached the first inverter's output
      through its 1 um by 0.5 um pmos and took it 20 mV above the supply (xwakepn, 1.340 V drain to
      source). Not kept.
   3. As 2, with a 0.5 um by 0.13 um pmos in the first inverter and 13 fF from its output to vdd
      (f_*): stress_rampup 8.63 mV (tt), 2.41 mV (ss_cold), 10.26 mV (ss_hot), 12.65 mV (ff_hot), with
      the worst device outside the CMFB at every corner. The CMFB's own least margin is 27.1, 14.8,
      22.1 and 27.0 mV, at ss_cold set by xsop in steady state. pm_cm in the loop bench fell by 0.7 to
      1.4 deg to 63.78 (tt), 71.71 (ss_cold), 68.00 (ss_hot) and 59.54 deg (ff_hot), below the 60 deg
      target at ff_hot, because the clamp's 8 um of junction and overlap sit on cmc. Not kept.
   4. A 4 um clamp with its inner strip on cmc (a4_loop_ff_hot): pm_cm 59.90 deg at ff_hot, still
      below the target. Not kept.
   5. The 4 um clamp from erd to the lag node instead of cmc (a5_*), the design as it stands. In clamp
      mode cmc sits 0.16 V below lag (40 uA through the 4 kohm leg), which keeps the outputs pulled
      down, and the 10 pF on lag hides the clamp from the loop. At ss_cold the lag capacitor reaches
      0.37 V before the pair wakes, against 0.25 V to 0.30 V with the clamp on cmc, and the bottom
      plates no longer go below ground (lowest 0.002 V at ss_cold, 0.149 V at ss_hot).
      stress_rampup is 8.63 mV (tt), 2.70 mV (ss_cold), 10.26 mV (ss_hot) and 12.67 mV (ff_hot), set
      at every corner by the clock generators (the next stage's at tt, ss_cold and ss_hot, the
      block's own at ff_hot). The CMFB's own least margin is 27.0, 14.8, 22.1 and 29.2 mV. pm_cm is
      60.18 deg at ff_hot, power at tt 2.445 mW (fft), and the step bench's held common mode moves
      by less than 0.04 mV at every corner.

   The a5_* runs, and every f_* run after f_rampup_tt, were made with the working tree's sampler,
   whose xsensep in the bootstrapped switch is 0.2 um long instead of the committed 0.13 um (sampler
   netlist 742df22a against 0344bea7). junction_rampup at ss_cold reads 296.8 mV on that netlist and
   361.6 mV on the committed one.

Common mode latched at the supply after power-up with zero input
   Cause: once the outputs reach the supply during the ramp, every hold takes xp and xn to the
   supply, and Cs lifts the summing nodes to about 0.71 V at ss_cold, past the range of the input
   pair, whose tail then sits at the supply. The fold sinks (140 uA a side) outweigh the loads
   (80 uA), so the first stage falls to 0.06 V and the second stage holds the outputs at the supply.
   The CMFB senses the error, but with the start-up clamp on, cmc sits 0.16 V below the lag
   capacitor, near 0.22 V, and its shares free only 20 uA a side. A track raised the first stage
   from 0.1 V to only 0.4 V before the next hold lifted the summing nodes again. With zero
   differential input (rampup_zero at ss_cold, commit 3efa27e) both outputs stayed at the supply to
   the end of the run, every held sample read 0 V with the common mode 540 mV above vdd/2, and xsop
   saw -1.1997 V from gate to source (stress -89.7 mV). At ss_hot the outputs left the supply late
   in the ramp and xflipnp saw -1.1292 V from gate to drain (-19.2 mV). The rampup bench did not
   show it, because its sine and its 0.4 V input break the latch. Fix: a comparator in the CMFB, a
   PMOS pair whose sensing side is eight times its vcms side, raises cmhigh while sense sits more
   than 113 mV (ss_cold) to 162 mV (ff_hot) above vcms (a DC sweep of its devices alone at each
   corner, outside the benches), and cmhigh switches two 120 uA lift sources from vbp into the OTA's
   fold nodes during track.

   1. Lift in both phases (build/dev/rz1 and build/dev/ru1, signoff sim at every corner): rampup_zero
      started at every corner, but at ss_cold the lift brought the outputs down in a hold late in
      the ramp, near 0.86 V of supply. At that supply the comparator let go only as sense fell
      through vcms, and sense still held about 170 mV of charge from the ramp, so the lift stayed on
      until the common mode was 181 mV below vocm and the outputs went on down to 0.1 V. The
      summing nodes fell to -0.37 V, and the largest forward bias, on a bottom-plate
      switch, rose to 375.3 mV in rampup_zero and to 378.8 mV in rampup (from 296.8 mV). The step
      bench gave the README's settling within 0.001 mV at every corner. Not kept.
   2. Lift in track only, so that an overshoot never reaches the summing nodes through Cs, run at
      ss_cold in copies of the tree with a 120 uA lift (the design as it stands), a 60 uA lift, and
      a 120 uA lift with a 32 to 1 pair: junction_rampup 296.0, 296.1 and 296.0 mV, rampup_zero
      282.6, 282.7 and 282.6 mV, set in each case by the sampler at the first hold of the ramp. The
      outputs leave the supply near 0.96 V of supply, and the summing nodes fall no lower than
      -0.13 V in rampup_zero and -0.16 V in rampup. The 120 uA lift keeps twice the 60 uA by which the sinks outweigh the loads.

   With the kept version the same ramp also starts at ss_cold with 1 pF of cap_cmim per side on the
   outputs, with 10 mV and 100 mV of differential input and with a 3 us ramp (whose first hold, at
   0.51 V of supply, forward biases a sampler junction by 303.9 mV), and at ss with bcs passives. A
   20 ns ramp starts at every corner but misses the stress limit by 71 mV to 177 mV. A clock parked
   in track or in hold from the DC operating point and then started recovers: 1.3 us after the start
   the common mode is within 3.7 mV of vdd/2 at ss_cold and at ss with bcs passives, while 200 ns
   after it it is still 19 mV to 80 mV off at tt, ss_hot and ff_hot, and every parked run misses the
   stress limit as the clock starts, on CMFB devices or a flip-around switch. These extra runs used
   scratch decks outside the project's benches.

Overstress when the clock starts after power-up or after a long stop
   Cause: the CMFB's sensing node has no dc path but leakage. In the operating point of a clock
   stopped in either phase it sits at 0.05 V (ss_cold) to 0.16 V (tt), the error amplifier reads a
   low common mode, and both outputs rest at the supply. With the clock held in hold through the
   supply ramp the outputs latch at the supply as in the entry above, and the lift sources, which
   act in track only, never come on. In each case the first phase edges after the clock starts kick
   the outputs and the plates tied to them past the supply, or take sense and the refresh bottom
   plates 0.3 V below ground (clockstart_ramp, clockstart_hold and clockstart_track at the four
   corners on the circuit of commit 4e77f6d, build/dev/base_*: stress -53.6 to -145.6 mV, -72.7 to
   -108.5 mV and -159.4 to -298.0 mV; xcmfb.xovn, xcmfb.xsop, xhold.xflipnp, xcmfb.xsben, xcmfb.xwakepp
   and xmain of the sampler among the devices over the limit). Fix for a stopped clock: a resistive
   copy of the output common mode, cmd, scaled by the ratio of vcms to vocm, and a 1 Mohm bleed from
   sense to cmd, so the operating point of a stopped clock is the settled loop. Fix for a clock held
   in hold through power-up (attempt 10): steering devices on the OTA's tail, which keep the fold
   nodes fed once the summing nodes leave the input pair's range, so the common-mode loop brings
   the outputs to vocm before the clock starts.

   The attempts were made with signoff sim in copies of the tree (not kept) and in build/dev, and
   three of them in sign-off runs.

   1. The bleed alone, of rppd: clockstart_hold and clockstart_track met at every corner, least
      margin 2.35 mV. Kept, with the lower divider of attempt 3 and the rhigh bleed of attempt 7.
   2. The bleed, the detector on cmd and the lift in both phases, with 290 kohm and 200 kohm in the
      divider: clockstart_ramp met at every corner, but rampup at ss_cold forward biased a
      bottom-plate switch by 361.1 mV. The divider's own capacitance made cmd lag by about 10 ns, the
      lift let go late in a hold of the ramp, and the outputs and, through Cs, the summing nodes fell
      to -0.36 V. Not kept.
   3. As 2 with the divider four and eight times lower: rampup at ss_cold 338.1 and 294.7 mV, but
      with the lower one rampup_zero at ss_cold reached 326.9 mV, and the step bench held the common
      mode 2.04 to 2.23 mV from vocm at ss_hot and ff_hot. The divider's ratio, 0.5805 with its
      contact heads, was 0.46 % below that of the vcms divider; a 48.5 um bottom resistor matches
      it, but moved those figures by less than 0.2 mV, and attempt 7 found the cause. Not kept.
   4. The lift in hold only after a slow stall timer (0.1 uA into 0.1 pF, reset by every track),
      through three series switches: rampup and rampup_zero were back to 294.6 and 282.7 mV at
      ss_cold, but clockstart_ramp missed at ss_cold, ss_hot and tt, because the lift came in only
      after the summing nodes had risen beyond the input pair's reach, and the outputs cycled
      between the supply and 0.45 V. Not kept.
   5. A timer eight times faster, and cmhigh driven by two inverters: clockstart_ramp missed by
      138.3 mV at ff_hot on the floating node between the lift switches, kicked to 1.49 V at the
      first track. Not kept.
   6. One switch per side on a driven gate, lift = cmhigh and (p1 or stall), from two-input gates:
      the nodes inside the pmos stacks floated above the supply while an input that switches every
      period kicked them, -61.1 mV in rampup_zero at ss_cold and -51.5 mV in clockstart_hold at tt.
      Not kept.
   7. As 6 with the clock-rate inputs next to the gate outputs and capacitors on the stack nodes:
      the three clock-start benches met where they were run (clockstart_ramp 2.39 to 13.09 mV at
      the four corners), but in the sign-off run of commit 424e5e8 the step bench held the common
      mode +2.07 mV (ss_hot) and +2.06 mV (ff_hot) from vocm, outside the 2 mV window, and the
      operating points of clockstart_hold and clockstart_track at ss_cold did not converge. The
      common-mode shift came from the 1.9 mm rppd bleed's own capacitance on sense, 43 fF: a
      5 Mohm rppd bleed moved it to +3.2 and +5.1 mV, and a 1 Mohm rhigh bleed brought it back to
      within 0.2 mV of the sign-off run of commit e779293. The operating points converged once the
      logic gates were taken out of the lift path. Not kept, but for the rhigh bleed.
   8. The lift switched by a cmhigh switch next to the source and, in parallel next to the fold
      node, a p1 switch and a stall switch: clockstart_ramp 2.44 to 12.86 mV, clockstart_hold 2.41
      to 12.86 mV and clockstart_track 2.68 to 12.87 mV at the four corners, rampup_zero 2.38 mV and
      rampup 2.70 mV at ss_cold, and the step bench's common mode -1.01 to +1.58 mV from vocm. In
      the sign-off run of commit 4a364af the model bench failed: the operating points of the hold
      noise deck at tt and of the track noise deck at ss_cold did not converge. In those decks .op
      holds a stopped clock, and the comparator, reading cmd, which the resistors tie to the
      outputs, with the lift enabled by p1 or the stall timer, closes a loop at dc that ngspice did
      not solve; nodesets on the comparator let it converge at tt, but the tie search's ops then
      jumped between +36 mV and -46 mV of summing-node error. Not kept.
   9. As 8 without the stall switches: the hold noise deck converged at tt and gave the noise of
      the run of e779293, but the track noise deck still failed at ss_cold. Not kept.
   10. Steering in the OTA instead of logic (commit 16c06c8). Pmos devices beside the input pair,
       their gates at steer, a 0.37 vdd divider, take the tail current into the fold nodes when the
       summing nodes rise above steer. In hold through the ramp at ss_cold the summing nodes stayed
       at 0.38 to 0.41 V instead of 0.96 V, and the outputs reached vocm before the clock started.
       At half the pair's size (four devices a side), clockstart_ramp gave +8.66 mV (tt), +10.26 (ss_hot),
       +12.98 (ff_hot) and -31.4 mV at ss_cold, where the comparator's trip late in the ramp
       kicked cmhigh above the supply through xovn (1.141 V drain to source). 45 fF on cmhigh
       cured that, and then xlifttrackp saw 1.1145 V (-4.5 mV), because the fall of cmhigh had
       left the node between the lift switches at -0.03 V until p1 rose; 23 fF on each such node
       gave +2.65 mV. That version moved the model bench's transistor fft at tt to 101.84 dBc
       against the model's 99.60 dBc, 2.24 dB apart, against the specification's 1.5 dB. The
       variants, each run at tt in the model bench and at ss_cold in clockstart_ramp: steer at
       0.40 vdd, 2.11 dB and -4.6 mV (cmhigh kicked again); a quarter of the pair on the fold
       nodes, 1.70 dB and -3.9 mV; half the size with its drains on the first-stage outputs,
       1.54 dB and +2.37 mV; a quarter on the first-stage outputs, -5.6 mV (its model run was
       stopped when the disk filled); a quarter on the fold nodes with 85 fF on cmhigh, 1.36 dB and
       +2.39 mV, the version kept. Across these variants the transistors' fft at tt moved between
       101.08 and 101.86 dBc while the model stayed within 99.54 to 99.88 dBc, so the agreement row
       carries about 0.4 dB of spread from details of the settling that the model's single time
       constant does not follow. In the sign-off run of commit 35dbfbe clockstart_ramp is met at
       every corner (+8.66 mV at tt, +2.39 at ss_cold, +10.30 at ss_hot, +12.98 at ff_hot, each set
       by a clock generator), and model_agreement is 1.358 dB.

   With the bleed, the planted Miller fault (0.7 pF) leaves a residual of 1.046 uV rms in the model
   bench's transfer block at tt, over the bench's 1 uV bar, so the bench stops with that error and
   the fault is no longer caught by model_agreement (sign-off run of commit 41bc0e2, listed as open).

   Not covered either: a scratch deck (not kept) that removes ibias for 300 ns with the clock
   running and the supply up misses the stress limit by 308.7 mV at tt and 270.7 mV at ss_cold on
   xcmfb.xssn, 50 ns after the bias goes, with the summing nodes forward biasing xhold.xbottomp by
   369 to 377 mV. It ran on the circuit of attempt 8.

   Not covered either: the same clock held high (track) until 2 us instead of low met the stress
   limit at tt (+8.55 mV) and ss_cold (+2.36 mV) on commit 16c06c8, but forward biased a source
   junction of the sampler by 484.2 mV (tt, x89 at 705.6 ns) and 641.1 mV (ss_cold, x39 at
   1023.5 ns), against the project's 300 mV. The datasheet asks for a clock that runs or is held
   low while the supply rises. The run used a copy of the clockstart_ramp deck with the clock's
   levels swapped, not kept, and its cause was not analysed.

Attempts on the junction at power-up
------------------------------------

The variant runs below used copies of every schematic and of the extracted sampler taken at 11:26
UTC on commit d789fe8 (build/dev/swramp/frozen), with one change each to the switch schematic and
the matching device of the extracted netlist (build/dev/swramp/var). Rampup figures are the worst
junction over the sampler's own devices (build/dev/swramp/own.py), and crossing figures come from
the sampler deck at ss_bcs on the variant schematic (build/dev/swramp/cross.py). Run folders are
under build/dev/swramp/runs and build/dev/swramp/crossings.

Bottom plate lifted by the top plate at the first power-up hold
   Cause: the rampup rows at tt (339.1 mV, extracted x0, a finger of xmain in the p-side switch)
   and at ss_cold (361.6 mV, x19, a finger of xmain in the n-side switch) are the p-well of xmain
   against its input at the first hold that the clock generator gives, with peaks at 0.41 V (tt)
   and 0.55 V (ss_cold) of supply. Before that hold the divider keeps both plates of the uncharged Cb near
   vdd/2 while the input swings 0.25 V below vdd/2. As the gate falls, xcharge lifts the top plate
   towards vdd and Cb carries the bottom plate up with it, by 0.14 V at tt and 0.21 V at ss_cold,
   until holdfast turns xgroundearly on. The 20 fF xholdfastcap added for the ss_bcs crossing
   slows holdfast, so xgroundearly comes on too late. Without it the tt figure is 317.7 mV
   (build/dev/swramp/runs/t3_rampup_tt). The same hold also leaves xcharge's source junction at
   295 mV at ss_cold just before the gate falls (top plate 0.29 V below vdd), which no change to
   the holdfast path moves.

Attempt 1, a longer xsensep
   xsensep at L 0.5 um or at 4 um by 1 um has a lower threshold than xcharge, so holdfast rises
   first. At ss_cold the sampler's junction fell to 304.6 and 296.3 mV, but the larger channel
   kicked holdfast above vdd at track start, so xgroundearly was 1.4 mV and -54.1 mV from the
   stress limit (runs sp05_rampup_ss_cold, sp1_rampup_ss_cold). Not kept.

Attempt 2, a wider xgroundearly
   At 8 um its gate loads holdfast as much as it adds sink current, and the ss_cold figure moved
   from 361.6 to 358.2 mV (runs ge8_rampup_ss_cold). With xsensep at L 0.3 um as well, tt gave
   335.2 mV (runs t2_rampup_tt). Not kept.

Attempt 3, a stiffer divider
   xbleedhigh and xbleedlow at 100 kohm gave 346.4 mV at ss_cold (runs bl100_rampup_ss_cold),
   at twice the divider current. Not kept.

Attempt 4, xsensep at L 0.2 um (kept)
   L 0.3 um gave 296.0 mV at ss_cold but left xsensep 1.4 mV of stress margin at the ss_bcs crossing
   (crossings/sp03), and 25 fF on holdfast with it gave 299.1 mV (runs sp03c4_rampup_ss_cold). L 0.2 um
   gives 296.2 mV at ss_cold and keeps the crossing at its 4.43 mV margin, set by xfollow as before
   (runs sp02_rampup_ss_cold, crossings/sp02). The tt figure does not move (339.2 mV with L 0.3 um,
   runs sp03_rampup_tt), because at 0.41 V of supply holdfast stays below the threshold of
   xgroundearly whatever xsensep does.

Attempt 5, a smaller holdfast capacitor with another xsensen
   A narrower xsensen couples less of the fall of guard onto holdfast but holds it more weakly. With
   xsensen at 0.5 um and xsensep at L 0.3 um the crossing missed by 3.8 mV with 10 fF and by 22.0 mV
   with no capacitor, and xsensen at 0.5 um alone with no capacitor missed by 11.6 mV. A 2 um xsensen
   with 20 fF missed by 3.5 mV (crossings/k1, k2, k3, sp03sn2). With 10 fF, a 2 um xsensen and
   xsensep at L 0.3 um the tt figure was still 334.1 mV (runs t1_rampup_tt). Not kept.

Attempt 6, a resistor from vdd to the top plate
   A 1 Mohm rppd from vdd to top, with xsensep at L 0.2 um, charges Cb while the supply ramps, so
   the top plate has less to rise at the first hold. The sampler's junction fell to 319.7 mV (tt)
   and 264.0 mV (ss_cold), but the resistor drains the boosted top plate in track, and at the ss_bcs
   crossing xcharge missed its stress limit by 35.9 mV (runs pre_rampup_tt, pre_rampup_ss_cold,
   crossings/pre). Not kept.

Kept version, on the working tree at 11:48 UTC (which held an uncommitted start-up clamp in
spice/cmfb.sp), with the layout redrawn and extracted (build/dev/swramp/final):

=========  ===============  ===============  ===================
corner     junction_rampup  stress_rampup    step junction
=========  ===============  ===============  ===================
tt         339.2 mV         8.62 mV          246.6 mV
ss_cold    296.8 mV         2.67 mV          232.0 mV
ss_hot     267.3 mV         10.27 mV         193.6 mV
ff_hot     218.5 mV         12.65 mV         219.0 mV
=========  ===============  ===============  ===================

The core bench of signoff/sampler.toml gives 246.6 mV (tt) and 232.0 mV (ss_cold) of junction bias
at the first hold, with 8.63 and 2.62 mV of stress margin. The sampler deck at the ss_bcs crossing
passes with 4.43 mV of stress margin. Step figures are from the nominal run of each corner; the
mismatch samples were not run.

The tt figure stays at 339.2 mV, so junction_rampup remains missed at tt. It is set by the input's
low peak (-47 mV) at the first hold at 0.41 V of supply, against a bottom plate that the divider
holds at vdd/2. No sizing of the holdfast path tried here closes it while the ss_bcs crossing keeps
its margin. Note that the rampup bench keeps its 0.25 V amplitude while the supply ramps, so at that
instant it drives the input below ground, which a driver on the same supply could not do. The bench
was left as it is.

Held common mode under mismatch
-------------------------------

The step bench on 30 mismatch samples at tt (settling_mismatch) gives a figure in 14 samples (0.004
mV to 0.014 mV) and none in 16, because the held common mode at the 10 ns read spreads from -7.3 mV
to +4.4 mV against the 2 mV window (build/dev/amp/final2/step_tt_mismatch). The CMFB error
amplifier's pair (20 um by 0.2 um per side), the two sensing capacitors and the small bottom-plate
switches and their dummies each add an offset that the loop does not divide. A pair four times
larger and dummies drawn beside their switches are the next step; neither is made.

Real-number model and its block simulations
-------------------------------------------

The entries below come from the model bench (signoff sim of the model bench at one corner) and from
its block decks run alone with the extracted sampler, on the working tree of the commits that carry
the model (60e9cca to 70a7fe4).

Model settled by the read while the circuit was not
   Cause: the output settles in two parts, a fast one with an overshoot near 6 ns and a slow doublet
   of about 1.5 ns that still leaves 5.7 uV of a full-scale step at the 10 ns read (step, tt). The
   first fit took the settling time constant from the early tail (0.2 % to 0.03 % of the step,
   0.596 ns), so the model's output had settled to 0.1 uV by the read and the part of the third
   harmonic that the slewing step leaves there was missing. The model gave 104.05 dBc against the
   transistors' 102.10 dBc, 1.955 dB apart (model bench, tt). Fix: settle_tau_s is the time constant
   with which the model's full-scale step leaves the circuit's own error at the read (0.769 ns at
   tt), and the early tail only places the end of slewing. The model then gave 102.35 dBc, 0.253 dB
   from the transistors, and 5.77 uV of step error against 5.73 uV (model bench, tt).

Plain polynomial through the staircase of levels
   Cause: the held value carries about -90 ppm of the previous sample, which a scrambled order of
   levels turns into 12 uV to 16 uV of scatter (transfer, tt). Fix: a term in the previous level
   beside the polynomial, and 24 levels, which left 0.34 uV rms.

Third harmonic of the sine above that of the staircase
   Cause: with the extracted sampler the settled output of the 8.125 MHz sine holds 3.40 uV of third
   harmonic, while a staircase of the same sampled values, constant in each track, holds 2.29 uV
   (fft and staircase trials, tt). The excess lies in the track phase. A ramp in a stretched track
   showed no dependence of the track time constant on the slope (two ramp rates, 0.03 %), and a start
   of each hold from a share of the previous sample fitted to a share near zero. Fix: none in the
   model beyond its level-dependent track lag. With the time constant at the read the agreement at
   tt is 0.253 dB, and the comparison at the other corners is in the datasheet.

Transfer staircase outside the common-mode window at ss_cold
   Cause: at ss_cold each level change moves the output common mode, which wanders by up to 2.4 mV
   from vocm across the staircase, so the fit refused the whole run (model bench, ss_cold). Twenty
   plain periods in place of twelve did not change it. Fix: as in the step bench, a hold whose common
   mode is more than 2 mV off vocm at its read gives no point; 20 of 24 holds remain at ss_cold.

Held values still moving at the end of the hold at ss_cold
   Cause: at ss_cold the output has not settled 12 ns into the hold, and the held values scatter by
   100 uV rms around the polynomial (transfer, ss_cold). Fix: away from tt, where only the SNDR of the
   model is judged, the fit accepts a residual of a quarter of a 10-bit LSB of the 1 V range
   (244 uV). At tt it stays at 1 uV.

False operating point in the track noise deck
   Cause: the start-up tie of the operating point follows vcms through 1 kohm, and .op after the
   transient found a state with the sensing node, the refresh plates and vcms near -0.9 V, held there
   through forward-biased junctions, with the output common mode 587 mV low (noise_track, tt). Fix:
   the start-up tie is opened for .op, and the refresh middle nodes are tied through 1 Mohm.

Track time constant depending on the step direction
   Cause: the boosted gate lags a rising input and leads a falling one, so a rising step settles more
   slowly than a falling one at either side, by 1.5 % at tt and 9.4 % at ss_hot (track). Fix: each
   level is stepped once up and once down, and the parabola is judged on the mean of each pair. The
   step moved to 7.5 ns into track, because p1 rises 2.8 ns after clk at ss_hot.

Hold noise deck missing its state at ss_hot
   Cause: the summing nodes were read 10 ns into a hold that was still settling, so .op found no DC
   state near them and fell back to a transient operating point, with the summing nodes 336 mV off
   (noise_hold, ss_hot). Fix: the clock stops low after twelve periods and the nodes are read after
   100 ns of hold, as in the loop bench.

Hold operating point lost when .op falls back to a transient
   Cause: in hold the OTA is open at DC (the flip-around capacitors are open), and the summing nodes
   were tied to fixed voltages through 1 Gohm, so .op had to find a differential input that keeps the
   output off the rails. At some ties the gmin and source stepping of .op failed and ngspice fell back
   to its transient operating point, which ends 10 us in, far from DC with 1 Gohm ties, and which also
   takes vstartgate at its transient start value, closing the start tie. The summing nodes then came
   out 99 mV to 114 mV off, and the plain secant steps of the tie search, which also divided by the
   few microvolts of rounding noise near the answer, carried such a state into the result. On the
   project's CI run of commit 7a0f9b7 the hold noise deck at ss_hot ended with a summing node 48.553
   mV off and the model bench stopped; in the sign-off run of 70a7fe4 here it had ended 3 uV off. The
   fall-back was seen here in that deck at ss_hot with reltol lowered to 5e-5, which ended 2.06 mV off
   with the new search below and the old fixed ties. Fix: in the hold noise deck and the loop bench
   each summing-node tie follows half the differential output, shifted by the DC source that the
   search sets, so that the ties close the differential loop at DC while their common mode stays
   fixed; and in those two decks and the track noise deck the search keeps a tie within 10 uV,
   measures a slope only over a step of more than 100 uV and between 0.01 and 4, and ends on the ties
   with the least miss. Trial runs of the hold noise deck on the extracted sampler of the 70a7fe4
   sign-off run then ended within 3.5 uV at every corner and at ss_hot with reltol 5e-5, with no
   transient fall-back and the noise within 0.02 % of before (441.865 uV at ss_hot). The loop bench
   gave pm_dm and pm_cm within 0.01 deg of the README's figures at every corner (signoff sim of the
   loop bench, one run folder each); the differential loop's phase at 10 kHz moved by 0.9 deg, the 1
   Gohm ties against the capacitors.

Model noise drawn near the middle for every small seed
   Cause: the first draw of the model's ``$random`` from a small seed lies near 0.5 whatever the
   seed, so the first Gaussian of every run sat near the same value and the model's SNDR at
   19.0625 MHz, 128 points, came out 1.5 dB from its expected figure (model test, seed 1). Fix: the
   first draw is dropped. Seed 1 now lands 0.86 dB high, inside the 1 dB that the scatter of a
   128-point record allows.

Agreement figure moving with the order of the extracted netlist
   Cause: Magic writes the sampler's capacitors in a different order, with their nodes swapped, on
   every extraction, and ngspice's transistor fft at tt, whose largest spur is a third harmonic near
   101 dBc, moved by 0.4 dB with that order. The same commit gave model_agreement 1.073 dB in its
   sign-off run here, 1.452 dB in one run of .ci/run and 1.506 dB in another, over the
   specification's 1.5 dB, so CI failed (commit 791ea51). Fix: the project's extraction writes its
   devices in the order of their numbers and its capacitors sorted by their nodes, so two extractions
   of one layout give the same file; the model bench then gave 1.157 dB (signoff sim of the model
   bench at tt, working tree), as did the sign-off run of commit 44992b4. The spread of the three earlier runs stays the measure of how far that
   figure can be trusted.

Settling fit refusing a step that does not slew
   Cause: with the Miller capacitors at 0.7 pF the output barely slews, and the fit stopped with
   "step response slews only to 30 % of its target" (model bench, tt, planted-fault trial). Fix: a
   step that does not slew takes its steepest slope as the slew rate, so the model can still be
   compared with the transistors.

Bench helper built without the sampler's switches
   Cause: tools/benchrun included one schematic file for each cell, so once the sampler replaced the
   bootswitch as a cell, every deck stopped with "unknown subckt bootswitch" (transfer trial, tt).
   Fix: the script takes the files of each cell from its [[cell]] schematic key. It simulates the
   schematic sampler, while signoff and the model bench simulate the extracted one.

Attempts on a planted fault that the model misses
   Each candidate below was applied to a copy and run through the model bench at tt. Bottom-plate
   switches on p1 in place of p1e: the transistors fell to 98.00 dBc, and the model run alone on the
   parameters that the bench had fitted followed within 0.07 dB. The bench itself stopped on a
   transfer residual of 1.09 uV against its 1 uV limit, too narrow a margin to rely on. pmos output reset ten times too narrow: caught nowhere, 0.66 dB.
   Miller zero resistors ten times too long, and one tail unit left out: the output common mode left
   its window by 146 mV and 562 mV, so the circuit no longer works and the transistor fft gave no
   figure. Miller capacitors at 1 pF: the step did not settle below 0.03 % of its target within the
   hold. Miller capacitors at 0.7 pF: the transistors fell to 82.99 dBc and the model to 93.82 dBc,
   10.825 dB apart. That slip is the planted model fault.
