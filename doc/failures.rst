Design failures
===============

Each failure below was met while the circuit was brought up, first at
the five corners and then at the 19 corners of signoff/driver.toml.
The cause and the fix are given. Where a later section replaced a fix,
the earlier section says so.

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
longest device in the signal path. (Replaced: M8 and M11 are now
standard-Vt devices, see "Loop gain at ff and 105 C".)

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
are met. (Replaced: M6 is now 187.5/1.5 um, see "Supply rejection of
29.7 dB at ff, 1.62 V and 105 C".)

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
(``signoff sim signoff/driver.toml psrr --schematic``). Moving only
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
signoff/driver.toml psrr ac loop gain`` at ff_hot, ff_1v62_hot_low,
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
signoff/driver.toml psrr ac loop gain settle function supply -j 3``,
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

The 19-corner schematic run
---------------------------

The figures in the sections below come from one command per bench,

::

    signoff sim signoff/driver.toml BENCH --schematic -j 6 --corner \
      tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_1v62_cold_low,ss_1v62_hot_low,\
      ss_1v98_cold_low,ss_1v98_cold_high,ss_1v98_hot_low,ss_1v98_hot_high,\
      ff_1v62_cold_low,ff_1v62_cold_high,ff_1v62_hot_low,ff_1v62_hot_high,\
      ff_1v98_cold_high,ff_1v98_hot_high,tt_low,tt_high

for BENCH in loop, ac, psrr, gain, settle, function, supply and noise,
called "the 19-corner run" below. Operating points were printed with
ngspice from the run decks that it leaves, with the .control block
replaced by an op analysis. The design targets on the schematic are
reserves for extraction: every gain sample within 0.8 % of -2, supply
rejection of at least 33 dB, peaking of at most 0.8 dB, phase margin of
at least 50 deg, gain margin of at least 11 dB, and a low-frequency loop
gain B·A0 of at least 200 with VOUT at 0.9 V.

Loop gain at ff and 105 C
-------------------------

On the first cut (with the supply rejection fix below), the 19-corner
run gave B·A0 of 208.7 at ff_1v62_hot_low with VOUT at 0.9 V, 121.4 at
ff_hot with VOUT at 0.4 V and 75.1 at ff_1v62_hot_low with VOUT at
1.4 V. The worst gain sample was -1.9821 at ff_1v62_hot_low, outside the
0.8 % target. X sits at VDD - VSG6, and with the lvt M6 that is only
0.34 to 0.37 V below VDD at ff and 105 C. The lvt M8 (192/6 um) had
0.34 V across it with a gds of 4.3 uS, the mirror M4 2.2 uS, against
1.4 uS for M2, so the first stage gave about 35. At the 1.4 V end M6
itself is at the edge of saturation (gm/gds near 9), so the first stage
must carry the gain there.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Attempt
     - Worst gain sample
     - B·A0 at 0.9 V
     - Supply rejection (dB)
     - Gain margin (dB)
     - Result
   * - first cut
     - -1.9821
     - 208.7
     - 34.1
     - 13.2
     - gain target missed
   * - A, M6, M3 and M4 standard-Vt pfet_01v8
     - -1.9809
     - 173
     - 16.1
     - not run
     - rejected: at -40 C and 1.62 V VSG6 is 1.19 V, X falls to 0.43 V
       and the pair leaves saturation (ff_1v62_cold_low)
   * - B, M8, M11, MB2, MB3 standard-Vt at 192/6, 64/6, 96/6 um, mirror
       16/1.25 um, M10 and M13 20/4 um, M9 and M12 10/1.2 um
     - -1.9871
     - 305.6
     - 35.1
     - 13.2
     - targets met, but start-up failed the supply bench (next section)
   * - C, B with M8 and M11 96/3 um, MB2 32/3 um, MB3 48/3 um, 100 kohm
       VCB filter
     - -1.9871
     - 302.2
     - 35.3
     - 13.2
     - kept, then changed for noise (below)

Attempt A confirms the rule of the plan that M6 and the mirror are lvt.
The current sources M8, M11, MB2 and MB3 only set the gate voltage VBP,
so a standard-Vt device there costs nothing at -40 C, and its higher
threshold at the same VSD sat gives a lower gds: 0.96 uS for M8 at
ff_1v62_hot_low with 0.41 V across it (attempt C). With M8 taking more
of the 20 uA tail's share, the mirror carries only I1 + I12 - I11 (about
5 uA), so its gds at X halves as well.

Start-up slower than the supply bench's window
----------------------------------------------

Attempt B failed the supply bench at tt and most other corners. The
bench ramps VDD from 0 in 1 us and reads the current between 2 and 5 us.
VBP carries about 27 pF of gate (M8 and M11 at 192/6 um, MB2 and MB3),
which MB1's 10 uA must slew by about 1.2 V, and while the bias settles
the loop swings from rail to rail. The first cut already needed 1.0 to
1.3 us at tt to settle, and with the 300 kohm VCB filter (0.7 us) it
failed at ss_cold (154 mV short). A shorter filter alone (100 or 30
kohm) mended tt but not ss_cold. Attempt C shortened M8, M11, MB2 and
MB3 to 3 um channels at the same W/L (four times less gate on VBP) and
kept a 100 kohm filter (0.23 us). The supply bench then passed at all 19
corners. With the standard-Vt MB3 the filter is worth under 1 dB of
supply rejection (35.1, 34.8 and 34.4 dB at ff_1v62_hot_low for 300,
100 and 30 kohm), so the shorter filter costs little.

Noise stretch row
-----------------

The noise stretch row (350 uVrms from 1 Hz to 10 MHz) was 386 uVrms at
ff_hot with attempt C, 321 at tt. A .noise run at ff_hot with per-device
totals gave M10 and M13 42 % of the output noise power, the pair 21 %,
M8 and M11 19 % and R1 and R2 11 %. The noise current of each source
scales with its gm, so the attempts lowered the buffer currents. Each
row is on top of the one before.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 10 20

   * - Attempt
     - Noise at ff_hot
     - Bandwidth (MHz)
     - Gain margin (dB)
     - Settle, least I(M9)
     - Result
   * - N1, I10 = 15 uA (M10 12/4 um), I8 = 20 uA (M8 64/3 um)
     - 332.3
     - 8.36
     - 11.34
     - not run
     - gain margin and bandwidth thin (five corners)
   * - N2, M9 and M12 16/1.2 um
     - 334.1
     - 8.50
     - 11.72
     - not run
     - systematic offset -0.67 mV at tt
   * - N3, mirror 12/1.25 um, at the current density of M6
     - 332.5
     - 8.39
     - 11.69
     - not run
     - offset -0.43 mV; extracted core bandwidth 8.08 MHz at ss_hot
   * - N4, M9 and M12 24/1.2 um, Cc 23.5 um square
     - 337.8
     - 9.13
     - 11.80
     - 0.37 uA at ff_cold
     - rejected: M9 almost cuts off on rising steps
   * - N5, I10 = 20 uA (M10 16/4 um), I8 = 25 uA (M8 80/3 um)
     - 367.0
     - 9.36
     - 12.94
     - 3.2 uA at ss_cold
     - noise missed
   * - N6, tail 25 uA (M5 20/4 um), mirror 20/1.25 um, I10 = 25 uA
       (M10 20/4 um), I8 = 30 uA (M8 96/3 um), Cc 26.3 um square
     - 335.6
     - 8.96
     - 13.46
     - 2.7 uA at ss_cold
     - kept

Bandwidth and gain margin are the least of the 19-corner run (N1 of the
five corners tt, ss_cold, ss_hot, ff_hot and ff_1v62_hot_low). N4 met
every target on the schematic, but M9 carried only 0.37 to 0.66 uA at its least
on the settle bench's rising steps at tt, ss_hot and ff_cold (ngspice run of the settle deck with
the drain current of M9 saved), against 9.2 uA with attempt C: the Cc
current of a rising step, about 15 uA, took nearly all of I10. That is
the failure that the design review's case 3 warns of, and with the core
extracted the settling at ss_cold rose to 178 ns against 130 ns on the
schematic. N5 gives M9 back 3.2 to 5.6 uA on those steps. On the function
bench M9 cuts off for a moment at 20 us, where a rising step meets the
charge of the sample capacitor, with every variant, C included; the
function error stays under 1.8 mV.

N5 left the row at 367.0 uVrms. The noise that a buffer source refers to
the input goes as its gm over gm1 squared, and the Cc current of a
rising step, which I10 must exceed, goes as Cc and so as gm1 at a fixed
gain-bandwidth. Raising the tail, Cc and the buffer currents together by
a quarter (N6) therefore lowers the noise of the sources as 1/gm1 without
taking M9 nearer cut-off, at 20 uA more supply current. N6 meets the row
at all 19 corners on the schematic (335.6 uVrms at ff_hot) and on the
extracted core (334.0 uVrms at ff_hot, ``signoff run
signoff/driver.toml``). The offset sigma of the 30-sample row rose from
1.35 to 2.06 mV (limit 4 mV) on the extracted core.

Bandwidth at ss and 105 C
-------------------------

The quieter buffer sources of N1 to N3 raised the phase margin at ss_hot
to 74 to 76 deg. The closed loop was then overdamped and its bandwidth
fell to 8.39 MHz on the schematic and 8.08 MHz on the extracted core
(``signoff run signoff/core.toml``). A wider M9 (24/1.2 um) raised gm9
and the gain margin, and Cc went from 24 to 23.5 um square (about 4 %
less), which lowered the phase margin at ss_hot to 72 to 74 deg and
raised the bandwidth to 9.13 MHz on the schematic and 8.83 MHz
extracted. With N5 the extracted core gave 9.07 MHz at ss_hot, and with
N6, whose Cc grew with gm1, it gives 8.63 MHz (``signoff run
signoff/core.toml``).

Metal3 column below minimum area
--------------------------------

With the smaller M8 and M11 the four rows that held them were mostly
empty n-well, so layout/core.py now folds the 16 fingers into one row
(opamp from 8630 to 4989 um2 with the sizes of N5). The VBP column of
metal3 then met one bus only and was 0.4 by 0.4 um, which KLayout's
m3.6 and Magic's met3.6 (0.24 um2) flagged in ``signoff run
signoff/core.toml``. A column that meets one bus is now drawn at least
0.8 um long.

Model bandwidth from the method's equations
-------------------------------------------

The model's first parameters were the method's (33) to (35), with the
total capacitance at X for Cgs6 and Cc, R1, R2 and CL measured at the
corner. Its bandwidth was 19.5 to 26.4 % below the transistors' at tt,
ss_hot and ff_cold (the model bench of signoff/driver.toml, 0.9 V out).
Those equations hold only under the condition (24), and the operating
point gives gm9/(Cc + Cy) at 0.36 to 0.44 of gm6/Cx. They also leave out
the inverting input's 0.21 pF, which puts a pole near 55 MHz in the
feedback path with R1 || R2, and the mirror's diode node D (0.27 pF on
1/gm3), which delays the half of the pair's current that M1 carries.
Each of these lowers the phase margin, so the transistors' Q is higher
than (35) gives. Three more attempts followed, each measured at the
same three corners.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Attempt
     - Error at tt, ss_hot, ff_cold
     - Result
   * - M1, (34) and (35) as they stand
     - 23.4, 19.5, 26.4 %
     - missed
   * - M2, the method's network with INN and Y added, wo and Q of the
       two-pole loop with the network's crossover and phase margin
       (the relation of the method's Section 2)
     - 14.2, 12.1, 15.8 %
     - missed; the network's phase margin was 78 deg at tt against 72
       deg from the loop bench
   * - M3, M2 with the mirror node D
     - 8.3, 6.3, 10.6 %
     - missed at ff_cold; the network alone is within 3.4 %, and the
       two-pole reduction gives away the rest
   * - M4, M3's network, with wo and Q of the second-order response
       that passes through the network's -3 dB point with the network's
       phase there
     - 2.9, 3.2, 1.8 %
     - kept; 5.4 % at its worst (ss_cold) over the 19 corners
       (``signoff sim signoff/driver.toml model`` at every corner)

The node capacitances are measured rather than summed from device
parameters. The characterisation holds X, D, Y, INN and VOUT at their
operating point with voltage sources and puts 1 V of AC on one at a
time. At 1 MHz the Y probe read a negative capacitance, because the VCB
filter's corner (near 0.7 MHz) makes the bias line move with Y and M9
answers with a current in quadrature. The probes run at 10 MHz, near
the bandwidth, where that line is held by its capacitor.

Overcompensated loop at every corner
------------------------------------

With Cc at 26.3 um square the model bench's fit gave Q of 0.49 at
ss_hot, 0.57 at tt and 0.65 at ff_cold, with 68 to 74 deg of phase
margin. The closed loop was overdamped at every corner and the least
bandwidth, 8.63 MHz at ss_hot, was only 0.63 of wo there. This is the
loop that the closed-loop method replaces, and it cost bandwidth. Cc was
set again by the method at the corner of least bandwidth, on the worst
peaking over the 19 corners and the three output levels. The trials
below changed Cc alone, on a copy of the project, and ran ``signoff sim
signoff/crossings.toml ac loop noise model --schematic`` at the 19
corners. The model bench stopped at every corner on a negative X to OUT
coupling (see "Negative coupling from X to OUT"), so its Q comes from a
second run of the same copies with that gate lifted.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Cc
     - Least bandwidth (MHz)
     - Worst peaking (dB)
     - Q at ss_hot
     - Least phase margin (deg)
     - Least gain margin (dB)
     - Worst noise (uVrms)
   * - C1, 22.5 um square
     - 14.99
     - 0.73
     - 0.74
     - 55.0
     - 10.92
     - 363.6
   * - C2, 23.3 um square
     - 13.48
     - 0.27
     - 0.66
     - 58.3
     - 11.54
     - 357.3
   * - C3, 24.0 um square
     - 12.23
     - 0.03
     - 0.60
     - 61.0
     - 12.04
     - 352.3

The least bandwidth is at ff_1v62_hot_high in all three, with ss_hot
close behind, and the worst peaking, phase margin and gain margin are at
ff_1v62_cold_low. C1 leaves too little of the 0.8 dB of peaking for
extraction and misses the 11 dB gain margin, and C3 puts Q under 0.65
at ss_hot. C2 is kept: Q is 0.66 at ss_hot and 0.73 at
ff_1v62_hot_high, inside the window of 0.65 to 0.69 at the slow corner.
The noise stretch row was missed at 357.3 uVrms (ff_hot), which the
buffer sinks then took back.

Noise of the buffer sinks
-------------------------

With the method's Cc the per-device noise totals at ff_hot (ngspice
``.noise`` from 1 Hz to 10 MHz with ``print all`` on the noise2 plot, on
the copy of C2) gave M10 and M13 36 % of the output noise power, M1 and
M2 24 %, M8 and M11 17 % and R1 11 %. They shared VBN
and its 4 um channel with MB0, M5 and M7, so their gm/Id was the line's
(about 10), and a smaller W/L on VBN would have lowered I10, not gm/Id.
The sinks now have a gate line of their own, VBS, from an nfet_01v8
diode MB7 at a tenth of their W/L, fed by MB6, a quarter of MB2 on VBP.
MB7 and the sinks are 5 um long. The trials ran on a copy with Cc at
23.3 um square (``signoff sim signoff/crossings.toml ac noise loop
model supply psrr --schematic`` at the 19 corners).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Attempt
     - I10 at tt (uA)
     - Supply at tt (uA)
     - Worst noise (uVrms)
     - Result
   * - S1, M10 and M13 10/5 um, MB7 1/5 um at 2.5 uA
     - 29.4
     - 181.4
     - 334.4
     - rejected: the narrow MB7 ran the sinks 18 % high, and the
       supply current rose past 171 uA
   * - S2, MB7 1.2/5 um, and the common-gate bias at 12.5 uA (MB3
       40/3 um, MB4 and MB5 scaled with it, so VCB keeps its level)
     - 24.0
     - 168.1
     - 327.7
     - I10 under the tail's 25 uA
   * - S3, MB7 1.15/5 um
     - 25.1
     - 170.4
     - 329.1
     - kept

With S3 the same noise totals give M10 and M13 24 % of 328.3 uVrms at
ff_hot, so their noise power fell to 0.56 of what it was. S3 meets every
row on the schematic at the 19 corners (the same configuration with
every bench), and the noise row at 330.1 uVrms at
its worst (ss_1v98_hot_high) on the extracted core (``signoff run
signoff/driver.toml``). The sinks run at
gm/Id of 4.8 to 6.8 over the corners, and their VDS sat of 0.23 to
0.35 V leaves Y 0.12 V or more with 1.4 V out (least at ss_cold, 0.17 V
at ss_hot and 0.18 V at ff_1v62_hot_low, from the operating point with
the schematic's device names). The loop gain at 0.9 V out rose, because
the mirror carries 7.5 uA instead of 8 uA: its least is 338 at
ff_1v62_hot_low. On the settle bench's rising steps M9 keeps 2.8 uA or
more at the 19 corners (2.81 uA at ff_1v62_cold_high, from a copy of the
settle deck that also saves the drain current of M9, run with
``--schematic``).

Negative coupling from X to OUT
-------------------------------

With Cc at 23.3 um square the model bench stopped at every corner with
"cxo = -3.06e-15 is not a positive number". The coupling from X to OUT
is Cgd6 and the wiring, a few fF, and the probe at 10 MHz reads it as a
small difference of large currents, so a sound change of Cc moved the
reading through zero. The characterisation now takes a coupling that
reads below zero as zero and prints the raw reading, and it fails only
on a reading below -1 % of the capacitance at X, or on a node total or
Cc that is not positive. In the driver run six corners read between
-4.5 and 0 fF.

Buffer sink found by its gate
-----------------------------

The model bench found M10 as the device gated by VBN between Y and VSS.
With the sinks on their own line VBS it would have stopped at every
corner. It now finds the sink by its place: a MOSFET from Y other than
M9, down to VSS directly or through resistors or channels in series.
The tests hold a sink on its own line, a degenerated one, and cases that
must fail (no sink, two candidates, a branch on the degeneration node).

Top-level wires on shared columns
---------------------------------

The first top cell failed DRC and LVS of signoff/ip.toml (metal3
spacing and a short of VBP to VBS, and of OUT to IBIAS). Two things had
gone wrong in layout/top.py. The VDD column on the left ran through the
left edge of bias_network, where its 2 um via stack met the PDB stub and
a metal2 bus of the cell. And a metal3 riser from bias_network shared a
column with a metal3 drop from the opamp (IBIAS under OUT, VBP under
VBS, VCB under INN) while its track lay above the drop's track, so the
two overlapped between the tracks. The cells now start to the right of
the VDD column, the tracks are ordered so that every riser's track lies
below the track of a drop in its column, and the script stops with the
two nets named when an order breaks that rule.

VBN held through a switch below threshold
-----------------------------------------

After an overload to the low rail at ss_cold the extracted core took
1.11 us to return within 0.5 mV of 0.9 V, and the whole bias network
moved with it (VBN up 44 mV, VBP down 35 mV, VCB and VBS up 72 and
62 mV, about 2 us to return). VBN reached the diode MB0 only through the
power-down switch xmsn, a standard nfet_01v8 of 1/0.15 um with its gate
at VDD and both ends near 0.78 V. At 1.62 V and -40 C its threshold with
the body effect is 0.966 V against 0.84 V of gate drive, so its gds was
5.7 uS against MB0's gm of 113 uS, and the charge that M7 puts on VBN as
it leaves triode stayed there. xmsn is now an nfet_01v8_lvt of
4/0.35 um, which gives 445 uS at ss_cold and 914 uS at the fast 1.62 V
cold corners (make switch_op). No capacitor was added. It is the only
switch in series with a bias line; the others pull a line to a rail in
power-down and are off otherwise.

The return from the low clip at ss_cold fell to 194 ns on the extracted
core (signoff sim signoff/driver.toml overload at the 19 corners), and
the wake-up from power-down to 1751 ns there (signoff sim
signoff/driver.toml powerdown --corner ss_cold).

Overload recovery from the clip at VDD
--------------------------------------

The stretch row overload_recovery_fast (300 ns) is missed at 10 of the
19 corners, all by the return from the clip at VDD: 497 ns at ss_hot,
476 ns at ff_1v62_hot_high and 324 ns at tt (signoff sim
signoff/driver.toml overload at the 19 corners). With the output
clipped at VDD the pair pulls X down to 0.13 V, M9 goes into triode and
Y follows X from 0.52 to 0.12 V (ss_hot, schematic, with X, Y and VCB
saved). When the input returns, Y jumps back and its gate-source
capacitance kicks VCB up by 36 mV. VCB then settles through the
100 kohm filter and its 2.3 pF with a time constant of about 0.35 us,
and VOUT follows at about 1/23 of the VCB error, 0.86 mV at 300 ns and
0.47 mV at 500 ns. The 1 us row is met at every corner.

Two attempts ran on the schematic, on copies, and neither was taken:

- A shorter filter, 50 and 25 kohm in place of 100 kohm (ss_hot). The
  return from the clip at VDD took 422 and 362 ns, but the return from
  the clip at VSS rose from 222 to 417 and 443 ns, so the worst return
  did not improve.
- A larger capacitor with the filter's time constant kept, so that the
  same kick moves VCB less (overload bench at the 19 corners). With
  50 kohm and twice the capacitor the worst return was 293 ns
  (ff_1v98_hot_high), too close to 300 ns to hold on the extracted
  cells. With 25 kohm and four times the capacitor it was 249 ns
  (ff_hot), and the wake-up at ss_hot rose from 2.04 to 2.72 us. That
  capacitor is 1200 um2 of gate in place of 300 um2. It does not fit
  the capacitor column of bias_network, and the wider cell would not
  fit the notch beside Cc in the top cell, so it would take a new
  placement of the whole IP.

Keeping Y from collapsing during the clip would need a clamp at X or Y
inside the opamp cell, which has not been tried.

CPU load without pulses
-----------------------

The CPU load of bench/fixture.spice was written as pulse(0 8m 0.5n 1n
1n 0 20n). ngspice takes a pulse width of 0 as none given and so as the
length of the run, and the source stepped to 8 mA at 1.5 ns and stayed
there. The function bench therefore loaded the VDD pin with a steady
8 mA and no 50 MHz ripple. The width is now 1 ps, which gives the 2 ns
triangles, and the function deck starts them at 14 us with its fine
step, because pulses through the start-up took 87 s of CPU at tt against
38 s. At tt the worst function error moved from 0.610 to 0.587 mV
(signoff sim signoff/driver.toml function --corner tt).

Low-power bandwidth at the hot corners
--------------------------------------

The first cut of the low-power mode halved every mirrored current and
added three fingers of M7's unit to the sink on VBL. On the schematic
at LP high the worst bandwidth was 6.13 MHz at ss_hot and 6.13 MHz at
ff_1v62_hot_high, against 6 MHz (signoff sim signoff/driver.toml ac
loop --schematic --at lp=1 at the 19 corners). Full power loses about
4 % from the schematic to the extracted cells at those corners (13.72
against 13.17 MHz at ss_hot), so the drawn cells would have missed by
about 0.1 MHz. The loop's crossover fell with gm1 to 0.57 of full power
(4.7 against 7.9 MHz at ss_hot, 1.4 V out), while the poles past it
hardly moved, so the phase margin rose from 69 to 79 degrees and the
closed loop lost the lift that a lower margin gives it. The response is
overdamped at every corner in this mode and never peaks.

Three attempts ran on schematic copies, at ss_hot, ff_1v62_hot_high
and tt:

- Two fingers of M7's unit in place of three, so that M6 carries less
  at 1.4 V out and the second pole falls a little: 6.18 MHz, with 96.2
  uA at typical.
- No M7 section at all, as a bound on what the sink can give: 6.30 MHz.
  The section is needed for the falling slew and Q at 0.4 V out, so
  this was only a measurement.
- A tail section on VBL beside the M7 section, so that gm1 falls less
  than the other currents. A whole finger of M5's unit gave 8.05 MHz
  but 99.4 uA at typical against 100. Half a finger (2.5/4 um, 1.56 uA)
  gave 6.98 MHz at ss_hot and 97.6 uA, and was taken with the two M7
  fingers. Three M7 fingers with the half finger took the supply current
  to 100.2 uA.

Low-power distortion at ff_hot
------------------------------

With LP high THD at ff_hot is -61.1 dBc at 100 kHz and -56.4 dBc at 500
kHz, against the -62 dBc of the stretch rows, nearly all of it HD2
(signoff sim signoff/driver.toml distortion --schematic --at lp=1, at
the five locked corners; the other four corners are at -64.5 dBc or
better). The second stage is class A. At half current M6 carries 35 uA
at mid-scale, and R2's current (plus or minus 12.5 uA with the low
passives) and the load's current swing it by nearly half of that, so
gm6 is modulated over each period, and the lower loop gain of this mode
corrects less of it. More sink current is the direct fix, and the
supply current at typical leaves no room for it. At ff_hot on the
schematic three M7 fingers gave -62.8 and -57.4 dBc (no tail section)
and -62.6 and -57.8 dBc (with it), and a whole tail finger with two M7
fingers gave -60.8 and -56.7 dBc. The misses stay printed in
signoff/pending.

Clipped output with LP high
---------------------------

The overload measure first required the clipped output within 0.2 V of
its rail. With LP high at 1.98 V the low clip sat at 0.28 V (ff_cold)
and 0.21 V (ff_hot), and the measure stopped there. With the input at
VDD the feedback network takes (VDD - VOUT)/60 kohm, about 28 uA, from
the output, against a sink of 35 uA, so M7 runs into triode well above
VSS. The amplifier is still fully overloaded (X at VDD, M6 off), and
the measure now asks that the clipped output lie at least 50 mV beyond
the end of the 0.4 to 1.4 V range that it was driven past.

Low-power noise at the hot corners
----------------------------------

With LP high the output noise is 363 uVrms at ff_hot on the extracted
cells, against the 350 uVrms of the stretch row noise_lp (signoff run
signoff/driver.toml, eight corners). At half current the pair keeps
only part of its gm and the buffer sources keep more of theirs, so the
noise that they refer to the input rises, while the loop still passes
most of the 10 MHz band. Each attempt ran on a schematic copy (signoff
sim signoff/driver.toml noise --schematic --at lp=1, ff_hot and
ss_1v98_hot_high):

- Three fingers of M7's unit and no tail section: 378.0 and 360.2
  uVrms.
- Two fingers of M7's unit: 378.9 and 361.0 uVrms.
- Two fingers and half a finger of M5's unit on VBL, the built design:
  364.7 and 350.8 uVrms.

A whole finger of M5's unit gave 350.5 and 340.0 uVrms, but 99.4 uA at
typical against the 100 uA of supply_current_lp, so it was not taken.
The miss stays printed in signoff/pending.

Tap implant flush with a free end
---------------------------------

The tap column beside Cc in bias_network starts at 1.49 um, above the
n-well strip, with no tap row at that end. layout/primitives.py drew a
tap column's implant only between the column's ends, so there the psdm
ended flush with the tap, against the kit's 0.125 um enclosure of a tap
by its implant (psd.5a). It stood at (72.105, 1.49) in bias_network
and at (79.105, 35.98) in mahogany_driver. signoff's drc check passed
both cells. tap_column now draws the implant 0.125 um past both ends of
the column; at an end in a tap row it lies within the row's own
implant. The drawn cells differ from the old ones only by that
0.66 by 0.125 um of psdm, and Magic's extraction of mahogany_driver is
the same, line for line.
