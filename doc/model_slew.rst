Slew rates of the model against the transistors
===============================================

The real-number model slews at two rates, which the model bench computes
from each corner's operating point in the mode that it runs (LP low or
high):

- rising, min(I5, I10)/Cc, the Cc current that M10 can take once M9
  cuts off, or the tail current, whichever is less
- falling, min(I5/Cc, (I7 - (VREF - 0.4 V)/R2)/(Cc + CL))

I5 and I7 are the sums over every NMOS from the tail and from OUT down
to VSS, so with LP high they include the low-power sections of M5 and
M7. At 0.4 V out R2 brings (0.9 - 0.4)/R2 into the output, 12.4 uA with
the 40.2 kohm of the typical netlist, and M7 must sink it besides the
current that discharges CL and Cc. The falling rate is taken at that
end, where it is lowest. At the 1.4 V end R2 takes as much from the
output, but M6 sources it with no limit of its own, so the rising rate
has no resistor term. Without the resistor term the falling rate read
18.6 V/us at typical and full power.

Measurement
-----------

We compared the model's rates once, at typical on the schematic, with
the four 0.5 V output steps of the settle bench. scripts/step_slew.py
reads the bench's settle.txt and takes each step between the output
levels held over the 200 ns before each input edge, the reference
windows of the settle measure. The rate is 60 % of the step over the
time from its 20 % to its 80 % point. It fails where the step is not -2
times the input step within 5 %, and where the data step at either
point exceeds 2 ns. tests/test_step_slew.py covers it.

.. list-table::
   :header-rows: 1
   :widths: 10 10 20 20 20 20

   * - Mode
     - Edge
     - Output step
     - Model (V/us)
     - Transistors (V/us)
     - Difference (%)
   * - LP low
     - rising
     - 0.9 to 1.4 V
     - 22.83
     - 17.18
     - +32.9
   * - LP low
     - rising
     - 0.4 to 0.9 V
     - 22.83
     - 17.53
     - +30.2
   * - LP low
     - falling
     - 1.4 to 0.9 V
     - 14.78
     - 16.69
     - -11.5
   * - LP low
     - falling
     - 0.9 to 0.4 V
     - 14.78
     - 14.78
     - -0.0
   * - LP high
     - rising
     - 0.9 to 1.4 V
     - 11.71
     - 8.17
     - +43.4
   * - LP high
     - rising
     - 0.4 to 0.9 V
     - 11.71
     - 9.16
     - +27.9
   * - LP high
     - falling
     - 1.4 to 0.9 V
     - 7.07
     - 9.47
     - -25.3
   * - LP high
     - falling
     - 0.9 to 0.4 V
     - 7.07
     - 7.78
     - -9.1

The difference is the model's rate less the transistors', over the
transistors'. The model's figures are slew_rise_v_us and slew_fall_v_us
of ``signoff sim signoff/driver.toml model --schematic --corner tt --at
lp=0,1`` at commit 7555810. The transistors' are those of ``python3
scripts/step_slew.py build/signoff/driver/spec/settle/tt_lp_0.0`` (and
tt_lp_1.0) after ``signoff sim signoff/driver.toml settle --schematic
--corner tt --at lp=0,1`` at the same commit. The extracted netlists
and the other corners were not run.

Reading the comparison
----------------------

- The step from 0.9 to 0.4 V ends where the falling rate is taken, and
  there the model agrees with the transistors at full power and is 9 %
  slow with LP high. Over the 20 to 80 % part of the step R2 brings in
  less than its 12.4 uA at 0.4 V, so the model's figure, which takes the
  whole 12.4 uA, is a lower bound.
- From 1.4 to 0.9 V the output is above VIN, so R2 takes current from
  the output and helps M7. The transistors fall faster than the model
  there, by more with LP high, where R2's current is a larger share of
  I7.
- The model's rising rate is above the transistors' by 28 to 43 %. It
  assumes that M9 cuts off, which the 0.5 V steps do not reach at full
  power (M9 keeps at least 2.8 uA on them, as noted beside M9 in
  spice/current_buffer.spice), so the rising figure is an upper bound,
  and so is the datasheet's rising slew rate, which is the model's.
