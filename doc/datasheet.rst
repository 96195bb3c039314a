mestrack datasheet
==================

mestrack is a differential track-and-hold for the front end of a 10-bit, 40 MS/s pipelined ADC in
IHP SG13G2, built from sg13_lv devices only. Each input is sampled on 1 pF of cap_cmim through a
constant-Vgs bootstrapped switch, with the sampling instant set by an early bottom-plate switch. A
fully differential two-stage OTA (PMOS-input folded cascode, common-source second stage, Miller
compensation) holds the sample by flipping the same capacitors around itself, so the held output
does not depend on a capacitor ratio. A switched-capacitor CMFB sets the output common mode. The IP
runs from 1.08 V to 1.32 V and from -40 C to 125 C without trim.

Block diagram
-------------

::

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

.. list-table:: Blocks
   :header-rows: 1
   :widths: 15 85

   * - Block
     - Contents
   * - clkgen
     - Static CMOS non-overlap generator of p1, p2 and the early phase p1e, with their complements.
   * - sampler
     - The drawn core: two bootstrapped switches, each with its bootstrap capacitor Cb and a series
       protection device on the gate discharge path, and the common-centroid Cs array of both sides.
   * - holdsw
     - Bottom-plate switches to vcmi, flip-around switches from the plates to the outputs and the
       output reset switch.
   * - ota
     - Two-stage fully differential amplifier. Its first-stage outputs are shorted during p1.
       Steering devices beside the input pair carry the tail current into the fold nodes while the
       summing nodes sit above 0.37 vdd, so a hold that lifts them past the pair's range leaves the
       common-mode loop in control, and two lift sources on the fold nodes, switched by cmhigh during
       track, bring the outputs down when they have reached the supply.
   * - cmfb
     - Switched-capacitor sensing with a level shift to vcmi, a PMOS-input error amplifier of
       finite gain, a 1 Mohm bleed that holds the sensing node at a resistive copy of the output
       common mode, so a stopped clock leaves the loop settled, and a comparator that raises cmhigh
       while the output common mode lies more than about 0.1 V above vocm.
   * - bias
     - Mirrors of ibias, and the vcmi and vocm dividers of kit resistors, decoupled by cap_cmim.

The boosted-gate devices of each switch sit in isolated p-wells (nBuLay under an n-well ring) with
their bulk tied to their source. This keeps the gate-bulk voltage within the limit at the instant
the channel vanishes.

Pins
----

The subcircuit is ``mestrack`` with its pins in the order below.

.. list-table:: Pins
   :header-rows: 1
   :widths: 10 14 30 46

   * - Pin
     - Direction
     - Level
     - Condition
   * - vdd
     - supply
     - 1.08 V to 1.32 V
     - Supply of every block. It also sets the stress limit of every device, vdd plus 30 mV (see Oxide stress and junction bias).
   * - vss
     - ground
     - 0 V
     - Ground of every block.
   * - clk
     - input
     - 0 V to vdd
     - 40 MHz, 50 % duty, 100 ps edges (10 % to 90 %), driven through 100 ohm. High is track. While
       vdd rises it must run or be held low.
   * - ibias
     - input, current
     - set by the bias block's NMOS reference
     - 20 uA into the pin from a current source with 1 Mohm in parallel. It must flow from the start
       of the supply ramp and whenever vdd is present. The IP has no power-down, and interrupting
       ibias with the supply on fails the stress row.
   * - inp, inn
     - analog input
     - common mode vdd/2, 1.0 Vpp differential
     - Driven from 50 ohm per side (100 ohm differential). The source is connected to Cs during track only.
   * - outp, outn
     - analog output
     - common mode vocm (vdd/2), 1.0 Vpp differential in hold
     - Loaded by the next stage, 1 pF per side, connected from the start of hold (by the time p2
       rises) and let go before clk rises. A next stage that connects later in the hold with the
       charge of its previous sample, such as a copy of this IP clocked in anti-phase, fails the
       settling row at the slow corners. The held value is valid from 10 ns after the falling clk
       edge crosses vdd/2 until the rising clk edge crosses vdd/2; p1e rises after it (see Clock
       phases) and sets the summing nodes back to vcmi. The outputs are shorted together during track.

Operating conditions
--------------------

Every figure of this datasheet is taken at the conditions below. The corners move process,
passives, supply and temperature together over the ranges given.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage, vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Supply ramp time from 0 V, with clk running and ibias flowing
     - 1
     -
     -
     - us
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Clock frequency
     -
     - 40
     -
     - MHz
   * - Clock duty cycle
     -
     - 50
     -
     - %
   * - Clock edge time, 10 % to 90 %
     -
     - 100
     -
     - ps
   * - Clock source resistance
     -
     - 100
     -
     - ohm
   * - Bias current into ibias
     -
     - 20
     -
     - uA
   * - Input common mode
     -
     - vdd/2
     -
     - V
   * - Input signal
     -
     -
     - 1.0
     - Vpp differential
   * - Source resistance, per side
     -
     - 50
     -
     - ohm
   * - Load capacitance, per side, connected from p2 rising until clk rises
     -
     - 1
     -
     - pF

The input common mode follows vdd/2 because the driving stage shares the supply, and vocm is vdd/2
as well, so the flip-around transfer moves no common-mode charge onto the summing nodes. The
summing nodes sp and sn sit on vcmi, about 0.29 vdd, which suits the PMOS input pair.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

Clock phases
------------

The clock generator derives every phase from clk. Track starts when clk rises and hold starts
when it falls. At the falling edge p1e opens the bottom-plate switches first, so the sample is
taken at a constant summing-node voltage and the bottom-plate charge injection is common mode.
p1 then opens the bootstrapped switches and, after a non-overlap gap, p2 connects the plates to the
outputs. The generator is static, so a stopped clock holds its phase. With vdd up, the clock may stay
stopped in either phase for any time before it starts again, and while vdd rises it may run or be
held in hold. It must not be held in track during the supply ramp. A run of the clockstart_ramp
deck with clk held high until 2 us forward biased a source junction of the sampler by 484 mV at tt
and 641 mV at ss_cold, against the project's 300 mV, with no stress over the limit (signoff sim on
commit 16c06c8 at those two corners, outside the sign-off). Its cause was not analysed.

.. list-table:: Clock phases
   :header-rows: 1
   :widths: 15 85

   * - Phase
     - High during
   * - p1
     - Track. It drives the bootstrapped switches, the output reset and the first-stage short of the OTA.
   * - p1e
     - Track. It drives the bottom-plate switches and falls before p1.
   * - p2
     - Hold. It drives the flip-around switches and rises after p1 has fallen.

The delays below are read from the fft bench of the same sign-off run at each corner, as the median
over its clock periods, from the clk pin crossing vdd/2 to the phase crossing vdd/2.

.. begin generated phases, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Phase edges after the clk edge that starts them (ps), fft bench, sign-off run of commit 35dbfbe on 2026-12-27
   :header-rows: 1

   * - Edge
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - p1e falls
     - 144
     - 213
     - 208
     - 106
   * - p1 falls
     - 296
     - 418
     - 411
     - 227
   * - p2 rises
     - 532
     - 792
     - 777
     - 400
   * - p2 falls
     - 1124
     - 1810
     - 1769
     - 795
   * - p1e rises
     - 228
     - 331
     - 340
     - 179
   * - p1 rises
     - 1800
     - 2883
     - 2837
     - 1286

.. end generated phases

p1b, p1eb and p2b are the complements. The output reset switch shorts outp to outn during p1, and
the first-stage outputs of the OTA are shorted at the same time, so the start of hold does not
recover from an amplified offset.

Electrical characteristics
--------------------------

Typ is the figure at tt. Min and max are taken over the corners at which the specification or the
project's configuration sets the row, and the corner that gives each is named beside it. A row set
at one corner has its figure in all three columns when that corner is tt, and n/a under typ
otherwise. A mismatch row gives the mean of its samples at tt under typ, and under min and max
either the range of the samples or, for offset, the mean less and plus three standard deviations.
The netlist column states what was simulated. The extracted core is the sampler from its
extracted layout with the other blocks as schematics. A figure that a run did not print is shown as
not measured, and one whose run is absent as not run.

.. begin generated run, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

The figures below come from the sign-off run of commit 35dbfbe on 2026-12-27, with the sampler simulated from its extracted layout and the other blocks from their schematics. Its verdict was SIGNOFF FAIL.

.. end generated run

That verdict came only from the run's pending list, which still named stress_clockstart_ramp
after every corner had met it. The row has since left the list. Every spec row that fails in the
run is an open item.

.. begin generated characteristics, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Electrical characteristics, sign-off run of commit 35dbfbe on 2026-12-27
   :header-rows: 1
   :widths: 8 26 10 8 10 5 12 9 12

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Specification's limit
     - Netlist
     - Status
   * - function_tt
     - Held fundamental over input fundamental, typical
     - -0.0066 (tt)
     - -0.0066
     - -0.0066 (tt)
     - dB
     - at least -0.5, at most 0.5
     - extracted core
     - met
   * - function
     - Held fundamental over input fundamental
     - -0.0163 (ff_hot)
     - -0.0066
     - -0.0015 (ss_cold)
     - dB
     - at least -0.5, at most 0.5
     - extracted core
     - met
   * - sfdr
     - SFDR, 1.0 Vpp differential at 8.125 MHz, 40 MS/s
     - 65.11 (ss_cold)
     - 101.2
     - 101.2 (tt)
     - dBc
     - at least 60
     - extracted core
     - met
   * - settling
     - Differential output error 10 ns into hold after a full-scale step
     - 0.0134 (tt)
     - 0.0134
     - 0.3984 (ss_cold)
     - mV
     - at most 0.5
     - extracted core
     - met
   * - droop
     - Differential hold droop over 200 ns
     - 0.0041 (ff_hot)
     - n/a
     - 0.0041 (ff_hot)
     - mV
     - at most 2
     - extracted core
     - met
   * - offset
     - Differential output offset, mean and 3 sigma, no trim (mean and 3sigma of 30 samples)
     - -8.167
     - -0.5114
     - 7.145
     - mV
     - at least -10, at most 10
     - extracted core
     - met
   * - pm_dm
     - OTA differential loop phase margin in hold
     - 61.51 (ss_cold)
     - 74.76
     - 75.31 (ss_hot)
     - deg
     - at least 55
     - extracted core
     - met
   * - pm_cm
     - OTA common-mode loop phase margin in hold
     - 58.85 (ff_hot)
     - 62.43
     - 68.73 (ss_cold)
     - deg
     - at least 55
     - extracted core
     - met
   * - power
     - Supply power at 40 MS/s
     - 2.462 (tt)
     - 2.462
     - 2.462 (tt)
     - mW
     - at most 3
     - extracted core
     - met
   * - startup
     - Bias and common-mode loop start and the output tracks after supply ramp-up (supply ramp of 1 us from 0 V)
     - 1 (tt)
     - 1
     - 1 (tt)
     -  
     - at least 1
     - extracted core
     - met
   * - model_agreement
     - Model SFDR with noise off against transistors, 8.125 MHz
     - 1.358 (tt)
     - 1.358
     - 1.358 (tt)
     - dB
     - at most 1.5
     - model
     - met
   * - model_sndr
     - Model SNDR at 19.0625 MHz, 128 points
     - 61.99 (ff_hot)
     - 65.87
     - 66.13 (ss_hot)
     - dB
     - at least 58 (stretch)
     - model
     - met (stretch)
   * - startup_zero
     - Held samples within 4 mV of zero and common mode within 20 mV of vdd/2 after ramp-up with zero input (supply ramp of 1 us from 0 V)
     - 1 (tt)
     - 1
     - 1 (tt)
     -  
     - at least 1
     - extracted core
     - met
   * - pm_dm_crossings
     - OTA differential loop phase margin in hold, at 1.08 and 1.32 V, -40 and 125 C (over 12 crossings)
     - 61.51 (ss_cold devices, 1.08 V, -40 C)
     - n/a
     - 76.21 (ss_cold devices, 1.32 V, 125 C)
     - deg
     - at least 55
     - extracted core
     - met
   * - pm_cm_crossings
     - OTA common-mode loop phase margin in hold, at 1.08 and 1.32 V, -40 and 125 C (over 12 crossings)
     - 58.85 (ff_hot devices, 1.32 V, 125 C)
     - n/a
     - 68.73 (ss_cold devices, 1.08 V, -40 C)
     - deg
     - at least 55
     - extracted core
     - met
   * - settling_mismatch
     - Differential output error 10 ns into hold after a full-scale step, mismatch samples (mean and range of 11 of 30 samples)
     - 0.0086
     - 0.01759
     - 0.0493
     - mV
     - at most 0.5
     - extracted core
     - not measured, open item

.. end generated characteristics

The rows are measured as follows.

* Gain (function) is the held fundamental over the input fundamental in a coherent 64-point record
  of 13 cycles at 8.125 MHz, read 10 ns into each hold.
* Settling is the differential output error 10 ns into hold after a full-scale step. The final value
  is a line fitted to the output from 50 ns to 150 ns of a stretched hold and extrapolated back to
  10 ns, so droop does not enter the error. The larger error of two holds is given, one after a step
  1 ns before the end of track and one after a step in mid-track.
* Droop is the change of the differential output from 10 ns to 210 ns into a hold of a stopped clock.
* Offset is the held differential output with zero input over 30 fixed-seed mismatch samples.
* Startup is 1 when, after a 1 us supply ramp from 0 V, the output common mode is within 20 mV of
  vdd/2 and every held sample of the last 200 ns is within 4 mV of a 0.4 V differential input.
  The input is the 8.125 MHz sine during the ramp and the constant 0.4 V over the last 200 ns.
  startup_zero makes the same ramp with both inputs at vdd/2 throughout and asks every held sample
  of the last 200 ns to lie within 4 mV of zero.
* The phase margins are read in a settled hold by double injection, voltage and current, at the
  OTA inputs for the differential loop and at cmc for the common-mode loop, with 1 pF of cap_cmim on
  each output, the specification's load. pm_dm and pm_cm are judged at the four corners, and
  pm_dm_crossings and pm_cm_crossings at each crossing of 1.08 V and 1.32 V with -40 C and 125 C,
  with the devices and passives of tt, ss_cold and ff_hot.
* model_sndr is the model's SNDR with its hold noise noise_hold_v, weighted by the benches'
  next-stage transmission gate; a next stage with a faster sampling network sees more of the OTA's
  hold noise, so the model's SNDR holds for that next stage only (see Real-number model).

.. begin generated figure_spectrum, written by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. figure:: images/spectrum.png
   :width: 90%

   Output spectrum, 64 coherent held samples of a 1.0 Vpp differential sine at 8.125 MHz. Generated by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, fft bench at tt and at ss_cold, the corner of least SFDR, extracted core.

.. end generated figure_spectrum

.. begin generated figure_settling, written by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. figure:: images/settling.png
   :width: 90%

   Differential output error against its final value over the first 12 ns of each measured hold, with the 0.5 mV limit dotted and the 10 ns read marked. Generated by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, step bench at tt, ss_cold, ss_hot, ff_hot, extracted core.

.. end generated figure_settling

Oxide stress and junction bias
------------------------------

A stress monitor reads every sg13_lv device of the simulated netlist and every terminal voltage of
each transient. It checks the magnitude of Vgs, Vgd and Vds at every time point against the corner's
supply plus 30 mV, and Vgb while the device has no channel. A device has a channel while the larger
of Vgs and Vgd exceeds its threshold at that corner and source-bulk voltage (mirrored for PMOS). The
thresholds come from the project's own ngspice sweeps. The stress margin is the least distance to
that limit over every device and time point of a run. The devices of the next stage that loads the
outputs in the benches are checked as well. In the worst-case column their names start with xload,
and those of the IP with xdut. Note that an off device in a CMOS gate sees vdd across
drain and source, so the margin can never exceed 30 mV.

The junction figure is the largest forward bias of any source or drain junction. It is the
project's own row, limited to 300 mV because the isolated p-wells of the boosted devices form a
parasitic NPN with their n-well ring.

The clock-start benches hold the clock in hold through a 1 us supply ramp and start it at 2 us
(clockstart_ramp), or start it at 50 ns from the operating point of a clock stopped in hold or in
track, with no tie on the CMFB (clockstart_hold, clockstart_track). Each runs 40 periods with a
0.4 V differential input.

.. begin generated stress, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Oxide stress and junction bias, sign-off run of commit 35dbfbe on 2026-12-27
   :header-rows: 1
   :widths: 8 20 9 7 9 5 9 19 7 9

   * - Row
     - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Specification's limit
     - Worst case
     - Netlist
     - Status
   * - stress_fft
     - Least margin below supply plus 30 mV over every sg13_lv device, fft bench
     - 2.382 (ss_cold)
     - 8.616
     - 12.98 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1076 V at 1037.676 ns, at ss_cold
     - extracted core
     - met
   * - stress_step
     - Least stress margin, step bench
     - 2.621 (ss_cold)
     - 8.65
     - 11.87 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1074 V at 485.172 ns, at ss_cold
     - extracted core
     - met
   * - stress_droop
     - Least stress margin, droop bench
     - 2.46 (ss_cold)
     - 8.631
     - 12.97 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1075 V at 340.179 ns, at ss_cold
     - extracted core
     - met
   * - stress_rampup
     - Least stress margin through supply ramp-up (supply ramp of 1 us from 0 V)
     - 2.529 (ss_cold)
     - 8.65
     - 12.9 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1075 V at 1012.677 ns, at ss_cold
     - extracted core
     - met
   * - stress_offset
     - Least stress margin, mismatch samples (mean and range of 30 of 30 samples)
     - 8.295
     - 8.676
     - 9.242
     - mV
     - at least 0
     - xload.xclock.xtracktopn gb +1.2217 V at 63.061 ns, at tt_sample_27
     - extracted core
     - met
   * - stress_model
     - Least stress margin in the block simulations behind the model
     - 2.461 (ss_cold)
     - 8.558
     - 11.87 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1075 V at 212.672 ns in the track block, at ss_cold
     - extracted core, model's block decks
     - met
   * - junction_fft
     - Largest forward bias of any source or drain junction, fft bench
     - 187 (ss_hot)
     - 228.5
     - 296.4 (ss_cold)
     - mV
     - at most 300
     - xdut.xsampler.x39 sb +0.2964 V at 13.189 ns, at ss_cold
     - extracted core
     - met
   * - junction_step
     - Largest forward bias of any source or drain junction, step bench
     - 193.6 (ss_hot)
     - 249.1
     - 249.1 (tt)
     - mV
     - at most 300
     - xdut.xsampler.x20 bs +0.2491 V at 13.239 ns, at tt
     - extracted core
     - met
   * - junction_droop
     - Largest forward bias of any source or drain junction, droop bench
     - 193.6 (ss_hot)
     - 248.7
     - 248.7 (tt)
     - mV
     - at most 300
     - xdut.xsampler.x0 bd +0.2487 V at 13.240 ns, at tt
     - extracted core
     - met
   * - junction_rampup
     - Largest forward bias of any source or drain junction through supply ramp-up (supply ramp of 1 us from 0 V)
     - 218.8 (ff_hot)
     - 345.5
     - 345.5 (tt)
     - mV
     - at most 300
     - xdut.xsampler.x0 bs +0.3455 V at 344.542 ns, at tt
     - extracted core
     - missed, open item
   * - junction_rampup_zero
     - Largest forward bias of any source or drain junction through supply ramp-up, zero input (supply ramp of 1 us from 0 V)
     - 168 (ff_hot)
     - 200.1
     - 282.7 (ss_cold)
     - mV
     - at most 300
     - xdut.xsampler.x39 sb +0.2827 V at 511.562 ns, at ss_cold
     - extracted core
     - met
   * - stress_rampup_zero
     - Least stress margin through supply ramp-up with zero differential input (supply ramp of 1 us from 0 V)
     - 2.526 (ss_cold)
     - 8.602
     - 12.89 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1075 V at 1237.676 ns, at ss_cold
     - extracted core
     - met
   * - stress_clockstart_ramp
     - Least stress margin, supply ramp-up with the clock held in hold and started after it (supply ramp of 1 us from 0 V)
     - 2.393 (ss_cold)
     - 8.658
     - 12.98 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1076 V at 2337.676 ns, at ss_cold
     - extracted core
     - met
   * - stress_clockstart_hold
     - Least stress margin, clock started from a long stop in hold
     - 2.36 (ss_cold)
     - 8.661
     - 13.01 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1076 V at 62.674 ns, at ss_cold
     - extracted core
     - met
   * - stress_clockstart_track
     - Least stress margin, clock started from a long stop in track
     - 2.721 (ss_cold)
     - 8.656
     - 12.92 (ff_hot)
     - mV
     - at least 0
     - xload.xclock.xearlyn ds +1.1073 V at 325.174 ns, at ss_cold
     - extracted core
     - met

.. end generated stress

.. begin generated figure_stress, written by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. figure:: images/stress.png
   :width: 90%

   Terminal voltages of the device with the least stress margin of the run, and the pair that the stress monitor names against the corner's supply plus 30 mV (dashed). Generated by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, clockstart_hold bench at ss_cold, xload.xclock.xearlyn ds at 62.674 ns, 2.36 mV below the limit of 1.110 V, extracted core.

.. end generated figure_stress

Real-number model
-----------------

The model is a real-number SystemVerilog module (``mestrack_model``) run in Icarus. Its parameters
are fitted at each corner from block simulations that the model bench makes at that corner with
the same netlists as the transistor benches. In track each side's sample follows its input through
a first-order lag whose time constant depends on that side's level u::

   tau(u) = track_tau_s (1 + track_tau_linear_per_v u + track_tau_square_per_v2 u^2)

The sample x freezes sample_delay_s after the falling clk edge. The held target is
y* = c0 + c1 x + ... + c5 x^5, drifting at droop_v_per_s + droop_per_s y*. The output leaves its
reset value of zero hold_delay_s after the edge and moves towards the target at
clamp((y* - y) / settle_tau_s, -slew_v_per_s, +slew_v_per_s).

.. list-table:: Model parameters and their block simulations
   :header-rows: 1
   :widths: 32 68

   * - Parameter
     - Block simulation and fit
   * - track_tau_s, track_tau_linear_per_v, track_tau_square_per_v2
     - A 20 mV differential step 7.5 ns into track at five levels per side, once upwards and once
       downwards. The time constant of the voltage across each sampling capacitor, 50 ohm source
       included, is fitted with a parabola in u.
   * - sample_delay_s
     - The delay from clk falling through vdd/2 to p1e falling through vdd/2, in the same run.
   * - transfer0 to transfer5
     - 24 constant levels at the Chebyshev nodes of the full scale, each held through one track and
       hold after twenty plain periods. The held output is averaged from 11.7 ns to 12.2 ns into each
       hold, and a term in the previous level takes up the hold-to-hold memory (about -90 ppm at tt),
       which is linear and is not part of the model.
   * - hold_delay_s, slew_v_per_s
     - The step bench's two full-scale holds. The slope from 25 % to 60 % of the step is the slew
       rate, and that slope taken back to zero is the start of the hold.
   * - settle_tau_s
     - The single time constant with which the model's full-scale step leaves the circuit's own error
       at the 10 ns read in the step bench. The output settles with a slow doublet that the early
       part of the tail does not show, so that part alone would leave the model settled by the read.
   * - droop_v_per_s, droop_per_s
     - The slopes of the lines fitted from 50 ns to 150 ns of the step bench's two stretched holds.
   * - noise_track_v
     - .noise from 1 kHz to 100 GHz of the differential voltage across the sampling capacitors, at
       the operating point of a settled track. The floating nodes (boosted gates, CMFB nodes) are held
       at their transient values through noiseless resistors for that operating point.
   * - noise_hold_v
     - .noise of the differential output at the operating point of a settled hold, weighted by the
       gain from the outputs to the plates of the next stage, which samples them. It is weighted by
       the benches' next-stage transmission gate; a next stage with a faster sampling network sees
       more of the OTA's hold noise, so the model's SNDR holds for that next stage only. The deck
       also prints the unweighted output noise, the last row of the table below. The summing nodes are
       held at their transient values through noiseless resistors that follow half the differential
       output, so that the differential loop is closed at DC as the capacitors close it above a few
       hundred hertz.

ngspice has no periodic noise analysis and its devices are silent in transient, so the sampled
noise of the model is an estimate from .noise of the track phase and the hold phase. Every SNDR of
the model includes that estimate and no more.

The model bench runs once for each corner. It prints the model's SFDR with noise off against a
transistor run of the fft bench at tt (the model_agreement row) and the model's SNDR at
19.0625 MHz, 61 cycles in 128 points, with noise on at every corner (the model_sndr row, a stretch
row). Its least stress margin over the block simulations is the stress_model row. One corner is run
by

::

    make model CORNER=tt

which leaves the fitted parameters in ``parameters.json`` of the run folder. The model alone then
runs on those parameters, for example for the 128-point record with noise:

::

    python3 -m mestrack.model RUN/parameters.json RUN/again --frequency 19.0625e6 --points 128 --cycles 61 --noise

.. begin generated model_parameters, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Model parameters, sign-off run of commit 35dbfbe on 2026-12-27
   :header-rows: 1

   * - Parameter
     - Block deck
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - transfer0
     - transfer
     - -0.0001645
     - -0.0001025
     - -0.0001245
     - -0.0001603
   * - transfer1
     - transfer
     - 0.9988
     - 1.001
     - 0.9984
     - 0.9975
   * - transfer2
     - transfer
     - -3.163e-06
     - -0.0005783
     - -2.093e-05
     - -0.0002219
   * - transfer3
     - transfer
     - -5.491e-05
     - -0.02177
     - -0.0009998
     - 0.001196
   * - transfer4
     - transfer
     - 2.418e-05
     - 0.001798
     - 0.0001245
     - 0.001161
   * - transfer5
     - transfer
     - -0.0001016
     - 0.04643
     - 0.00103
     - -0.006499
   * - track\_tau\_s
     - track
     - 1.049e-10
     - 1.299e-10
     - 1.327e-10
     - 9.532e-11
   * - track\_tau\_linear\_per\_v
     - track
     - 0.04579
     - 0.09718
     - 0.07907
     - 0.04434
   * - track\_tau\_square\_per\_v2
     - track
     - 0.032
     - 0.109
     - 0.08671
     - -0.0253
   * - sample\_delay\_s
     - track
     - 1.447e-10
     - 2.13e-10
     - 2.09e-10
     - 1.066e-10
   * - hold\_delay\_s
     - settling
     - 8.471e-10
     - 2.267e-09
     - 1.22e-09
     - 8.344e-10
   * - slew\_v\_per\_s
     - settling
     - 2.241e+08
     - 1.8e+08
     - 1.722e+08
     - 2.31e+08
   * - settle\_tau\_s
     - settling
     - 8.134e-10
     - 8.641e-10
     - 8.019e-10
     - 8.498e-10
   * - droop\_v\_per\_s
     - settling
     - 0.1284
     - 0.5199
     - -0.7043
     - -6.019
   * - droop\_per\_s
     - settling
     - 1.683
     - 1.311
     - 2.636
     - -9.595
   * - noise\_track\_v
     - noise_track
     - 8.503e-05
     - 7.245e-05
     - 9.498e-05
     - 0.0001022
   * - noise\_hold\_v
     - noise_hold
     - 0.0001979
     - 6.225e-05
     - 0.0001825
     - 0.0003187
   * - output noise in hold, unweighted (V rms, not a parameter)
     - noise_hold
     - 0.0003423
     - 0.0004437
     - 0.0003822
     - 0.0003679

.. end generated model_parameters

The table below sets the model's figures against the transistor benches of the same sign-off run at
every corner. The model's figures are taken with noise off. Where the model bench prints no such
figure, the model's cell says so.

.. begin generated comparison, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Model against transistors, sign-off run of commit 35dbfbe on 2026-12-27
   :header-rows: 1
   :widths: 8 30 12 16 14 6

   * - Corner
     - Figure
     - Model
     - Transistors, extracted core
     - Model less transistors
     - Unit
   * - tt
     - SFDR at 8.125 MHz, noise off
     - 99.87
     - 101.2
     - -1.358
     - dBc
   * - tt
     - SNDR at 8.125 MHz, noise off
     - 99.8
     - 100.9
     - -1.055
     - dB
   * - tt
     - Gain
     - -0.0111
     - -0.0066
     - -0.0045
     - dB
   * - tt
     - Settling error 10 ns into hold
     - 0.01347
     - 0.0134
     - 7e-05
     - mV
   * - ss_cold
     - SFDR at 8.125 MHz, noise off
     - 65.55
     - 65.11
     - 0.438
     - dBc
   * - ss_cold
     - SNDR at 8.125 MHz, noise off
     - 65.09
     - 61.27
     - 3.82
     - dB
   * - ss_cold
     - Gain
     - -0.0097
     - -0.0015
     - -0.0082
     - dB
   * - ss_cold
     - Settling error 10 ns into hold
     - 0.1845
     - 0.3984
     - -0.2138
     - mV
   * - ss_hot
     - SFDR at 8.125 MHz, noise off
     - 84.73
     - 72.62
     - 12.11
     - dBc
   * - ss_hot
     - SNDR at 8.125 MHz, noise off
     - 84.71
     - 71.77
     - 12.94
     - dB
   * - ss_hot
     - Gain
     - -0.0156
     - -0.0094
     - -0.0062
     - dB
   * - ss_hot
     - Settling error 10 ns into hold
     - 0.0332
     - 0.1138
     - -0.0806
     - mV
   * - ff_hot
     - SFDR at 8.125 MHz, noise off
     - 84.76
     - 88.92
     - -4.162
     - dBc
   * - ff_hot
     - SNDR at 8.125 MHz, noise off
     - 83.32
     - 88.84
     - -5.519
     - dB
   * - ff_hot
     - Gain
     - -0.022
     - -0.0163
     - -0.0057
     - dB
   * - ff_hot
     - Settling error 10 ns into hold
     - 0.01897
     - 0.019
     - -3e-05
     - mV

.. end generated comparison

The model is held to the transistors at tt only, by the model_agreement row, where its SFDR lies
1.36 dB from theirs in this run. Away from tt it is not fitted to them. Its SFDR then lies 0.4 dB
above the transistors at ss_cold, 12.1 dB above at ss_hot and 4.2 dB below at ff_hot, so the
transistor figures govern at those corners, and the model's SNDR there is an estimate. The planted
model fault, Miller capacitors of 0.84 pF against 0.6 pF, is not caught by the model_agreement row
in this run: the model bench stops at tt on its transfer block's residual of 1.431 uV rms, over its
1 uV bar (see Open items). The block simulations at ss_cold reach 324.8 mV of junction forward bias
at the first hold after their start, a case of the benches' start that no row judges.

Layout
------

The drawn core is the sampler: both bootstrapped switches, their bootstrap capacitors and the Cs
array of both sides. Each Cs is split into eight 125 fF units in a common-centroid array with the
other side, inside a ring of dummies. Each Cb is placed next to its switch, the two switches are
mirrored about the array's axis, and the boosted-gate devices sit in their isolated p-wells. Every
transistor bench simulates the core from its extracted netlist, which holds the drawn devices, one
isolbox for each isolated p-well and the wiring capacitance. The other blocks are simulated from
their schematics with estimated wire loads.

The core is checked in its own sign-off configuration with the kit's DRC deck and the project's
check of the LU.b latch-up rule and the wide-metal spacing rules. The kit's LVS cannot be run on a
schematic that holds isolbox devices, so the match of the extracted netlist against the schematic
is taken from netgen, which runs before every simulation (see the open items).

.. begin generated layout, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Drawn core, sign-off run of commit 35dbfbe on 2026-12-27
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Size
     - 292.9 um by 119.7 um, 35,057 um2
   * - Wiring capacitance in the extracted netlist
     - 777.9 fF

.. end generated layout

.. begin generated figure_layout, written by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. figure:: images/layout.png
   :width: 90%

   The sampler, drawn core of mestrack, with the Cs array in the middle and a bootstrapped switch with its Cb on each side. Generated by tools/plots.py from the sign-off run of commit 35dbfbe on 2026-12-27, drawn layers of the flattened GDS that the run extracted.

.. end generated figure_layout

Open items
----------

Every item below is open in the sign-off configuration. A row that is missed or not measured in
the tables above is among them.

.. begin generated open_items, written by tools/datasheet.py from the sign-off run of commit 35dbfbe on 2026-12-27, edit the generator and not this block

.. list-table:: Open items
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - mestrack:spec:junction_rampup
     - 345.5 mV at tt against the project's 300 mV (294.5 mV at ss_cold, 275.0 at ss_hot, 218.8 at ff_hot, sign-off run of commit 35dbfbe). The p-well of xmain is forward biased against its input at the first hold of the supply ramp, at 0.41 V of supply, while the bench drives the input 47 mV below ground. Six recorded attempts in the design failures (Attempts on the junction at power-up) close ss_cold but not tt.
   * - mestrack:spec:settling_mismatch
     - The step bench gives a figure in 11 of 30 mismatch samples at tt (0.0086 to 0.0493 mV, sign-off run of commit 35dbfbe); in the other 19 the held common mode lies, at its worst 10 ns read in each, 2.7 to 5.6 mV from vocm, outside the 2 mV window, from the offset of the CMFB error amplifier and its switches. No attempt on the mismatch is made yet (design failures, Held common mode under mismatch).
   * - mestrack:faults:circuit_miller_0p84
     - The planted fault tests/faults/circuit_miller_0p84.patch (Miller capacitors at 0.84 pF against 0.6 pF) is not caught by its row: the faulted circuit's transfer block leaves a residual of 1.431 uV rms, over the model bench's 1 uV bar, so the bench stops with that error at tt instead of printing model_agreement, and signoff sees no row go from pass to fail (sign-off run of commit 35dbfbe). The same happened to the 0.7 pF fault against 0.5 pF since the CMFB's bleed was added. The fault stays in as a listed miss.
   * - sampler:lvs
     - Tool: signoff's lvs check stops on every schematic that holds the kit's isolbox ("uses isolbox, which is neither a defined subcircuit nor a device of the kit"), although the kit defines isolbox as a subcircuit of its ngspice diodes.lib and signoff asks for the project's own extracted netlist of such a cell. The stand-in is signoff's own netgen match of that netlist (layout/extract.py on the drawn GDS) against the schematic, run in every spec bench, which reports that the circuits match uniquely.
   * - crossings
     - The CMFB block deck misses stress at ss with bcs passives (-20.25 mV) and at ff, 1.32 V, -40 C (-0.103 mV), both on its own unloaded phase inverter that drives p2, whose overshoot at ss_bcs also takes the CMFB refresh switch 10.6 mV over its limit; the vcmi divider draws 25.14 uA at ff, 1.32 V, -40 C against the plan's 25 uA. A run of the whole IP at the crossings is not made yet. Every other block passes at every crossing (the crossings run of the design documents).
   * - fault_p1_load_on_p1b
     - The planted clock fault tests/faults/circuit_p1_load_on_p1b.patch (p1's load capacitor on p1b) is no longer caught: with the two-stage OTA and the CMFB, p1 also drives their switch gates, and with the fault the step bench's least stress margin at ss_cold stays +2.2 mV (sign-off run of commit 1ae903c). It is kept as a listed miss and has no [[fault]] entry; the circuit fault of the configuration is now the flip-around gate slip.

.. end generated open_items
