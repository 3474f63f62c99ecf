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
periods and by 0.03 uV after three. The floor reads -209 to -237 dBc at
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
and ff_1v62_hot_low, and at 500 kHz at only six of the 19 corners.

Results
-------

The figures below are from ``make distortion JOBS=2`` at commit
0267470 (signoff 1.6c, 2026-12-25), after ``make layout``. It runs

::

    signoff sim signoff/driver.toml distortion --corner tt,ss_cold,...,tt_high -j 2 --out build/distortion

at all 19 corners of signoff/driver.toml, on Magic's capacitance
extraction of the three drawn cells, then prints the table below with
scripts/distortion_table.py and draws doc/spectrum.png. All figures are
in dBc. The run took 60 s of wall time and 109 CPU-seconds.

=================  ========  ========  ========  ==========  ========  ========  ========  ==========
Corner             THD 100k  HD2 100k  HD3 100k  Floor 100k  THD 500k  HD2 500k  HD3 500k  Floor 500k
=================  ========  ========  ========  ==========  ========  ========  ========  ==========
tt                 -81.3     -81.6     -94.3     -215.1      -75.1     -75.3     -90.2     -225.0
ss_cold            -85.0     -89.3     -88.4     -224.3      -61.5     -61.6     -80.5     -222.0
ss_hot             -77.3     -89.2     -79.3     -227.4      -66.1     -70.5     -71.0     -217.7
ff_cold            -79.6     -79.7     -97.1     -213.1      -75.8     -75.9     -94.8     -237.0
ff_hot             -70.4     -70.5     -86.4     -209.5      -66.7     -66.8     -82.6     -231.9
ss_1v62_cold_low   -83.7     -88.0     -86.8     -222.2      -62.8     -63.0     -78.5     -236.5
ss_1v62_hot_low    -76.7     -94.3     -78.4     -213.6      -65.9     -72.5     -69.7     -222.3
ss_1v98_cold_low   -79.6     -79.7     -97.1     -220.0      -75.9     -76.0     -94.9     -232.5
ss_1v98_cold_high  -84.2     -84.3     -101.5    -218.9      -78.1     -78.2     -99.6     -224.7
ss_1v98_hot_low    -76.2     -76.3     -92.1     -209.7      -70.5     -70.7     -86.0     -232.5
ss_1v98_hot_high   -80.3     -80.4     -95.3     -216.7      -72.8     -72.9     -90.9     -224.7
ff_1v62_cold_low   -82.3     -87.4     -85.1     -216.2      -73.4     -77.1     -78.4     -225.0
ff_1v62_cold_high  -84.8     -107.3    -86.4     -227.3      -73.1     -75.2     -80.5     -219.2
ff_1v62_hot_low    -72.5     -80.3     -74.7     -213.9      -64.1     -76.2     -67.0     -221.5
ff_1v62_hot_high   -74.2     -103.9    -75.8     -228.8      -64.6     -72.7     -68.4     -217.5
ff_1v98_cold_high  -84.1     -84.2     -101.3    -219.1      -78.1     -78.1     -100.4    -225.2
ff_1v98_hot_high   -74.4     -74.6     -90.4     -216.3      -69.1     -69.2     -88.0     -224.7
tt_low             -78.7     -78.9     -92.6     -210.9      -73.6     -73.9     -87.1     -231.6
tt_high            -83.5     -83.7     -95.4     -219.2      -75.8     -75.9     -93.5     -222.1
=================  ========  ========  ========  ==========  ========  ========  ========  ==========

- The worst THD at 500 kHz is -61.5 dBc at ss_cold, 0.5 dB short of the
  -62 dBc bound, so thd_500k and hd2_500k are missed there. The next is
  -62.8 dBc at ss_1v62_cold_low, the same transistors, supply and
  temperature with low passives. Every other corner meets the bound.
- The worst THD at 100 kHz is -70.4 dBc at ff_hot.
- The largest HD3 values are at the hot corners at 1.62 V, up to
  -67.0 dBc at 500 kHz at ff_1v62_hot_low.

.. image:: spectrum.png

Worst figure
------------

The worst figure is set in the first stage, by its tail current. VBN
reaches the diode MB0 only through the power-down switch xmsn, which
runs below threshold at ss, 1.62 V and -40 C (the design review's case
28). The output swing couples onto the weakly held VBN through the gate
to drain capacitance of M7, and the extracted layout adds coupling of
its own. The ripple modulates the tail M5, and so gm1, at the signal
frequency. The pair's differential input carries the loop's error at
the same frequency, and the product of the two is a second harmonic of
the pair's output current. Both factors grow with the frequency, so HD2
goes as its square. At ss_cold HD2 is -89.3 dBc at 100 kHz and -61.6
dBc at 500 kHz, 28 dB apart for a factor of 5.

We found it from these runs at ss_cold and 500 kHz, on copies in a
scratch folder that are not committed:

- Extra saved nodes on the schematic: a copy of the deck that saves the
  four bias lines, X, D, Y and the currents of M1, M2, M6, M7 and M9,
  named as the distortion bench in a copy of signoff/driver.toml and
  run with ``signoff sim COPY.toml distortion --schematic --corner
  ss_cold,ss_1v98_cold_high``. At ss_cold VBN carries 2.48 mV of the
  fundamental, against 0.21 mV at ss_1v98_cold_high, where HD2 is
  -79.8 dBc. The tail current (M1 plus M2) swings by 2.7 % and the
  differential input by 7.28 mV. The second harmonic of the product,
  3 x 7.28 mV x 2.7 % / 2, is 0.30 mV at VOUT (-64.5 dBc), against
  0.27 mV simulated (-65.4 dBc). M6 swings from 45.2 to 75.8 uA about
  60.6 uA at ss_cold and from 46.7 to 74.2 uA at ss_1v98_cold_high, and
  X carries the same second harmonic (0.69 and 0.72 mV) at both, so the
  class A output stage does not set the difference.
- An ideal 1 nF from one bias line to VSS, as a diagnostic, in six
  runs of a copy of the deck on the extracted netlist (``signoff sim
  COPY.toml distortion --corner ss_cold``). With no line held, VBN
  carries 3.74 mV of the fundamental there.

  ==========  ========  ========  ========
  Line held   THD       HD2       HD3
  ==========  ========  ========  ========
  none        -61.5     -61.6     -80.5
  VBN         -79.5     -87.3     -83.4
  VBP         -61.6     -61.7     -81.6
  VCB         -61.4     -61.5     -80.5
  VBS         -61.8     -61.9     -81.1
  all four    -79.5     -87.2     -83.4
  ==========  ========  ========  ========

  Holding VBP, VCB or VBS removes their own ripple but leaves VBN's, and
  changes nothing. Only the devices on VBN matter.
- Copies of the project with one gate on VBN fed through an ideal
  10 Mohm and 1 nF filter, as a diagnostic, on the schematic (``signoff
  sim signoff/driver.toml distortion --schematic --corner ss_cold`` in
  each copy, -65.2 dBc of THD and -65.4 dBc of HD2 without the filter).
  With M5 filtered, HD2 falls to -81.5 dBc (THD -77.2 dBc), so the tail
  carries the harmonic into the pair, although VBN still carries
  2.82 mV. With M7 filtered, VBN carries 0.04 mV and HD2 falls to
  -88.3 dBc (THD -79.9 dBc), so M7's gate is what couples the output
  into VBN. The ripple was read with the saved nodes of the first run,
  added to each copy.

The layout reads 3.7 dB worse than the schematic at ss_cold (-61.5
against -65.2 dBc), in proportion to its larger VBN ripple (3.74
against 2.48 mV). Holding VBN took the THD to -79.5 dBc, so the
low-resistance path from VBN to MB0 that case 28 asks for should remove
most of this harmonic. The bench is to be run again at the 19 corners
once the bias network has changed.

The other corners were not traced. At ff_hot HD2 changes little with
frequency (-70.5 dBc at 100 kHz, -66.8 dBc at 500 kHz), so it does not
come from this mechanism, and HD3 at the hot 1.62 V corners was not
looked into.

Not run
-------

- The distortion rows have no mismatch samples.
- The 19 corners were run on the extracted cells only. The schematic ran
  at ss_cold and ss_1v98_cold_high alone, for the diagnosis above.
- The low-power mode is not built, so it has no distortion figures.
