.subckt bias_network VDD VSS IBIAS PD PDB VBN VBP VCB

* REFERENCE DIODE
* Stays on in power-down, so the IBIAS pin keeps a defined voltage
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA, one bias unit

* NMOS BIAS LINE
xmsn IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS BIAS LINE
xmb1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=6 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ a third of M8
xmup VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-GATE BIAS
* MB4 is two fingers of M9 at its current density. MB5 works in triode
* under it, so Y sits 0.15 to 0.2 V above the VDS sat of M10 at every
* corner and MB3 keeps 0.3 V at ss, 1.62 V and 105 C.
xmb3 VCBG VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=6 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 15 uA
xmb4 VCBG VCBG YB VSS sky130_fd_pr__nfet_01v8 w=4 l=1.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmb5 YB VCBG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VCB FILTER
* At 1.62 V and 105 C MB3 is close to VDS sat, so its output conductance
* puts supply ripple on VCBG through the high impedance of MB4 and MB5.
* The RC keeps that ripple off the gate of M9 at 1 MHz. Its time constant
* is short against the 4 us between power-down release and the first sample.
xrcb VCBG VCB VSS sky130_fd_pr__res_high_po_0p35 l=300 $ 300 kohm, pole near 200 kHz
xccb VSS VCB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3 pF of gate, inverted at every corner
xmdc VCB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* POWER-DOWN INVERTER
xmpi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE LOADS
cw_vbn VBN VSS 20f
cw_vbp VBP VSS 20f
cw_vcb VCB VSS 20f
cw_vcbg VCBG VSS 5f
cw_yb YB VSS 2f
.ends bias_network
