Harmonic distortion
===================

The driver's distortion is the distortion of its continuous output into
the 2 pF load. It is not taken from a sampled record, because sampling a
500 kHz tone at 1 MS/s would fold every harmonic onto the fundamental or
DC. The output stage is class A, so the output current swings M6 about
its bias, and the loop gain at each harmonic divides what the stages
generate.

Bench
-----

bench/distortion.spice is the settle bench's fixture (source_50 on VIN
and VREF, the package on VDD, 10 uA into IBIAS, 2 pF on VOUT) with a
sine on VIN. The input pin swings 0.25 V about VREF, so VOUT spans 0.4
to 1.4 V. The deck makes two transient runs, one at 100 kHz and one at
500 kHz, each at reltol 1e-5:

.. list-table::
   :header-rows: 1
   :widths: 14 20 20 18 28

   * - Tone
     - Start-up
     - Record
     - Maximum step
     - Grid
   * - 100 kHz
     - 10 us (one period)
     - 10 to 30 us
     - 9.77 ns
     - 1024 points a period, 9.77 ns
   * - 500 kHz
     - 8 us (four periods)
     - 8 to 12 us
     - 1.95 ns
     - 1024 points a period, 1.95 ns

bench/measure_spectrum.py reads each record and checks that its time
step is never coarser than the grid. It fails unless the record spans a
whole number of periods of the deck's frequency (at least two) to within
one grid step. It then resamples the output and the input pin by a cubic
through the four nearest points onto the grid of the last whole periods,
and takes one DFT of that coherent window. The input's largest bin must
be the deck's fundamental, and the output tone must be 1.5 to 3 times
the input tone. THD is the power sum of harmonics 2 to 9 against the
fundamental, and HD2 and HD3 are printed beside it, all in dBc. The
floor is the largest bin that is not DC, the fundamental or a harmonic,
and the reader fails when it lies within 10 dB of the THD. A start-up
that has not died out in the window raises the floor, so the check also
guards the start-up time. The DFT is written in the reader (radix 2
down to an odd length), so the reader needs only the standard library
and CI installs nothing for it.

At ss_cold, successive periods of 500 kHz differ by 5 uV after two
periods and by 0.03 uV after three. The floor reads -210 to -237 dBc at
the 19 corners. It shows how exactly the record repeats, not how
accurate it is. The accuracy was checked with a copy of the deck at
reltol 1e-6 and half the maximum step, on the same grid, at tt, ss_cold
and ff_hot (``signoff sim COPY.toml distortion --corner
tt,ss_cold,ff_hot -j 2``, the copy named as the distortion bench in a
copy of signoff/driver.toml). Every THD, HD2 and HD3 moved by 0.02 dB
or less.

The stretch rows thd_100k, hd2_100k, hd3_100k, thd_500k, hd2_500k and
hd3_500k of signoff/driver.toml judge the figures at the five locked
corners in CI. One run at a corner takes 7.5 s of wall time and 7.8
CPU-seconds for both tones together, of which 0.1 s is the reader
(``signoff sim signoff/driver.toml distortion --corner tt``).

Bound
-----

The rows hold -62 dBc, the ideal SNR of a 10-bit converter. The
specification's other figures are those of a 10-bit SAR ADC. Its noise
bound of 350 uVrms leaves a full-scale sine (0.354 Vrms) 60 dB of SNR,
and its settling band is 0.1 % of the step. A 12-bit converter would ask
-74 dBc, which the driver meets at 100 kHz at every corner but ff_hot
and ff_1v62_hot_low, and at 500 kHz at 10 of the 19 corners. The nine
that miss it at 500 kHz are the hot corners and tt_low.

Results
-------

The figures below are from ``make distortion JOBS=2`` at commit
c389504 (signoff 1.6c, 2026-12-25), after ``make layout``. It runs

::

    signoff sim signoff/driver.toml distortion --corner tt,ss_cold,...,tt_high -j 2 --out build/distortion

at all 19 corners of signoff/driver.toml, on Magic's capacitance
extraction of the three drawn cells, then prints the table below with
scripts/distortion_table.py and draws doc/spectrum.png. All figures are
in dBc. The run took 63 s of wall time and 108 CPU-seconds.

=================  ========  ========  ========  ==========  ========  ========  ========  ==========
Corner             THD 100k  HD2 100k  HD3 100k  Floor 100k  THD 500k  HD2 500k  HD3 500k  Floor 500k
=================  ========  ========  ========  ==========  ========  ========  ========  ==========
tt                 -81.3     -81.5     -94.3     -215.0      -75.4     -75.6     -90.4     -224.8
ss_cold            -86.4     -96.4     -88.1     -225.0      -77.1     -79.8     -83.6     -219.4
ss_hot             -77.3     -89.8     -79.3     -227.8      -66.9     -73.3     -71.1     -217.6
ff_cold            -79.6     -79.7     -97.1     -213.0      -75.8     -75.9     -94.9     -237.2
ff_hot             -70.4     -70.5     -86.4     -209.6      -66.7     -66.8     -82.7     -232.9
ss_1v62_cold_low   -82.3     -85.1     -86.6     -223.0      -76.4     -80.2     -80.9     -226.3
ss_1v62_hot_low    -76.7     -93.4     -78.4     -213.7      -66.5     -75.8     -69.8     -222.1
ss_1v98_cold_low   -79.6     -79.7     -97.1     -220.1      -76.0     -76.1     -95.1     -231.7
ss_1v98_cold_high  -84.2     -84.2     -101.5    -218.8      -78.5     -78.5     -100.2    -226.0
ss_1v98_hot_low    -76.1     -76.3     -92.1     -209.8      -70.6     -70.8     -86.2     -232.0
ss_1v98_hot_high   -80.3     -80.4     -95.3     -216.5      -73.1     -73.2     -91.5     -225.4
ff_1v62_cold_low   -82.1     -87.0     -85.1     -216.2      -74.9     -81.7     -78.4     -224.8
ff_1v62_cold_high  -84.8     -106.3    -86.3     -226.8      -75.4     -80.1     -80.5     -219.1
ff_1v62_hot_low    -72.5     -80.2     -74.7     -214.0      -64.2     -77.5     -67.0     -221.4
ff_1v62_hot_high   -74.2     -105.2    -75.8     -229.2      -64.8     -73.8     -68.4     -217.5
ff_1v98_cold_high  -84.1     -84.2     -101.3    -218.9      -78.3     -78.3     -100.8    -224.9
ff_1v98_hot_high   -74.4     -74.5     -90.4     -216.1      -69.1     -69.2     -88.2     -224.8
tt_low             -78.7     -78.8     -92.6     -210.9      -73.8     -74.0     -87.3     -231.1
tt_high            -83.4     -83.7     -95.4     -219.1      -76.3     -76.5     -94.0     -222.5
=================  ========  ========  ========  ==========  ========  ========  ========  ==========

- Every corner meets the -62 dBc bound at both tones.
- The worst THD at 500 kHz is -64.2 dBc at ff_1v62_hot_low, set by HD3
  (-67.0 dBc). The next are ff_1v62_hot_high (-64.8 dBc),
  ss_1v62_hot_low (-66.5 dBc) and ss_hot (-66.9 dBc), all hot corners at
  1.62 V and all limited by HD3. ff_hot (-66.7 dBc) is limited by HD2.
- The worst THD at 100 kHz is -70.4 dBc at ff_hot, set by HD2
  (-70.5 dBc).
- ss_cold, the worst corner at 500 kHz before the VBN switch was
  widened, reads -77.1 dBc.

.. image:: spectrum.png

Worst figure
------------

Both worst figures are made in the second stage, by M6. At 500 kHz the
hot corners at 1.62 V are limited by HD3, because M6 runs short of VSD
at the top of the swing. At 100 kHz ff_hot is limited by HD2, because
the class A current swing of M6 moves gm6 over the cycle. The loop
divides what the second stage makes by less at the higher tone, which
is why both figures are worse at 500 kHz. Before xmsn was widened, the
worst figure was -61.5 dBc at ss_cold at 500 kHz, made by ripple on
VBN in the tail of the input pair. Holding VBN now changes neither
worst figure.

Headroom of M6 at 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~

With VOUT at 1.4 V and VDD at 1.62 V, M6 has 0.22 V of VSD. It carries
75 uA there, and at 105 C its VDsat reaches 0.20 V, so M6 runs in the
knee of its output curve whenever VOUT is above about 1.25 V. gds6
rises from 5.6 uS at mid swing to 74 uS at the top, over twice the rest
of the output conductance (gds7 and 1/R2, about 30 uS together). The
incremental gain of the stage, gm6/(gds6 + gds7 + 1/R2), runs smoothly
from 13 at the bottom of the swing to 19 at the top at 1.98 V. At
1.62 V it follows the same curve up to about 1.25 V and then falls to 6
at the top. To keep VOUT on the sine, the loop must pull X further down
there. At 100 kHz VSG6 at the top is 10 mV larger at 1.62 V than at
1.98 V, against 3 mV larger at mid swing and at the bottom.

This bend on one side of the cycle puts 1.14 mV of third harmonic on X
at both tones, while the current of M6 has a third harmonic of only
0.05 uA (0.3 % of its swing). The loop passes 8 % of the harmonic on X
to VOUT at 300 kHz and 19 % at 1.5 MHz, which gives HD3 of -74.8 and
-67.5 dBc on the schematic. The bend also makes a second harmonic, which
partly cancels the one from the class A swing below, so HD2 at 1.62 V
is lower than at 1.98 V and HD3 is left as the larger. A knee also
gives a long series of harmonics. At 500 kHz in the run of the table,
H4 and H5 are -70.8 and -72.7 dBc at ff_1v62_hot_low (the spectrum
above), against -92.5 and -95.5 dBc at ff_hot.

The other hot corners at 1.62 V leave M6 27 to 42 mV above VDsat at the
top, with gds6 up to 61 to 69 uS, and follow ff_1v62_hot_low in the
table. At -40 C the same 0.22 V leaves 96 mV at ss_cold and 79 mV at
ff_1v62_cold_low, because VDsat is lower, and HD3 at 500 kHz is -83.6
and -78.4 dBc there.

Class A swing of M6 at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The current that M6 supplies to the output is mostly R2's. It swings
from 45 to 75 uA about 60 uA, and at ff_hot gm6 follows it from 489 to
703 uS. M6 stays 0.39 V or more above VDsat over the whole cycle there,
so the knee plays no part. To draw a sine of current through the curved
gm6, X needs a second harmonic. A cubic fit of VSG6 against the current
of M6 over the cycle accounts for 1.03 mV of it. M7 takes a 0.10 uA
second harmonic from the output (its gds rises from 1.6 to 4.6 uS near
0.4 V), which asks for about 0.16 mV more, and X carries 1.21 mV in
all. The loop passes 12 % of it to VOUT at 200 kHz and 16 % at 1 MHz,
so HD2 changes little with the tone (-70.5 and -66.8 dBc). The corners
with low resistors are the worst for HD2 because R2 draws the most
current there (-78.8 dBc at tt_low against -83.7 dBc at tt_high, at
100 kHz).

Runs
~~~~

These runs are on copies in a scratch folder that are not committed.
Each copy of the deck is named as the distortion bench in a copy of
signoff/driver.toml. All were at ff_1v62_hot_low unless a corner is
named.

- Supply sweep on the extracted cells, with the committed configuration
  and deck (``signoff sim signoff/driver.toml distortion --corner
  ff_1v62_hot_low --at vdd=1.62,1.66,1.70,1.75,1.80,1.98 -j 2``). VDD
  lifts X and D with it, so M3, M4, M8 and M11 keep their VSD and the
  pair only gains VDS, while the VSD of M6 at the top grows. At 1.98 V
  the corner is ff_hot, and the run gives ff_hot's figures exactly. The
  pair sees the same 8.6 mV of differential input at 1.62 and 1.98 V at
  500 kHz, yet HD3 is 15.7 dB lower at 1.98 V, so the first stage's own
  share is about -83 dBc or less.

  =======  ========  ========  ========  ========  ========  ========
  VDD      THD 100k  HD2 100k  HD3 100k  THD 500k  HD2 500k  HD3 500k
  =======  ========  ========  ========  ========  ========  ========
  1.62 V   -72.5     -80.2     -74.7     -64.2     -77.5     -67.0
  1.66 V   -72.9     -74.8     -78.4     -67.8     -72.6     -71.3
  1.70 V   -72.2     -72.9     -81.0     -68.4     -70.0     -74.7
  1.75 V   -71.5     -71.8     -83.3     -67.9     -68.5     -77.7
  1.80 V   -71.0     -71.2     -84.6     -67.5     -67.8     -79.7
  1.98 V   -70.4     -70.5     -86.4     -66.7     -66.8     -82.7
  =======  ========  ========  ========  ========  ========  ========

- The swing moved and narrowed, on the extracted cells. The copy of the
  deck takes the source's amplitude and mid level as parameters (ampl,
  vinmid) and saves X, D, Y and INN beside VOUT. At the deck's own
  values it gives the committed figures exactly. ``signoff sim
  SWING.toml distortion --corner ff_1v62_hot_low,ff_hot --at
  ampl=0.2005 --at vinmid=V -j 2`` ran with V of 0.9, 0.9501 and
  0.8499. Removing the top of the swing removes the HD3, and removing
  the bottom leaves it.

  ==========  ========  ========  ========  ========  ===============
  VOUT (V)    THD 500k  HD2 500k  HD3 500k  HD3 100k  ff_hot HD2 100k
  ==========  ========  ========  ========  ========  ===============
  0.4 to 1.4  -64.2     -77.5     -67.0     -74.7     -70.5
  0.5 to 1.3  -71.5     -73.2     -77.4     -84.1     -72.8
  0.4 to 1.2  -68.5     -68.8     -80.9     -86.2     -71.0
  0.6 to 1.4  -63.2     -71.6     -66.4     -74.7     -74.3
  ==========  ========  ========  ========  ========  ===============

- Operating points over the cycle, on the schematic. The copy of the
  deck saves X, D, Y, INN, VBN and the tail node, the id, gm, gds and
  vdsat of M6, the id, gds and vdsat of M7 and the currents of M1, M2
  and M9, and runs its second tone through alterparam and reset. It
  gives the committed deck's schematic figures exactly (``signoff sim
  signoff/driver.toml distortion --schematic --corner
  ff_1v62_hot_low,ff_hot -j 2``, -64.7 and -67.1 dBc at 500 kHz).
  ``signoff sim PROBE.toml distortion --schematic --corner
  ff_1v62_hot_low,ff_1v62_hot_high,ss_1v62_hot_low,ss_hot,ff_hot,tt -j
  2``, the same with ``--corner ss_cold,ff_1v62_cold_low``, and
  ``signoff sim PROBE.toml distortion --schematic --corner
  ff_1v62_hot_low --at vdd=1.62,1.8 -j 2`` for X at 1.8 V. VSD6 is
  VDD minus VOUT, and VDsat6 is the model's own.

  =================  ================  ==========  ========  ========
  Corner             Least VSD6 minus  Most gds6   Least M9  HD3 500k
                     VDsat6                        current
  =================  ================  ==========  ========  ========
  ff_1v62_hot_low    24 mV             74 uS       21.9 uA   -67.5
  ff_1v62_hot_high   27 mV             69 uS       21.4 uA   -68.8
  ss_1v62_hot_low    39 mV             65 uS       24.1 uA   -70.2
  ss_hot             42 mV             61 uS       23.7 uA   -71.5
  ff_1v62_cold_low   79 mV             45 uS       22.7 uA   -78.8
  ss_cold            96 mV             38 uS       24.9 uA   -83.8
  tt                 245 mV            12 uS       23.5 uA   -90.7
  ff_hot             391 mV            7.6 uS      22.2 uA   -83.0
  =================  ================  ==========  ========  ========

  M9 keeps 21 uA or more at every point of the cycle, so the current
  buffer never cuts off. M7 keeps 0.18 V above its VDsat of 0.22 V at
  VOUT = 0.4 V. X carries 1.14, 0.28 and 0.21 mV of third harmonic at
  500 kHz at 1.62, 1.8 and 1.98 V.
- VBN held by an ideal 1 nF to VSS, as a diagnostic, on the extracted
  cells. The copy of SWING's deck adds the capacitor with its value as a
  parameter (``signoff sim HELD.toml distortion --corner
  ff_1v62_hot_low --at cheld=1e-18,1e-9 -j 2``, then ``--corner
  ff_hot``). VBN carries 0.42 mV of the fundamental at 500 kHz without
  it. At ff_1v62_hot_low HD3 at 500 kHz stays at -67.0 dBc, THD goes
  from -64.2 to -64.3 dBc and HD2 from -77.5 to -82.8 dBc. At ff_hot
  HD2 at 100 kHz goes from -70.5 to -70.4 dBc.
- R2's current supplied by an ideal source at VOUT, as a diagnostic.
  The copy of SWING's deck adds the line below, so M6 no longer
  supplies the feedback current. 35.8 kohm is R2 at ff, low resistors
  and 105 C, taken from the swing of M6's current.

  ::

      bassist 0 vout i={assist}*(v(vout)-v(xdut.inn))/35.8e3

  It ran as ``signoff sim ASSIST.toml distortion --corner
  ff_hot,ff_1v62_hot_low --at assist=0,1 -j 2`` on the extracted cells.
  The same line in a copy of PROBE's deck ran as ``signoff sim
  PROBE_ASSIST.toml distortion --schematic --corner
  ff_hot,ff_1v62_hot_low --at assist=1 -j 2``. The current of M6 then swings by 1.35 uA at 100 kHz, against 14.9 uA. At
  ff_hot the second harmonic on X falls from 1.21 to 0.08 mV, and HD2
  at 100 kHz from -70.5 to -95.4 dBc. THD at 500 kHz is -80.6 dBc,
  which bounds all else at that corner (first stage, buffer, M7 and
  VBN). At ff_1v62_hot_low HD3 at 500 kHz goes only from -67.0 to
  -70.4 dBc, because M6 is still in its knee at 1.4 V (39 mV above
  VDsat), and HD2 rises to -69.4 dBc once the class A harmonic no
  longer cancels the bend's.

The figure at the hot 1.62 V corners is set by VDsat of M6 at 75 uA and
105 C against 0.22 V of VSD. A wider M6 or a lower top of the swing
would move it, and neither was tried.

Not run
-------

- The distortion rows have no mismatch samples.
- The 19 corners were run on the extracted cells only. The schematic ran
  at the eight corners of the operating-point runs above, for the
  diagnosis.
- The kit's res_high_po model has no voltage coefficient (it is
  commented out), so R1 and R2 are linear in every figure here.
- The low-power mode is not built, so it has no distortion figures.
