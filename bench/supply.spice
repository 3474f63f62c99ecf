* mahogany-driver quiescent supply current

.include ../spice/mahogany_driver.spice
.include fixture.spice

* MODE
* LP low is full power. The LP rows of signoff/driver.toml run the deck
* again at lp = 1.
.param lp = 0

* SUPPLY AND BIAS
* The board supply ramps up so that the amplifier starts as it would on
* the board rather than from a solved operating point. The bias current
* passes through its own ammeter and is part of the board current.
vboard vdd_board 0 pwl(0 0 1u {vdd})
xpackage vdd_board vdd_pin 0 package
vbias_meter vdd_board bias_feed 0
ibias bias_feed ibias_pin 10u
vpd pd 0 0
* LP follows the board supply up, as from the same logic.
vlp lp_source 0 pwl(0 0 1u {lp*vdd})
xsourcelp lp_source lp source_50

* INPUTS
vin vin_source 0 0.9
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

.control
set wr_singlescale
set wr_vecnames
save i(vboard) i(vbias_meter) v(vref_pin) v(vout)
tran 2n 5u
wrdata supply.txt i(vboard) i(vbias_meter) v(vref_pin) v(vout)
.endc

.end
