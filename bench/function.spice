* mahogany-driver sampled by the SAR ADC from power-up

.include ../spice/mahogany_driver.spice
.include fixture.spice

* MODE
* LP low is full power. The LP rows of signoff/driver.toml run the deck
* again at lp = 1.
.param lp = 0

* SUPPLY AND BIAS
* The board supply ramps up with the driver powered down, and PD is
* released 1 us after the ramp. The CPU's pulses start with the fine
* time step at 14 us, 1 us before the first sample, because 50 MHz
* pulses through the start-up would take four times the CPU time.
vboard vdd_board 0 pwl(0 0 10u {vdd})
xpackage vdd_board vdd_pin 0 package
xcpu vdd_pin 0 cpu_load start=14.0005u
ibias vdd_board ibias_pin 10u
vpd pd 0 pwl(0 0 10u {vdd} 11u {vdd} 11.001u 0)
* LP follows the board supply up, as from the same logic.
vlp lp_source 0 pwl(0 0 10u {lp*vdd})
xsourcelp lp_source lp source_50

* INPUTS
* Full power: one level each 1 us period from 15 us, a staircase that
* takes the output from 1.4 V down to 0.4 V and back up. Low power: every
* other level of it, one each 2 us period (500 kS/s).
vin_full in_full 0 pwl(0 0.9 15u 0.9 15.001u 0.65 16u 0.65 16.001u 0.775 17u 0.775 17.001u 0.9
+ 18u 0.9 18.001u 1.025 19u 1.025 19.001u 1.15 20u 1.15 20.001u 1.025 21u 1.025 21.001u 0.9
+ 22u 0.9 22.001u 0.775 23u 0.775 23.001u 0.65)
vin_low in_low 0 pwl(0 0.9 15u 0.9 15.001u 0.65 17u 0.65 17.001u 0.9 19u 0.9 19.001u 1.15
+ 21u 1.15 21.001u 0.9 23u 0.9 23.001u 0.65)
bin vin_source 0 v = (1 - lp) * v(in_full) + lp * v(in_low)
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver

* SAR ADC AT 1 MS/S, OR 500 KS/S WITH LP HIGH
* Each period tracks for 300 ns from the input edge (600 ns at 500 kS/s),
* holds for 200 ns and then resets the capacitor to 0.9 V until 100 ns
* before the next period. The reset level rises with the supply, as the
* ADC's own reference would.
.param period = {1u + 1u * lp}
.param tracking = {300n + 300n * lp}
.csparam tstop = {15u + 9u * (1 - lp) + 10u * lp}
vmid mid 0 pwl(0 0 10u 0.9)
vtrack track 0 pulse(0 {vdd} 15u 1n 1n {tracking - 1n} {period})
vtrack_b track_b 0 pulse({vdd} 0 15u 1n 1n {tracking - 1n} {period})
vreset reset 0 pulse({vdd} 0 14.9u 1n 1n {tracking + 299n} {period})
vreset_b reset_b 0 pulse(0 {vdd} 14.9u 1n 1n {tracking + 299n} {period})
xsar vout sample mid track track_b reset reset_b vdd_pin 0 sar_sample

.control
set wr_singlescale
set wr_vecnames
save v(vin_pin) v(vref_pin) v(sample) v(track) v(reset)

* TIME STEP
* The step is 1 ns from 14 us, where the saved data begin, 1 us before
* the first input edge. Through the supply ramp and the release of PD it
* is at most a fiftieth of the saved stretch (200 ns), and the truncation
* error shortens it while the driver wakes. The tran line gives no tmax,
* as in bench/powerdown.spice, so that nostepsizelimit can switch it.
* The run ends with the last period: 24 us at full power, 25 us with LP.
stop when time = 14u
set nostepsizelimit
tran 1n $&tstop 14u
unset nostepsizelimit
resume
wrdata function.txt v(vin_pin) v(vref_pin) v(sample) v(track) v(reset)
.endc

.end
