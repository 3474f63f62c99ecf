* mahogany-driver operating point of the VBN switch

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

xdut vdd_pin 0 vin_pin vref_pin vout ibias_pin pd lp mahogany_driver
cload vout 0 2p

* The device names hold only in the schematic, so this deck runs with
* --schematic from make switch_op and is no sign-off bench.
.control
op
let gds_xmsn = @m.xdut.xbias.xmsn.msky130_fd_pr__nfet_01v8_lvt[gds] * 1e6
let gm_xmb0 = @m.xdut.xbias.xmb0.msky130_fd_pr__nfet_01v8[gm] * 1e6
let vth_xmsn = @m.xdut.xbias.xmsn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vbn = v(xdut.vbn)
echo "gds_xmsn_us = $&gds_xmsn"
echo "gm_xmb0_us = $&gm_xmb0"
echo "vth_xmsn_v = $&vth_xmsn"
echo "vbn_v = $&vbn"
.endc

.end
