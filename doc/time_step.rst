Time steps of the function and settle decks
===========================================

The function and settle decks keep their fine time step only where
their measures read the data, and take a coarse step elsewhere, within
one transient. As in bench/powerdown.spice, the tran line gives no tmax,
and ``stop when time = ...`` with ``resume`` sets and unsets the
nostepsizelimit variable. ngspice limits the step to tstep while the
variable is unset, and to a fiftieth of the saved stretch while it is
set, and it reads the variable again at every resume.

.. list-table::
   :header-rows: 1
   :widths: 12 12 44 32

   * - Deck
     - Fine step
     - Where
     - Elsewhere
   * - function
     - 1 ns
     - from 14 us to the end (24 us), which is the saved data, 1 us
       before the first input edge
     - at most 200 ns, through the supply ramp and the release of PD
   * - settle
     - 0.5 ns
     - from 250 ns before each input edge until 500 ns after it, and
       from 10.7498 us to the end (11 us)
     - at most 220 ns

Each fine stretch of the settle deck holds the reference window that
ends the hold before its edge (the last 200 ns, ending 5 ns before the
edge) and the settling after the edge. The last stretch starts off the
0.5 ns grid of the end time, because a resumed run whose steps land
exactly on tstop wrote its last point twice (fine step from 10.7 us) or
stopped with "Timestep too small" (from 10.75 us) in trials at tt. The
settle deck keeps reltol 1e-5.

The data of the cut runs below show the steps at every one of the 19
corners. The function data (from 14 us) have no step above 1 ns. The
settle data have no step above 0.5 ns in the fine stretches, and the
coarse stretches reach 220 ns. A settle table holds 6663 to 6668 points
against 22083 before. The whole function transient at tt took 13970
time points against 28108 before (``rusage tranpoints`` added to copies
of both decks).

The settle measure now fails when the last exit from the band, or any
part of a reference window, lies where the data step exceeds 2 ns
(SETTLE_STEP in bench/measure_time.py). A settling time beyond the fine
stretch, or a deck edit that moves a stretch off its window, then stops
the run rather than printing a coarse figure. tests/test_measure_time.py
covers both cases, and a waveform on the deck's own steps that is
measured exactly.

Start-up
--------

The supply ramp and the release of PD start the driver as before. At
tt, ss_cold, ss_1v62_cold_low and ff_hot, copies of both function decks
that also save VOUT, VCB, VBS, VBN, X, Y and the VDD pin agree within
61 uV on every one of those nodes, averaged over 14.01 to 14.11 us, and
within 7 uV over 14.70 to 14.85 us. VCB is still settling there in both
decks, and it rises by 0.09 to 0.41 mV from the first window to the
second.

The CPU load of bench/fixture.spice, ``pulse(0 8m 0.5n 1n 1n 0 20n)``,
is not a pulse train in ngspice 45. A pulse width of 0 is read as not
given and so as the length of the run, and the source steps to 8 mA at
1.5 ns and stays there. In a copy of today's function deck that saves
from 0, the VDD pin carries 0.04 mV peak to peak about the ramp at tt
(5.00 to 5.05 us), with no 50 MHz ripple. The comparison below is on that steady load, which the
coarse step keeps exactly. With a pulse width of 1 ps the source sets a
breakpoint at each corner, and ngspice lands on every corner in the
coarse stretch as well. At tt, today's deck and the cut deck then gave
equal figures (error_mv 0.58942 mV, and every sample equal), but the
runs took 93 and 92 s of CPU against 18 s for today's deck with the
fixture as it was.

After this comparison the fixture's pulses got a top of 1 ps, and the
function deck starts them at 14 us with the fine step (the cpu_load
parameter start), so the coarse stretch has none. At tt the function
bench then reads error_mv 0.58748 mV, the figure of the pulses through
the whole run, and takes 40 s of CPU (``signoff sim signoff/driver.toml
function --corner tt`` at commit 3a16e0f). The cut was judged on the
steady load, and the pulses now lie only in its fine stretch.

Floor and tolerances
--------------------

The numerical floor is the largest difference over the 19 corners
between today's decks and the same decks at a slightly different fine
step (``tran 0.9n 24u 14u`` and ``tran 0.1n 11u 0 0.45n``). Repeated
runs give the same figures to the last digit, so the floor comes from
the step alone. A cut is taken when no figure moves by more than its
tolerance at any corner.

* Function, 150 uV on error_mv and on every sample. The floor reaches
  123 uV, because the driver's reltol of 1e-4 lets each point move by
  about 0.1 mV at 1.4 V. A tolerance of 10 uV would fail the floor run
  itself. 150 uV is 1.5 % of the 10 mV limit.
* Settle, 0.5 ns on settling_ns and on every edge. The floor reaches
  0.06 ns. 0.5 ns is 0.35 % of the slowest edge (145 ns).

Both cuts are taken. Differences are the largest magnitude over the 19
corners, with the corner where it occurs.

.. list-table::
   :header-rows: 1

   * - function figure
     - Today
     - Floor run, largest difference
     - Cut, largest difference
   * - error_mv
     - 0.28022 to 1.3262 mV
     - 85.5 uV (ss_cold)
     - 115 uV (ff_1v98_cold_high)
   * - samples
     - 9 to 9
     - same at every corner
     - same at every corner
   * - error_sample1_mv
     - -1.2865 to 1.053 mV
     - 110 uV (ff_cold)
     - 80.1 uV (ss_hot)
   * - error_sample2_mv
     - -0.85773 to 0.80397 mV
     - 109 uV (ff_1v62_hot_low)
     - 54 uV (ss_cold)
   * - error_sample3_mv
     - -0.72481 to 0.65478 mV
     - 94.1 uV (ff_1v62_hot_low)
     - 126 uV (ff_cold)
   * - error_sample4_mv
     - -0.53157 to 0.79129 mV
     - 112 uV (tt)
     - 96 uV (ss_1v98_hot_low)
   * - error_sample5_mv
     - 0.035963 to 1.3262 mV
     - 106 uV (ff_1v62_cold_high)
     - 95.4 uV (ff_1v62_cold_high)
   * - error_sample6_mv
     - -0.53097 to 0.9554 mV
     - 112 uV (ss_1v98_hot_low)
     - 102 uV (ss_cold)
   * - error_sample7_mv
     - -0.75335 to 0.67181 mV
     - 75.1 uV (tt_low)
     - 114 uV (ff_cold)
   * - error_sample8_mv
     - -0.87218 to 0.82939 mV
     - 97.3 uV (ss_cold)
     - 79.8 uV (ff_1v62_hot_high)
   * - error_sample9_mv
     - -1.2993 to 1.0553 mV
     - 123 uV (ff_1v98_cold_high)
     - 80.2 uV (ss_hot)

.. list-table::
   :header-rows: 1

   * - settle figure
     - Today
     - Floor run, largest difference
     - Cut, largest difference
   * - settling_ns
     - 75.439 to 145.34 ns
     - 0.0588 ns (tt_high)
     - 0.0086 ns (ss_hot)
   * - settling_worst_edge
     - 3 to 4
     - same at every corner
     - same at every corner
   * - settling_edge1_ns
     - 55.599 to 135.75 ns
     - 0.006 ns (ff_1v62_cold_low)
     - 0.003 ns (ss_cold)
   * - settling_edge2_ns
     - 71.145 to 101.66 ns
     - 0.0094 ns (ff_1v62_cold_low)
     - 0.0043 ns (ff_1v62_hot_high)
   * - settling_edge3_ns
     - 75.393 to 145.34 ns
     - 0.0588 ns (tt_high)
     - 0.0065 ns (tt_high)
   * - settling_edge4_ns
     - 55.358 to 143.57 ns
     - 0.0088 ns (tt_low)
     - 0.0086 ns (ss_hot)

The function cut moves its figures about as far as the floor run does
(126 uV at most, against 123 uV), and the settle cut moves them less
than the floor run.

CPU time
--------

CPU time is the user and system time of each ``signoff sim`` command
at the 19 corners with ``-j 2``, from GNU time. It includes the
extraction of the three cells, about 3 s. Each command ran twice, and
the runs repeated their figures exactly.

.. list-table::
   :header-rows: 1

   * - Bench
     - Today's deck (s)
     - Cut deck (s)
   * - function
     - 295 and 285
     - 154 and 163
   * - settle
     - 196 and 216
     - 66 and 72
   * - both
     - 491 and 501
     - 220 and 235

The function bench takes about 45 % less and the settle bench about
66 % less.

Runs
----

All runs are ``signoff sim`` (signoff 1.6c, 2026-12-25) on the extracted
netlists after ``make layout``, at the 19 corners, with CORNERS standing
for

::

    tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_1v62_cold_low,ss_1v62_hot_low,ss_1v98_cold_low,ss_1v98_cold_high,ss_1v98_hot_low,ss_1v98_hot_high,ff_1v62_cold_low,ff_1v62_cold_high,ff_1v62_hot_low,ff_1v62_hot_high,ff_1v98_cold_high,ff_1v98_hot_high,tt_low,tt_high

Today's decks ran at commit de5a6c8 and the cut decks at commit 7699aa4,
each with

::

    signoff sim signoff/driver.toml function --corner CORNERS -j 2 --out build/cuts_trial/NAME_function
    signoff sim signoff/driver.toml settle --corner CORNERS -j 2 --out build/cuts_trial/NAME_settle

where NAME is today or cut. The second runs for the CPU time went to
build/cuts_trial/timing_NAME_BENCH, and those of today's decks used
build/cuts_trial/today.toml, which names copies of them in the same way
as the floor runs below. The 18 s of today's function deck at tt is
from ``signoff sim signoff/driver.toml function --corner tt --out
build/cuts_trial/probe_f`` at commit de5a6c8.

The floor runs use copies of today's decks under build/cuts_trial/bench/
with the tran line changed as above, and build/cuts_trial/floor.toml, a
copy of signoff/driver.toml whose function and settle benches name
those copies:

::

    signoff sim build/cuts_trial/floor.toml function --corner CORNERS -j 2 --out build/cuts_trial/floor_function
    signoff sim build/cuts_trial/floor.toml settle --corner CORNERS -j 2 --out build/cuts_trial/floor_settle

The tables above are the output of scripts/step_comparison.py, which
reads each run's printed figures (spec/BENCH/CORNER/post.log):

::

    python3 scripts/step_comparison.py function build/cuts_trial/today_function \
        "Floor run=build/cuts_trial/floor_function" "Cut=build/cuts_trial/cut_function"
    python3 scripts/step_comparison.py settle build/cuts_trial/today_settle \
        "Floor run=build/cuts_trial/floor_settle" "Cut=build/cuts_trial/cut_settle"

The other checks ran from copies of the function decks under
build/cuts_trial/bench/, each named by its own copy of
signoff/driver.toml, with

::

    signoff sim build/cuts_trial/NAME.toml function --corner CORNER,... --out build/cuts_trial/NAME

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - NAME
     - Corners
     - Change to the deck
   * - state_today, state_cut
     - tt, ss_cold, ss_1v62_cold_low, ff_hot
     - saves VOUT, VCB, VBS, VBN, X, Y and the VDD pin as well
   * - points_today, points_cut
     - tt
     - ``rusage tranpoints`` after the transient
   * - pw_today, pw_cut
     - tt
     - includes a fixture whose CPU source has a pulse width of 1 ps
   * - diag_today
     - tt
     - saves from 0, with the VDD pin

They were not run at the other corners.
