* mahogany-driver output noise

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

* The sweep runs past both ends of the 1 Hz to 10 MHz band, so the
* integration never depends on where ngspice puts its last point.
.control
set wr_singlescale
set wr_vecnames
noise v(vout) vin dec 50 0.5 20meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
