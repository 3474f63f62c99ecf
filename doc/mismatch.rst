Mismatch runs
=============

These runs are outside CI. They were made with ``make mismatch JOBS=8``
on the netlists of commit 94b9cce (the low-power devices added), after
``make layout``, which runs

::

    signoff sim signoff/driver.toml gain --corner ff_hot,ff_1v62_hot_low --samples 100 -j 8 --out build/mismatch/gain
    signoff sim signoff/driver.toml offset --corner tt --samples 300 -j 8 --out build/mismatch/offset

(signoff 1.6c, 2026-12-26). Both simulate bias_network, opamp and
feedback_network from Magic's capacitance extraction of the drawn
cells. ff_1v62_hot_low is the crossing with the worst gain sample in
``signoff run signoff/driver.toml``. The gain row gain_lp makes the
gain run repeat each sample with LP high. The mean and standard
deviation of the gain were computed from
build/mismatch/gain/spec/values.csv, and the offset's mean and extremes
from the samples' post.log files. The run took 60 s of wall time and
317 CPU-seconds.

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
     - -1.9915
     - 0.0025
     - -1.9868
     - -1.9986
     - 0
   * - gain at ff_1v62_hot_low
     - 100
     - -1.9907
     - 0.0025
     - -1.9860
     - -1.9978
     - 0
   * - gain at ff_hot, LP high
     - 100
     - -1.9863
     - 0.0025
     - -1.9815
     - -1.9931
     - 0
   * - gain at ff_1v62_hot_low, LP high
     - 100
     - -1.9858
     - 0.0025
     - -1.9811
     - -1.9927
     - 0
   * - offset at tt (mV)
     - 300
     - 0.016
     - 1.61
     - -3.79 (least)
     - 4.80 (greatest)
     - sigma row met (at most 4 mV)

No sample missed. The worst gain sample at full power, -1.9860 at
ff_1v62_hot_low (sample 30), is 0.70 % from -2 against the 1 % limit,
and inside the design target of 0.8 %. With LP high the same sample
gives -1.9811, 0.95 % from -2, because the loop gain at 0.4 V out is
lower with LP high (113 against 224 at ff_hot in the driver run). The gain sigma is 0.0025,
0.12 % of the gain, in both modes. The offset sigma of 300 samples,
1.61 mV, is inside the 2.5 mV budget of the design review's case 7.
The 30-sample row of ``signoff run signoff/driver.toml`` gives 1.26 mV.

The draws of a sample follow the netlist's devices, so adding the
low-power devices changed every sample. The run before them (commit
08dacf9) gave an offset sigma of 1.78 mV over 300 samples and a worst
gain of -1.9849.
