Mismatch runs
=============

These runs are outside CI. They were made with ``make mismatch JOBS=6``
on the circuit of this commit's netlists, after ``make layout``, which
runs

::

    signoff sim signoff/driver.toml gain --corner ff_hot,ff_1v62_hot_low --samples 100 -j 6 --out build/mismatch/gain
    signoff sim signoff/driver.toml offset --corner tt --samples 300 -j 6 --out build/mismatch/offset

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
     - -1.9905
     - 0.0024
     - -1.9833
     - -1.9962
     - 0
   * - gain at ff_1v62_hot_low
     - 100
     - -1.9894
     - 0.0024
     - -1.9823
     - -1.9950
     - 0
   * - offset at tt (mV)
     - 300
     - not printed
     - 1.74
     - -5.50 (least)
     - 5.59 (greatest)
     - sigma row met (at most 4 mV)

No sample missed. The worst gain sample, -1.9823 at ff_1v62_hot_low
(sample 45), is 0.89 % from -2 against the 1 % limit; the design target of
0.8 % was set for the 10 samples of the gain row on the schematic, where
the worst is -1.9870. The gain sigma is 0.0024, 0.12 % of the gain. The offset sigma of
300 samples, 1.74 mV, is inside the 2.5 mV budget of the design review's
case 7; the 30-sample row of ``signoff run signoff/driver.toml`` gives
2.06 mV.
