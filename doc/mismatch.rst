Mismatch runs
=============

These runs are outside CI. They were made with ``make mismatch JOBS=8``
on the netlists of commit 08dacf9 (Cc 23.3 um square, buffer sinks on
VBS), after ``make layout``, which runs

::

    signoff sim signoff/driver.toml gain --corner ff_hot,ff_1v62_hot_low --samples 100 -j 8 --out build/mismatch/gain
    signoff sim signoff/driver.toml offset --corner tt --samples 300 -j 8 --out build/mismatch/offset

(signoff 1.6c, 2026-12-25). Both simulate opamp and feedback_network from
Magic's capacitance extraction of the drawn cells and bias_network from
its schematic. ff_1v62_hot_low is the crossing with the worst gain sample
in ``signoff run signoff/driver.toml``. The mean and standard
deviation of the gain were computed from build/mismatch/gain/spec/values.csv.

.. list-table::
   :header-rows: 1
   :widths: 22 10 14 14 14 14 12

   * - Run
     - Samples
     - Mean
     - Sigma
     - Least magnitude
     - Greatest magnitude
     - Outside the limit
   * - gain at ff_hot
     - 100
     - -1.9920
     - 0.0025
     - -1.9858
     - -1.9969
     - 0
   * - gain at ff_1v62_hot_low
     - 100
     - -1.9911
     - 0.0024
     - -1.9849
     - -1.9961
     - 0
   * - offset at tt (mV)
     - 300
     - 0.007
     - 1.78
     - -4.93 (least)
     - 4.69 (greatest)
     - sigma row met (at most 4 mV)

No sample missed. The worst gain sample, -1.9849 at ff_1v62_hot_low
(sample 56), is 0.75 % from -2 against the 1 % limit, and inside the
design target of 0.8 %. The gain sigma is 0.0024, 0.12 % of the gain.
The offset sigma of 300 samples, 1.78 mV, is inside the 2.5 mV budget of
the design review's case 7. The 30-sample row of ``signoff run
signoff/driver.toml`` gives 1.67 mV. The offset's mean and extremes were
read from the samples' post.log files.
