* The small driver with the low-power sections on their own gate line
* (VBL): the sink from OUT to VSS in three devices, two on VBN and one on
* VBL written the other way round, and the tail in two, one on each line.
.subckt opamp VDD VSS INP INN OUT Y VBN VBP VCB PDB VBS VBL
X0 d INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5
X1 tail INN d VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5
X2 x INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5
X3 d d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25
X4 x d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25
X5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4
X6 VDD x OUT VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5
X7 OUT x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5
X8 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4
X9 x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3
X10 Y VCB x VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2
X11 VSS VBS Y VSS sky130_fd_pr__nfet_01v8 w=10 l=5
X12 x PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
X13 VSS VBL OUT VSS sky130_fd_pr__nfet_01v8 w=8 l=4
X14 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4
X15 VSS VBL tail VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4
Cw0 x VSS 5e-15
Cw1 OUT VSS 8e-15
.ends opamp

.subckt bias_network VDD VSS IBIAS PD LP PDB VBN VBP VCB VBS VBL
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
xmsb VBN LP VBL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
cw_vbn VBN VSS 20f
.ends bias_network

.subckt feedback_network VIN INN VOUT Y VSS
X0 VIN INN VSS sky130_fd_pr__res_high_po_2p85 l=87
X1 INN VOUT VSS sky130_fd_pr__res_high_po_2p85 l=87
X2 VOUT Y sky130_fd_pr__cap_mim_m3_1 l=26.3 w=26.3
.ends feedback_network
