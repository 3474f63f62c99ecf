Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner with real loads (cases 1 to 7). The
first transistor-level cut was then reviewed at the five corners and 17
more (cases 8 to 11), and a second reading of the plan added one case
about the output range (case 12). Each case that held is listed here
with the fix that was taken and the run that covers it. Figures of
cases 1 to 7 and 12 are from ``signoff run signoff/driver.toml`` on the
schematic at the time of the fix; figures of cases 8 to 11 are from the
19-corner schematic run of doc/failures.rst on the circuit as it stands,
and where they are called extracted, from signoff run
signoff/driver.toml and signoff/crossings.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the standard pfet_01v8 as mirror load and M6, VSG is about
       1.2 V at ss, 1.62 V and -40 C. X then sits near 0.4 V and M1, M2
       and M9 leave saturation, so the first-stage gain collapses.
     - high
     - M3, M4 and M6 are pfet_01v8_lvt. X sits near 0.85 V at that
       corner. The buffer sources M8 and M11 (with MB2 and MB3) were
       first lvt too; they only set VBP, so they are now standard-Vt for
       their lower gds (case 8). A trial with M6 and the mirror
       standard-Vt put X at 0.43 V at ff_1v62_cold_low, as this case
       predicts.
     - gain row and function row at ss_cold
   * - 2
     - With 0.35 um res_high_po units the R2/R1 ratio sigma is about
       1.1 %, so a third of the gain samples fall outside 1 %.
     - high
     - Six equal res_high_po_2p85 units of 87 um (10 kohm), two in R1
       and four in R2, for a ratio sigma near 0.12 %. The gain budget
       needs A0 of 600 or more at the worst corner.
     - gain row, 10 samples at every corner
   * - 3
     - On a rising 0.5 V step the Cc current is taken from M10. If I10 is
       below the current of a linear step, M9 cuts off and the
       compensation path opens until Y recovers.
     - high
     - The first cut had I8 = I10 = 30 uA, 1.5 times the 20 uA tail. For
       noise (case 10) the tail is now 25 uA, I10 25 uA and I8 30 uA, so
       I10 is the tail's current, not 1.5 times it. M9 keeps 2.7 to 6 uA
       on the settle bench's rising steps at tt, ss_cold, ss_hot and
       ff_hot (the corners where its current was saved); a trial at 15 uA with the
       20 uA tail left it 0.37 to 0.66 uA and was rejected. On the function
       bench M9 cuts off for a moment when a rising step meets the
       sample capacitor's charge, with every buffer current tried (25 uA
       with the 20 uA tail as well).
     - settling row (rising edges to 1.4 V) and function row at every
       corner of signoff/driver.toml; the M9 current runs are in doc/failures.rst (noise stretch row)
   * - 4
     - A 4 um M6 needs about 0.24 V of VSD at ss, 1.62 V and 105 C with
       VOUT at 1.4 V, where 0.22 V is left.
     - high
     - M6 is 187.5/1.5 um in moderate inversion (VSD sat near 0.14 V at
       typical). Headroom is checked at 105 C as well as -40 C.
     - gain row at ss_hot, settling row at ss_hot, supply rejection at
       1.4 V out (case 12)
   * - 5
     - A settling bench with 1 V output steps and the default reltol of
       1e-3 measures the wrong step with an error as wide as the band.
     - medium
     - Four 0.5 V output steps from 0.25 V input steps (0.9, 1.4, 0.9,
       0.4, 0.9 V), final value from a long hold in the same run,
       reltol 1e-5 and a 0.5 ns maximum step near each edge and over
       each reference window (doc/time_step.rst), worst of the four
       edges.
     - settling row and settling_fast stretch row
   * - 6
     - The model's Q goes as 1/Cc, and the MIM moves by about 11 % at the
       cap corners, so a model built on nominal Cc, R1 + R2 and CL is
       10 to 14 % off at ss_hot.
     - medium
     - The characterisation reads Cc, R1, R2, the capacitance at X and
       CL at the same corner, and the model has separate rising and
       falling slew. The case held and went further: with per-corner
       values the method's (34) and (35) were still 19.5 to 26.4 % off,
       because (24) is not met and the inverting input and the mirror
       add poles. The model's wo and Q now come from the method's network
       with those nodes added (doc/failures.rst, "Model bandwidth from
       the method's equations").
     - model_agreement row at every corner of signoff/driver.toml;
       model_bandwidth row and the pair_width fault
   * - 7
     - The replica half adds its own random error. Four current sources
       of the buffer feed X and the diode node, and small sources at the
       higher buffer current give about 3.6 mV of offset alone.
     - medium
     - M8 and M11 are 96/3 um standard-Vt (288 um2, gm/Id near 11 at
       typical) and M10 and M13 20/4 um (80 um2, gm/Id near 10), at least
       the 40 um2 of the plan. Their gm/Id is above the 8 that was
       planned, because a lower one costs VDS sat that X and Y do not
       have at ff and 105 C. The offset sigma is 2.06 mV on the extracted
       core against the 2.5 mV budget and the 4 mV limit.
     - offset row, 30 samples at typical
   * - 8
     - Low-frequency loop gain B·A0 of 82 to 167 at the hot corners
       and crossings against the 200 of the gain budget, and a worst gain
       sample of -1.9837. X sits only 0.34 to 0.37 V below VDD at ff and
       105 C, where the lvt M8 and the mirror loaded X with 4.3 and
       2.2 uS, so the first stage gave about 35; at 1.4 V out M6 itself
       is at the edge of saturation.
     - high
     - M8, M11, MB2 and MB3 standard-Vt at 3 um channels (gds of M8
       near 1 uS there), and the mirror carries only I1 + I12 - I11,
       about 8 uA. The loop bench prints B·A0 at each output level and
       the systematic offset. Least B·A0 at 0.9 V out is 302 and the
       worst gain sample -1.9870, both at ff_1v62_hot_low. Attempts are
       in doc/failures.rst.
     - loop bench figures loop_gain_0v4, loop_gain_0v9, loop_gain_1v4
       and offset_systematic_mv, gain and gain_crossings rows, in
       signoff/driver.toml
   * - 9
     - Supply rejection at 1 MHz of 29.7 dB at ff_1v62_hot_low with
       1.4 V out, apparently resting on two large paths that cancel.
     - high
     - Rippling one node at a time showed that the two paths were an
       artefact of holding one source still; the real paths add: M6 at
       the edge of saturation, and ripple that MB3 puts on VCB. M6 went
       to 187.5/1.5 um at the same W/L (less gate to charge at X), VCB
       got an RC filter (100 kohm, 2.3 pF), and MB3 is standard-Vt. The
       least is 36.3 dB at ff_1v62_hot_low, 1.4 V out.
     - supply_rejection row at every corner of signoff/driver.toml
   * - 10
     - Stretch noise row at 353 uVrms at typical and 433 at ff_hot, with
       56 % of the output noise power from the four buffer sources.
     - medium
     - The pair runs at 25 uA with Cc scaled to it, so the noise that
       the buffer sources refer to the input falls as 1/gm1, and the
       buffer runs at I10 = 25 uA and I8 = 30 uA, where M9 keeps
       conducting on the settle bench (case 3). The row is 281.8 uVrms at
       tt and 335.6 at ff_hot on the schematic, and 334.2 at its worst
       (ss_1v98_hot_low) on the extracted core. Six attempts are in
       doc/failures.rst.
     - noise stretch row at every corner of signoff/driver.toml
   * - 11
     - The crossings were planned as a target outside CI, while all 19
       corners run in well under a minute per bench.
     - low
     - signoff/driver.toml adds the 14 crossings to the corners of the
       locked limits, with a gain_crossings row of the project's own at
       them, so every corner and fault runs once. ``make test`` runs it
       in CI.
     - signoff run signoff/driver.toml in ``make test``
   * - 12
     - The ac, psrr and loop benches run at one output level (0.9 V),
       where M6 carries 60 uA. At 0.4 V it carries 47.5 uA, so Q rises,
       and at 1.4 V with 1.62 V it has 0.22 V across it, so supply
       rejection falls. Either limit can be missed inside the output
       range while its row passes.
     - high
     - ac, psrr and loop run at VOUT = 0.4, 0.9 and 1.4 V and print the
       worst of the three, with each level's figure beside it. The case
       held: peaking at ff_cold is 0.68 dB at 0.4 V against 0.38 dB at
       0.9 V, and supply rejection at ss_hot is 31.3 dB at 1.4 V against
       41.0 dB at 0.9 V.
     - bandwidth, peaking, supply_rejection, phase_margin and
       gain_margin rows at every corner

One claim was not taken. The offset row was read as running its 30
samples at all five corners, but a row with samples and no corner list
runs at the typical corner alone, so the row stays as specified.

Review of the drawn core, the model and the work beyond the specification
--------------------------------------------------------------------------

The drawn core, the model, the datasheet and the plan for the work
beyond the specification were reviewed in the same way (cases 13 to
22). Figures called extracted are from ``signoff run
signoff/driver.toml``, which now holds the 19 corners, and figures
called schematic are from the trial runs of doc/failures.rst. Later
reviews of the low-power mode, the distortion bench and the landing of
the method's Cc added cases 23 to 32. Figures of cases 22 to 26 are
from ``signoff run signoff/driver.toml`` with the low-power rows, on
the extracted cells, and from doc/failures.rst where they are called
schematic.
Figures of cases 27 to 32 are from the runs named in doc/time_step.rst
and doc/distortion.rst, from ``make switch_op``, and from ``signoff sim
signoff/driver.toml overload`` at the 19 corners on the extracted cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The model bench's fit gave Q of 0.49 at ss_hot and 0.65 at its
       most, with 68 to 74 deg of phase margin: the loop was
       overcompensated at every corner, the least bandwidth (8.63 MHz at
       ss_hot) was 0.63 of wo there, and "maximally flat" held nowhere.
     - high
     - Cc is set by the method at the corner of least bandwidth, on the
       worst peaking over the 19 corners and three output levels: 23.3 um
       square. Q is 0.69 at ss_hot and 0.77 at
       ff_1v62_hot_high, the corner of least bandwidth, and 1.02 at
       its most. Peaking is 0.32 dB at its worst, against the
       0.8 dB that leaves 0.2 dB for the whole IP's wiring. The
       bandwidth is 13.06 MHz at its least. The datasheet prints Q
       at every corner and says "maximally flat" only where Q is near
       0.707.
     - model bench's q at every corner; bandwidth and peaking rows at
       the 19 corners; attempts C1 to C3 in doc/failures.rst
   * - 14
     - With the method's Cc the noise stretch row rose to 357 uVrms at
       ff_hot on the schematic, and the buffer sinks M10 and M13 gave
       36 % of the output noise power, nearly all of it thermal.
     - medium
     - The sinks have a gate line of their own, VBS, from a diode (MB7)
       at a tenth of their W/L, which puts them at gm/Id of 5 to 7
       instead of 10. The branch is 2.5 uA, paid for by running the
       common-gate bias at 12.5 uA, and the supply current at typical
       stays at 170.4 uA. Y keeps 0.12 V or more over their VDS sat
       with 1.4 V out. The row is 330.1 uVrms at its worst on the
       extracted core.
     - noise stretch row at the 19 corners; attempts S1 to S3 in
       doc/failures.rst
   * - 15
     - With a smaller Cc the X to OUT coupling read near zero or slightly
       negative (-3.1 fF), and the model bench stopped at every corner
       on its sign gate.
     - medium
     - The X to OUT coupling alone may read below zero. Such a reading
       is taken as zero, which means that the probe cannot tell it from
       no coupling, and the bench prints a note and the raw reading
       (cxo_read_pf). A reading below -1 % of the capacitance at X still
       fails, and so does a node total or Cc that is not positive. In the
       driver run six of the 19 corners read between -4.5 and 0 fF.
     - model bench at every corner; tests of model/method.py and
       model/characterise.py with a small negative coupling
   * - 16
     - The model's body was a series expansion of the one-step matrix
       exponential and an RK4 stage, in which the second-order response,
       its zero and the slew clip did not read as equations.
     - low
     - The model is now written as its equations: the output about VREF,
       its slope, a demanded slope Q wo (gain u - y) clipped to the
       rising and falling slew rates, and the zero as y - slope/z, with
       one trapezoidal integrator at a fixed step. Its bandwidth is
       unchanged to five digits, and the tone sweep takes 1.4 times as
       long as before (vvp timed at tt and ss_hot).
     - the model's own Icarus bench (``make model``) and the model
       bench at every corner
   * - 17
     - feedback_network is about 40 % empty, because the six resistor
       units stand in one column beside Cc, and the whole IP's area
       follows from how the top level packs its cells.
     - low
     - The top cell turns the resistor row along its bottom edge, with
       Cc at its right end, and places bias_network in the notch beside
       Cc under the opamp. The whole IP is 15202 um2 against 12164 um2
       for the three leaf cells.
     - mahogany_driver.area_um2 of ``signoff run signoff/ip.toml``
   * - 18
     - Once signoff/ip.limits.toml was locked, the lock check of every
       configuration failed until the project held a copy.
     - high
     - The project holds a copy of the whole locked tree. A copy with no
       configuration of its own passes the lock check.
     - lock check of every configuration in CI
   * - 19
     - M10 and M13 shared VBN and its channel length with MB0, M5 and
       M7, so a smaller W/L lowered I10, not gm/Id, and I10 under
       17.5 uA starves the mirror. The model bench found M10 by its gate
       on VBN, so a sink on another gate line would have stopped it.
     - high
     - The sinks' own line keeps I10 at 25.1 uA at typical (above
       I8 - I2), and PD pulls VBS to VSS like the other lines. The model
       bench finds the sink by its place: on Y, other than M9, down to
       VSS directly or through a degeneration element.
     - model bench at every corner; tests of the device finder with a
       sink on its own line and a degenerated sink; settling and gain
       rows at the hot corners
   * - 20
     - Q of 0.707 at ss_hot with a spread of 1.33 would put ff_cold near
       0.94, about 0.9 dB of peaking, and the ac bench takes the worst
       of three output levels while the model's Q is fitted at 0.9 V.
       Five corners alone would miss the worst peaking and supply
       rejection, which sit at ff with 1.62 V.
     - medium
     - Cc was chosen on the worst peaking of the ac bench over 19
       corners and three levels, then Q was confirmed at the slow
       corner (attempts C1 to C3). The whole IP's configuration
       holds the 14 crossings as well.
     - peaking row at 19 corners and three levels, in
       signoff/driver.toml and on the whole IP in signoff/ip.toml
   * - 21
     - On a 2-core machine the crossings configuration repeated the five
       corners and both faults, and the power-down bench's two 30 us
       transients at a 0.5 ns step took most of the CPU time.
     - medium
     - The crossings are in signoff/driver.toml, so each corner and each
       fault runs once, and the power-down bench steps at 0.5 ns only
       around the release of PD.
     - CI time on a clean clone under ``taskset -c 0,1``
   * - 22
     - In a low-power mode with every mirrored current halved, R1 and R2
       still take 12.5 uA at 0.4 V out, so Q rises by 6 to 17 % and the
       falling slew drops.
     - medium
     - Two more fingers of M7's unit (M7L, on VBL) keep the sink at
       35 uA with LP high, near I7/2 + 6.25 uA. A third finger took the
       supply current at typical to 100.2 uA. Peaking and gain are
       judged at all three output levels. With LP high the loop is
       overdamped at every corner (Q of 0.49 to 0.67 from the model
       bench, no peaking), and half a finger of M5's unit (M5L) keeps
       the bandwidth at the hot corners above 6 MHz (doc/failures.rst).
     - peaking_lp, bandwidth_lp, gain_lp and model_agreement_lp in
       signoff/driver.toml; make lowpower at the 19 corners
   * - 23
     - In the low-power mode the op-amp's white noise rises by about 1.9
       in power, so the output noise is near 340 uVrms at typical and up
       to about 410 uVrms at the hot corners.
     - high
     - noise_lp is a stretch row at the specification's 350 uVrms,
       printed and gating nothing, with its figure in the datasheet. It
       is missed at ff_hot (363 uVrms) and stands in signoff/pending.
       The tail section M5L lowered it from 378 uVrms on the schematic.
     - noise_lp stretch row; make lowpower at the 19 corners
   * - 24
     - The model bench finds M7 by its gate on VBN, so an LP-switched
       section of M7 would be left out and the falling slew read 27 %
       high.
     - medium
     - model/characterise.py finds M7 as every NMOS path from OUT to
       VSS and the tail as every NMOS path from TAIL to VSS, whatever
       their gates, and the falling slew takes R2's current at 0.4 V out
       off I7. The bench runs in each mode at its own operating point
       and prints Q in both. doc/model_slew.rst compares the slew rates
       once with the settle bench's steps at typical.
     - tests/test_characterise.py (a sink and a tail split over VBN and
       VBL, and a netlist with no path that must fail),
       tests/test_method.py, model_agreement_lp
   * - 25
     - No deck toggles LP with the output held, so the mode change has
       no figure.
     - medium
     - bench/modechange.spice toggles LP by a PWL into the mode and back,
       each edge followed by 6.5 us, with the track gate closed on 2 pF
       and the output at 0.4 and at 1.4 V, at a 0.5 ns step only near
       the edges and over the reference windows. The output returns
       within 0.5 mV in at most 1.5 us, set by the VCB filter, which
       moves by 150 to 240 mV between the modes.
     - mode_change row at eight corners; the modechange tests of
       tests/test_measure_time.py
   * - 26
     - The M7 section needs a port on second_stage and opamp, which
       changes the context of the cc_bypass patch and the LVS of opamp.
     - medium
     - opamp has the port VBL, drawn as a metal3 column, with M7L in
       the middle of M7's row and M5L beside M5. bias_network draws the
       second diode beside MB0 in one diffusion with it. The loop
       bench's amplifier line and the model bench's probe copy take the
       port, the cc_bypass and top_wire patches were remade, and the
       pair_width patch applies as it was. The fault lp_switch holds the
       second diode's switch open, and supply_current_lp catches it.
     - faults of signoff/driver.toml and signoff/ip.toml, LVS of
       signoff/core.toml and signoff/ip.toml
   * - 27
     - CI on 2 cores would pass 40 minutes with the LP rows and the
       distortion runs at 19 corners.
     - high
     - The function deck keeps its 1 ns step only from 14 us and the
       settle deck its 0.5 ns step only near each edge and over each
       reference window, which takes 45 and 66 % off their CPU time at
       the 19 corners. The overload rows run at 19 corners, the
       distortion rows at the five locked corners and at 19 from make
       distortion. The LP rows run at eight corners in CI (the five
       locked corners, ff_1v62_cold_low, ff_1v62_hot_high and
       ss_1v98_hot_high) and at 19 from make lowpower.
     - doc/time_step.rst, and the CI time in the closing note of each
       landing
   * - 28
     - After an overload to the low rail at ss_cold the output takes
       1.11 us to return within 0.5 mV, because VBN reaches its diode
       MB0 only through the power-down switch xmsn, which runs below
       threshold at 1.62 V and -40 C.
     - high
     - xmsn is an nfet_01v8_lvt of 4/0.35 um: 445 uS at ss_cold and
       914 uS at the fast 1.62 V cold corners, against MB0's 113 uS
       (make switch_op). It is the only switch in series with a bias
       line, and no capacitor was needed. The return from the low clip
       now takes at most 235 ns at the 19 corners, and THD at 500 kHz
       at ss_cold went from -61.5 to -77.1 dBc.
     - overload_recovery at 19 corners, wake-up row, make switch_op,
       make distortion
   * - 29
     - An overload bench with a short hold reads a recovery of 0.89 us
       for a true 1.11 us.
     - high
     - bench/overload.spice drives VIN to VSS and to VDD through 50 ohm
       and holds each clip and each return 6 us, at a 0.5 ns step from
       each return edge through 2.1 us and over the last 1.3 us of each
       hold. The run fails unless the reference window agrees within
       0.05 mV with the window 1 us earlier, and when the exit from the
       band or a reference window lies in the coarse step.
     - overload_recovery row and the overload tests of
       tests/test_measure_time.py
   * - 30
     - A 1 us recovery does not make the next 1 MS/s sample good.
     - medium
     - overload_recovery holds 1 us (at most one 1 MS/s sample lost) and
       the stretch row overload_recovery_fast 300 ns (the next sample
       good). The stretch row is missed at 10 of the 19 corners, by the
       return from the clip at VDD (497 ns at ss_hot).
     - overload_recovery and overload_recovery_fast at 19 corners
   * - 31
     - The 0.15 % check on the CI step cuts lies below what the decks
       resolve.
     - medium
     - The cuts were judged at the 19 corners against a floor measured
       with today's decks at a slightly different fine step: 123 uV on
       the function error, against a tolerance of 150 uV (the driver's
       reltol of 1e-4 does not resolve 10 uV), and 0.06 ns on settling,
       against 0.5 ns. The cuts moved the figures by at most 126 uV and
       0.009 ns. The settle measure fails when its exit from the band or
       a reference window lies in the coarse step.
     - doc/time_step.rst, scripts/step_comparison.py, settle tests of
       tests/test_measure_time.py
   * - 32
     - A distortion reader that treats ngspice's rows as uniform samples
       misreads the deck.
     - medium
     - bench/distortion.spice runs at reltol 1e-5 with its maximum step
       no coarser than the grid (9.77 ns at 100 kHz, 1.95 ns at
       500 kHz). bench/measure_spectrum.py resamples onto that grid,
       takes one coherent window of two periods, and fails when the
       largest other bin lies within 10 dB of the THD. Its tests read a
       -60 dBc third harmonic on uneven time points within 0.1 dB.
     - distortion stretch rows at the five corners, make distortion at
       19, tests/test_measure_spectrum.py
