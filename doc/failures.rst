Design failures
===============

Each failure below was met while the first transistor-level cut was
brought up at the five corners. The cause and the fix are given, and
the fix is in the circuit as it stands.

Model bin with a negative Dsub
------------------------------

nfet_01v8 at exactly 1 um long with 1.5 um or 2 um fingers falls in
the kit's bin 21, whose Dsub is negative, and ngspice stops with a
fatal parameter check. M9, M12 and MB4 are 1.2 um long, which lands in
the next bin.

Peaking of 3 dB at typical
--------------------------

The first cut had Cc = 1 pF and M6 at 200/3 um from the method's
equations. The closed loop peaked by 3 dB at typical. The capacitance
at X is more than Cgs6 (the drains of M4, M8 and M9, and Cgd6 with the
second-stage gain across it), so the real wT6 was lower than the
design value and Q was near 1.3. We raised Cc and shortened M6, so that
gm6 over the total capacitance at X, not Cgg6 alone, gives Q near 0.7.

Poles at the inverting input and in the mirror
----------------------------------------------

To raise A0, the pair was lengthened to 40/2 um and the mirror to
24/6 um. Peaking rose to 3.3 dB. The pair's gate capacitance with
R1 || R2 (13 kohm) put a pole near 24 MHz in the feedback path, and the
mirror's gate capacitance put its pole near 6 MHz (both estimated by
hand from the operating point). The pair went back
to 30/1.5 um and the mirror to 20/1.5 um (mirror pole near 50 MHz), and
the gain was taken from M8 instead (see below).

Gain of -1.94 at ff and 105 C
-----------------------------

X sits at VDD - VSG6, and M6 is wide, so at ff and 105 C VSG6 is only
0.36 to 0.40 V. M4 (10/1.5 um) and M8 (12/4 um, VDS sat 0.49 V) were
in triode there, the first-stage gain fell to about 20 and the
closed-loop gain to -1.94. M4 became 20/1.5 um and M8 and M11 192/6 um,
with the bias diode MB2 and the VCB source MB3 at the same density. The
worst gain sample is now -1.984 at ff_hot. Because M8 carries three
times the current of M2, its gds counts three times at X, so M8 is the
longest device in the signal path.

Supply rejection of 19 dB at ss and 105 C
-----------------------------------------

The common-gate bias put Y near 0.63 V at ss and 105 C, so VCB was near
1.49 V and MB3 had 0.13 V across it. MB3 was in triode, VCB followed VDD
with a gain of 0.7, and the ripple reached the output through Y and Cc.
MB5 was widened from 1/5 um to 2/5 um, which puts Y near 0.44 V at that
corner and gives MB3 0.33 V. Supply rejection rose to 30.2 dB at 1.4 V
out and 38 dB at 0.9 V.

Supply rejection at 1.4 V out against gain at ff and 105 C
----------------------------------------------------------

At ss, 1.62 V and 105 C with 1.4 V out, M6 has 0.22 V across it and
carries 72.5 uA, so it sits at the edge of saturation and its gds sets
the supply rejection (30 to 31 dB). A shorter M6 (250/1.5 or 200/1 um)
raised it to 34 to 36 dB, but lowered VSG6 and raised gds6 at ff and
105 C, where the gain samples fell to -1.966 and -1.980. A wider M6
with more current (400/2 um at 100 uA) gave a better gain but 28 dB of
supply rejection. M6 stays at 250/2 um, with 31.3 dB against the 30 dB
limit and -1.984 against -1.98. Both margins are thin, and both rows
are met.

Sample switch near cut-off at ss and -40 C
------------------------------------------

In the function bench, a transmission gate with its bodies on the rails
left the sample 82 mV short at ss, 1.62 V and -40 C, because body effect
almost cut off both devices near 0.9 V. A wider gate injected 10 to
25 mV of charge. The track gate now has its bodies on the driver side,
with the NMOS in a deep n-well, and the error at that corner is 0.8 mV.
This is a fixture change, not a change to the IP.

Supply rejection of 29.7 dB at ff, 1.62 V and 105 C
---------------------------------------------------

With VOUT at 1.4 V the supply rejection at 1 MHz was 29.7 dB at
ff_1v62_hot_low, 30.0 dB at ff_1v62_hot_high and 31.3 dB at ss_hot
(``signoff sim signoff/crossings.toml psrr --schematic``). Moving only
the source of MB3 to a clean supply dropped it to 11.9 dB, which looked
like two large paths that cancel. They are not paths of the circuit.
MB3's gate VBP comes from the MB2 diode and the gate capacitance of M8
and M11, all on VDD, so it follows the supply (0.997 of the pin ripple
at 1 MHz). Holding only the source still puts the whole ripple across
VSG of MB3, and VCB then moves by 2.6 times the ripple. The same happens
to any PMOS of a mirror whose source alone is held still.

We found the real paths with ngspice runs of local copies of the psrr
deck from that run, holding one bias node at its DC value, or sweeping
the output level. Both paths add to each other.

* M6 at the edge of saturation. At ff_1v62_hot_low with 1.4 V out, M6
  has 0.222 V across it against a VDS sat of 0.199 V (gm/gds 9.2). The
  loop cancels the ripple current through its gds by moving X against
  Cgs6 + Cgb6 (2.0 pF), and the pair must supply that charge, so the
  error grows with frequency. Lowering VOUT from 1.40 to 1.36 and 1.32 V
  raised the rejection from 29.7 to 34.6 and 38.2 dB. With VCB and VBP
  both made ideal it was still 30.7 dB.
* Ripple on VCB. MB3 has only 0.12 to 0.16 V over VDS sat at 1.62 V and
  105 C, and its output conductance (1.3 to 2.0 uS) feeds the 25 kohm of
  MB4 with MB5 in triode. VCB carried 4.2 % of the pin ripple at
  ff_1v62_hot_low and 6.3 % at ss_hot, and Y and Cc took it to X.
  Holding VCB at its DC value raised the rejection at 1.4 V out from
  29.7 to 30.8 dB and from 31.3 to 34.1 dB, and at 0.9 V out from 44.7
  to 55.2 dB and from 41.0 to 57.7 dB.

Attempts
^^^^^^^^

Attempt 1 is in bias_network. We first tried to give MB3 more headroom
in diagnosis decks. MB5 at 3/5 um lowers Y to 0.21 V at -40 C, where M10
keeps only 65 mV over VDS sat, and lvt devices for M9, M12 and MB4 only
took the VCB ripple from 4.2 to 3.1 %. We kept MB3 and put an RC between
the MB3/MB4 node (VCBG) and VCB instead: res_high_po_0p35 of 300 um
(300 kohm) and a 20/15 um nfet_01v8 gate (2.3 pF), with the power-down
pull-down on VCB. The first sample still comes 4 us after power-down
release. The other attempts change one line of an op-amp block and were
run from a copy of the project in build/ with ``signoff sim
signoff/crossings.toml psrr ac loop gain`` at ff_hot, ff_1v62_hot_low,
ff_1v62_hot_high, ss_hot, ff_1v62_cold_low, ff_cold and ss_cold, on
top of attempt 1.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 12 12 20

   * - Attempt
     - Rejection (dB)
     - Worst gain sample
     - Peaking (dB)
     - Gain margin (dB)
     - Result
   * - 1, VCB filter
     - 30.6
     - -1.9834
     - 0.67
     - 11.9
     - kept, VCB ripple down to 1.0 to 1.2 %
   * - 2, M6 187.5/1.5 um
     - 33.8
     - -1.9821
     - 0.00
     - 13.1
     - kept
   * - 3, M6 250/1.5 um
     - 34.3
     - -1.9797
     - 0.00
     - 12.9
     - gain missed, VSG6 lower
   * - 4, M6 250/1.2 um
     - 36.1
     - -1.9752
     - 0.00
     - 13.6
     - gain missed
   * - 5, M6 200/1.2 um
     - 36.1
     - -1.9784
     - 0.00
     - 13.8
     - gain missed
   * - 6, tail M5 24/4 um (30 uA)
     - 32.7
     - -1.9837
     - 2.46
     - 9.3
     - peaking and gain margin missed
   * - 7, tail 30 uA and M6 187.5/1.5 um
     - 35.5
     - -1.9825
     - 0.44
     - 10.3
     - gain margin below the 11 dB reserve

Attempt 1 was judged at all 19 corners with ``signoff sim
signoff/crossings.toml psrr ac loop gain settle function supply -j 3``,
and attempt 2 with the same command. Attempt 2 keeps W/L of M6 at 125,
so VSG6 and the headroom of M4 and M8 do not change, and it cuts the gate
area of M6 by 44 %. Every output level and corner now has at least
33.8 dB (ff_1v62_hot_low at 1.4 V out), and at least 54 dB at 0.4 and
0.9 V out.

Attempt 2 has side effects that the op-amp sizing must take up.

* gm6/Cgg6 at typical rises from about 400 to 730 Mrad/s, so Q falls
  below 0.707 and condition (24) of the current-buffer method no longer
  holds with the present gm9 and Cc. Peaking is 0 dB at every corner,
  the least bandwidth fell from 9.51 to 8.95 MHz (ff_1v62_hot_high) and
  the phase margin rose from 55 to 65 deg.
* The worst gain sample moved from -1.9834 to -1.9821 at
  ff_1v62_hot_low, because gm6/gds6 at the edge of saturation is lower
  with the shorter channel.
* The function error at ff_1v62_hot_low rose from 5.7 to 6.7 mV, and
  settling fell from 157 to 132 ns.

After the fix
^^^^^^^^^^^^^

The same diagnosis decks, run on the attempt 2 netlists, show that
removing a path now raises the rejection or leaves it within 0.4 dB at
1.4 V out.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Case, 1 MHz
     - ff_1v62_hot_low, 1.4 V
     - ss_hot, 1.4 V
     - ff_1v62_hot_low, 0.9 V
     - ss_hot, 0.9 V
   * - as designed
     - 33.8
     - 37.3
     - 54.7
     - 55.9
   * - VCB held at its DC value
     - 34.1
     - 37.9
     - 57.9
     - 61.2
   * - VBP made to follow the pin exactly
     - 33.5
     - 36.8
     - 51.8
     - 52.5
   * - source of MB3 alone held clean
     - 23.6
     - 23.7
     - 21.6
     - 22.6

The last row is still low for the reason given above (VCB then moves by
0.5 to 0.56 times the ripple, through the filter). Under mismatch the
rejection at 1.4 V out spreads over 31.7 to 35.4 dB at ff_1v62_hot_low
and 35.0 to 39.0 dB at ss_hot (20 fixed seeds of the psrr deck with
MC_MM_SWITCH=1). The spread follows VOUT, which the offset moves by about
10 mV, because M6 sits at the edge of saturation. Before the fix the
same seeds gave 29.0 to 31.0 dB at ff_1v62_hot_low.

The 30-sample offset row at typical moved from 1.37 to 1.87 mV
(``signoff sim signoff/driver.toml offset``). The two filter devices
change the order of the mismatch draws. With ``--samples 100`` the
sigma is 1.69 mV before and 1.70 mV after attempt 1. The noise stretch
row fell from 352 to 328 uVrms at typical and from 432 to 395 uVrms at
ff_hot (``signoff sim signoff/driver.toml noise``).
