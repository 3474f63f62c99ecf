* mahogany-driver loop gain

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
vin vin_source 0 0.9
xsourcein vin_source vin_pin source_50
vref vref_source 0 0.9
xsourceref vref_source vref_pin source_50

* AMPLIFIER
* The cells of mahogany_driver, placed one by one so that the loop can
* be broken at the inverting input.
xbias vdd_pin 0 ibias_pin pd lp pdb vbn vbp vcb vbs vbl bias_network
xamp vdd_pin 0 vref_pin inn_amp vout y vbn vbp vcb pdb vbs vbl opamp
xfeedback vin_pin inn_fb vout y 0 feedback_network
cload vout 0 2p

* PROBE
* A zero-volt source in series and a current injected on its positive
* side, for the two runs of Tian's method.
vprobe inn_fb inn_amp dc 0 ac 1
iprobe 0 inn_fb dc 0 ac 0

* OUTPUT LEVELS
.control
set wr_singlescale
set wr_vecnames
save v(inn_fb) i(vprobe) v(inn_amp) v(vref_pin)

alter vin dc = 1.15
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 100 10g
wrdata loop_0v4_voltage.txt v(inn_fb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 100 10g
wrdata loop_0v4_current.txt v(inn_fb) i(vprobe)

alter vin dc = 0.9
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 100 10g
wrdata loop_0v9_voltage.txt v(inn_fb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 100 10g
wrdata loop_0v9_current.txt v(inn_fb) i(vprobe)

alter vin dc = 0.65
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 50 100 10g
wrdata loop_1v4_voltage.txt v(inn_fb) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 50 100 10g
wrdata loop_1v4_current.txt v(inn_fb) i(vprobe)

* SYSTEMATIC OFFSET
* Tighter tolerance for this operating point alone, because the offset is a
* small difference of two node voltages.
alter vin dc = 0.9
option reltol=1e-6
dc vin 0.9 0.9 0.1
wrdata loop_offset.txt v(inn_amp) v(vref_pin)
.endc

.end
