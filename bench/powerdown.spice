* mahogany-driver power-down current and wake-up

.include ../spice/mahogany_driver.spice
.include fixture.spice

* MODE
* LP low is full power. The LP rows of signoff/driver.toml run the deck
* again at lp = 1.
.param lp = 0

* SUPPLY AND BIAS
* The board supply ramps up with the driver powered down. The bias
* current passes through its own ammeter, and the VDD pin current is read
* between the package and the die.
vboard vdd_board 0 pwl(0 0 1u {vdd})
xpackage vdd_board vdd_pin 0 package
vpin_meter vdd_pin vdd_die 0
vbias_meter vdd_board bias_feed 0
ibias bias_feed ibias_pin 10u

* POWER-DOWN
* PD follows the board supply up from its own driver and falls with a
* 1 ns edge at 20 us, after the current has been read from 10 to 19 us.
* The current is still falling slowly there, because D and the tail of
* the pair float in power-down and charge through subthreshold current.
* At tt the window reads 0.97 nA against 0.71 nA after 1 ms, so the
* figure errs high.
vpd pd_source 0 pwl(0 0 1u {vdd} 20u {vdd} 20.001u 0)
xsourcepd pd_source pd source_50
* LP follows the board supply up, as from the same logic.
vlp lp_source 0 pwl(0 0 1u {lp*vdd})
xsourcelp lp_source lp source_50

* INPUTS
vin vin_source 0 0.9
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_die 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

* The 0.5 mV band is under 0.1 % of the 0.75 V that the output moves on
* wake-up, so the tolerance is tighter than the sign-off default.
.option reltol=1e-5

* OUTPUT LEVELS
* Asleep, the output follows VIN through R1 and R2. Each run wakes it
* towards the other side of VREF.
.control
set wr_singlescale
set wr_vecnames
save i(vpin_meter) i(vbias_meter) v(pd) v(vin_pin) v(vref_pin) v(vout)

* TIME STEP
* The step is 0.5 ns only from 100 ns before PD falls until 5 us after,
* the longest wake-up that the measure accepts. The tran lines give no
* tmax, so ngspice limits the step to tstep, or to a fiftieth of the run
* (600 ns) while nostepsizelimit is set, and it reads that variable again
* at every resume. A tmax on the tran line would hold everywhere.
stop when time = 19.9u
stop when time = 25u

alter vin dc = 0.65
set nostepsizelimit
tran 0.5n 30u
unset nostepsizelimit
resume
set nostepsizelimit
resume
wrdata powerdown_1v4.txt i(vpin_meter) i(vbias_meter) v(pd) v(vin_pin) v(vref_pin) v(vout)

alter vin dc = 1.15
tran 0.5n 30u
unset nostepsizelimit
resume
set nostepsizelimit
resume
wrdata powerdown_0v4.txt i(vpin_meter) i(vbias_meter) v(pd) v(vin_pin) v(vref_pin) v(vout)
.endc

.end
