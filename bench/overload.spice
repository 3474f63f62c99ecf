* mahogany-driver overload recovery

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
* VIN goes to VSS at 1 us, so the output clips at VDD, and back to
* mid-scale at 7 us. It goes to VDD at 13 us, so the output clips at VSS,
* and back at 19 us. Every edge takes 1 ns and every hold 6 us.
vin vin_source 0 pwl(0 0.9 1u 0.9 1.001u 0 7u 0 7.001u 0.9 13u 0.9 13.001u {vdd} 19u {vdd} 19.001u 0.9)
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

* The 0.5 mV band and the 0.05 mV check of the reference are finer than
* the sign-off default tolerance allows.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save v(vin_pin) v(vdd_pin) v(vout)

* TIME STEP
* The step is 0.5 ns from 100 ns before each return edge until 2.1 us
* after it, and over the last 1.3 us of each returned hold, which covers
* the reference window and the window 1 us before it. Elsewhere the step
* is limited only to a fiftieth of the run (500 ns) while nostepsizelimit
* is set, as in the power-down bench. A stop at 13 us, on a corner of the
* input's PWL, was never met, so that stretch ends 100 ns into the clip.
stop when time = 6.9u
stop when time = 9.1u
stop when time = 11.7u
stop when time = 13.1u
stop when time = 18.9u
stop when time = 21.1u
stop when time = 23.7u

set nostepsizelimit
tran 0.5n 25u
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
set nostepsizelimit
resume
unset nostepsizelimit
resume
wrdata overload.txt v(vin_pin) v(vdd_pin) v(vout)
.endc

.end
