* mahogany-driver recovery from a change of mode

.include ../spice/mahogany_driver.spice
.include fixture.spice

* MODE
* LP starts at lp and toggles twice. At lp = 0 it rises into the
* low-power mode at 1 us and falls back at 7.5 us, and at lp = 1 the two
* edges come in the other order. Each edge takes 1 ns and is followed by
* 6.5 us.
.param lp = 0
vlp lp_source 0 pwl(0 {lp*vdd} 1u {lp*vdd} 1.001u {(1-lp)*vdd} 7.5u {(1-lp)*vdd} 7.501u {lp*vdd})
xsourcelp lp_source lp source_50

* SUPPLY AND BIAS
vboard vdd_board 0 {vdd}
xpackage vdd_board vdd_pin 0 package
ibias vdd_board ibias_pin 10u
vpd pd 0 0

* INPUTS
* The control section sets VIN for each output level.
vin vin_source 0 0.9
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver

* SAR TRACKING
* The track gate stays closed and the reset gate open, so the output
* drives the 2 pF sample capacitor through the whole run.
vmid mid 0 0.9
vtrack track 0 {vdd}
vtrack_b track_b 0 0
vreset reset 0 0
vreset_b reset_b 0 {vdd}
xsar vout sample mid track track_b reset reset_b vdd_pin 0 sar_sample

* The 0.5 mV band and the 0.05 mV check of the reference are finer than
* the sign-off default tolerance allows.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save v(lp) v(vout)

* TIME STEP
* The step is 0.5 ns from 100 ns before each LP edge until 2.5 us after
* it, and over the last 1.3 us of each hold, which covers the reference
* window and the window 1 us before it. Elsewhere it is limited only to a
* fiftieth of the run (280 ns) while nostepsizelimit is set. The stops
* stay off the corners of the LP waveform, where a stop is never met. The
* last stretch starts off the 0.5 ns grid of the end time, because a
* resumed run whose steps land exactly on tstop stopped there with a time
* step too small.
stop when time = 0.9u
stop when time = 3.5u
stop when time = 6.2u
stop when time = 10u
stop when time = 12.6998u

* OUTPUT LEVELS
alter vin dc = 1.15
set nostepsizelimit
tran 0.5n 14u
repeat 2
  unset nostepsizelimit
  resume
  set nostepsizelimit
  resume
end
unset nostepsizelimit
resume
wrdata modechange_0v4.txt v(lp) v(vout)

alter vin dc = 0.65
set nostepsizelimit
tran 0.5n 14u
repeat 2
  unset nostepsizelimit
  resume
  set nostepsizelimit
  resume
end
unset nostepsizelimit
resume
wrdata modechange_1v4.txt v(lp) v(vout)
.endc

.end
