Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner with real loads. A second review
of the plan added one case about the output range. Each case that held
is listed here with the fix that was taken and the run that covers it.
The figures quoted are from ``signoff run signoff/driver.toml`` on the
schematic (five corners, fixed-seed mismatch).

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
     - Every PMOS in the signal path (M3, M4, M6, M8, M11) is
       pfet_01v8_lvt. X sits near 0.85 V at that corner.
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
     - I8 = I10 = 30 uA, 1.5 times the 20 uA tail, in both halves of the
       current buffer.
     - settling row (rising edges to 1.4 V) and function row at every
       corner
   * - 4
     - A 4 um M6 needs about 0.24 V of VSD at ss, 1.62 V and 105 C with
       VOUT at 1.4 V, where 0.22 V is left.
     - high
     - M6 is 187.5/1.5 um in moderate inversion (VSD sat near 0.14 V at
       typical). Headroom is checked at 105 C as well as -40 C.
     - gain row at ss_hot, settling row at ss_hot, supply rejection at
       1.4 V out (case 8)
   * - 5
     - A settling bench with 1 V output steps and the default reltol of
       1e-3 measures the wrong step with an error as wide as the band.
     - medium
     - Four 0.5 V output steps from 0.25 V input steps (0.9, 1.4, 0.9,
       0.4, 0.9 V), final value from a long hold in the same run,
       reltol 1e-5 and a 0.5 ns maximum step, worst of the four edges.
     - settling row and settling_fast stretch row
   * - 6
     - The model's Q goes as 1/Cc, and the MIM moves by about 11 % at the
       cap corners, so a model built on nominal Cc, R1 + R2 and CL is
       10 to 14 % off at ss_hot.
     - medium
     - The characterisation will read Cc, R1, R2, the capacitance at X
       and CL at the same corner, with separate rising and falling slew.
     - not built yet; model_agreement is in signoff/pending
   * - 7
     - The replica half adds its own random error. Four current sources
       of the buffer feed X and the diode node, and small sources at the
       higher buffer current give about 3.6 mV of offset alone.
     - medium
     - M8 and M11 are 192/6 um (1152 um2, gm/Id near 9) and M10 and M13
       are 24/4 um (96 um2, gm/Id near 10). Their gm/Id is a little above
       the 8 that was planned, because a lower one costs VDS sat that X
       and Y do not have at ff and 105 C; the larger area keeps the
       offset sigma at 1.37 mV against the 2.5 mV budget.
     - offset row, 30 samples at typical
   * - 8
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
