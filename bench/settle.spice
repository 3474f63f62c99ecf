* mahogany-driver output step settling

.include ../spice/mahogany_driver.spice
.include fixture.spice

* SUPPLY AND BIAS
vboard vdd_board 0 {vdd}
xpackage vdd_board vdd_pin 0 package
ibias vdd_board ibias_pin 10u
vpd pd 0 0

* INPUTS
* Input steps of 0.25 V with 1 ns edges every 2.5 us take the output from
* 0.9 V to 1.4 V, back, to 0.4 V and back.
vin vin_source 0 pwl(0 0.9 1u 0.9 1.001u 0.65 3.5u 0.65 3.501u 0.9 6u 0.9 6.001u 1.15 8.5u 1.15 8.501u 0.9)
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd mahogany_driver
cload vout 0 2p

* The 0.5 mV band is 0.1 % of the step, so the tolerance is tighter than
* the sign-off default.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save v(vin_pin) v(vout)
tran 0.1n 11u 0 0.5n
wrdata settle.txt v(vin_pin) v(vout)
.endc

.end
