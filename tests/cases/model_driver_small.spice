* A small driver netlist in the form of Magic's extraction, for the role search.
* M6 has two fingers written both ways round, M1 one finger of each kind.
.subckt opamp VDD VSS INP INN OUT Y VBN VBP VCB PDB VBS VBL
X0 d INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5
X1 tail INN d VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=1.5
X2 x INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1.5
X3 d d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25
X4 x d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25
X5 tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4
X6 VDD x OUT VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5
X7 OUT x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1.5
X8 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4
X9 x VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3
X10 Y VCB x VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2
X11 VSS VBN Y VSS sky130_fd_pr__nfet_01v8 w=20 l=4
X12 x PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cw0 x VSS 5e-15
.ends opamp

.subckt bias_network VDD VSS IBIAS PD LP PDB VBN VBP VCB VBS VBL
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4
cw_vbn VBN VSS 20f
.ends bias_network

.subckt feedback_network VIN INN VOUT Y VSS
X0 VIN INN VSS sky130_fd_pr__res_high_po_2p85 l=87
X1 INN VOUT VSS sky130_fd_pr__res_high_po_2p85 l=87
X2 VOUT Y sky130_fd_pr__cap_mim_m3_1 l=26.3 w=26.3
.ends feedback_network
