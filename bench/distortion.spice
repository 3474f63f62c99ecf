* mahogany-driver harmonic distortion at 100 kHz and 500 kHz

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
* The source amplitude is 0.2506 V so that the input pin swings 0.25 V
* about VREF behind the 50 ohm source and R1, and VOUT spans 0.4 to 1.4 V.
vin vin_source 0 sin(0.9 0.2506 100k)
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

* reltol of 1e-4 allows about -71 dBc of error at each point, near the
* harmonics of the quiet corners.
.option reltol=1e-5

* TONES
* Each run records two whole periods after the start-up, from tstart to
* tstop. The maximum step is the reader's grid of 1024 points a period
* (9.77 ns and 1.95 ns), so the record is never coarser than the grid.
* At ss_cold successive periods of 500 kHz still differ by 5 uV after two
* periods and by 0.03 uV after three, so the record starts after four.
.control
set wr_singlescale
set wr_vecnames
save v(vin_pin) v(vout)

tran 9.765625n 30u 10u 9.765625n
wrdata distortion_100k.txt v(vin_pin) v(vout)

alter @vin[sin] = [ 0.9 0.2506 500k ]
tran 1.953125n 12u 8u 1.953125n
wrdata distortion_500k.txt v(vin_pin) v(vout)
.endc

.end
