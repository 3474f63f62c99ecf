* mahogany-driver output step settling

.include ../spice/mahogany_driver.spice
.include fixture.spice

* MODE
* LP low is full power. The LP rows of signoff/driver.toml run the deck
* again at lp = 1.
.param lp = 0

* SUPPLY AND BIAS
vboard vdd_board 0 {vdd}
xpackage vdd_board vdd_pin 0 package
ibias vdd_board ibias_pin 10u
vpd pd 0 0
vlp lp_source 0 {lp*vdd}
xsourcelp lp_source lp source_50

* INPUTS
* Input steps of 0.25 V with 1 ns edges every 2.5 us take the output from
* 0.9 V to 1.4 V, back, to 0.4 V and back.
vin vin_source 0 pwl(0 0.9 1u 0.9 1.001u 0.65 3.5u 0.65 3.501u 0.9 6u 0.9 6.001u 1.15 8.5u 1.15 8.501u 0.9)
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

* The 0.5 mV band is 0.1 % of the step, so the tolerance is tighter than
* the sign-off default.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save v(vin_pin) v(vout)

* TIME STEP
* The step is 0.5 ns from 250 ns before each input edge until 500 ns
* after it, which covers the reference window that ends the hold before
* the edge and the settling after it, and over the last 250 ns, the last
* hold's window. Elsewhere it is at most a fiftieth of the run (220 ns).
* The tran line gives no tmax, as in bench/powerdown.spice, so that
* nostepsizelimit can switch it. The last stretch starts off the 0.5 ns
* grid of the end time, because a resumed run whose steps land exactly on
* tstop writes its last point twice or stops with a time step too small.
stop when time = 0.75u
stop when time = 1.5u
stop when time = 3.25u
stop when time = 4u
stop when time = 5.75u
stop when time = 6.5u
stop when time = 8.25u
stop when time = 9u
stop when time = 10.7498u

set nostepsizelimit
tran 0.5n 11u
repeat 4
  unset nostepsizelimit
  resume
  set nostepsizelimit
  resume
end
unset nostepsizelimit
resume
wrdata settle.txt v(vin_pin) v(vout)
.endc

.end
