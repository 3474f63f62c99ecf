* mahogany-driver closed-loop frequency response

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
vin vin_source 0 dc 0.9 ac 1
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

* OUTPUT LEVELS
* The input level sets the output at 0.4, 0.9 and 1.4 V in turn.
.control
set wr_singlescale
set wr_vecnames
save v(vin_pin) v(vout)

alter vin dc = 1.15
ac dec 50 100 10g
wrdata ac_0v4.txt v(vin_pin) v(vout)

alter vin dc = 0.9
ac dec 50 100 10g
wrdata ac_0v9.txt v(vin_pin) v(vout)

alter vin dc = 0.65
ac dec 50 100 10g
wrdata ac_1v4.txt v(vin_pin) v(vout)
.endc

.end
