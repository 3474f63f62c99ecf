.include bias_network.spice
.include opamp.spice
.include feedback_network.spice

.subckt mahogany_driver VDD VSS VIN VREF VOUT IBIAS PD LP
xbias VDD VSS IBIAS PD LP PDB VBN VBP VCB VBS VBL bias_network
xamp VDD VSS VREF INN VOUT Y VBN VBP VCB PDB VBS VBL opamp
xfeedback VIN INN VOUT Y VSS feedback_network
.ends mahogany_driver
