.subckt bias_network VDD VSS IBIAS PD LP PDB VBN VBP VCB VBS VBL

* REFERENCE DIODE
* Stays on in power-down, so the IBIAS pin keeps a defined voltage
xmb0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA, one bias unit

* LOW-POWER REFERENCE
* A second diode equal to MB0, gate on IBIAS, with its switch in the
* drain: with LP high the 10 uA from IBIAS splits between the two, so
* VBN and every mirrored current halve. With LP low it carries nothing,
* and the switch's drop never enters the mirror ratio. The switch is low
* Vt like xmsn, since its source sits near 0.75 V.
xmb0l IBL IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 5 uA with LP high, equal to MB0
xmsl IBIAS LP IBL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS BIAS LINE
* VBN reaches the diode only through xmsn, the one switch in series with a
* bias line, so it is low Vt and wide. A standard 1/0.15 switch sat below
* threshold at 1.62 V and -40 C (5.7 uS against MB0's gm of 113 uS), and
* the charge that M7 puts on VBN after an overload stayed there for about
* 2 us. Operating point with VOUT at 0.9 V (make switch_op, schematic):
*   corner              gds of xmsn   gm of MB0
*   ss_cold             445 uS        113 uS
*   ss_1v62_cold_low    445 uS        113 uS
*   ff_1v62_cold_low    914 uS        114 uS
*   ff_1v62_cold_high   914 uS        114 uS
xmsn IBIAS PDB VBN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS BIAS LINE
xmb1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=3 nf=4 ad=4.64 as=6.96 pd=34.32 ps=51.48 $ a third of M8, standard Vt like M8
xmup VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER SINK LINE
* The buffer sinks run near gm/Id of 5 for less drain current noise than
* the VBN line's gm/Id of 10 would give. MB7 has 0.115 of their W/L at a
* tenth of their current, which puts I10 at 25.1 uA at typical (the model
* bench's i10_ua in signoff run signoff/driver.toml).
xmb6 VBS VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, a quarter of MB2
xmb7 VBS VBS VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=5 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xmds VBS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-GATE BIAS
* MB4 is two 1.7 um fingers at 3.5 times the current density of M9.
* MB5 works in triode under it, so Y sits above the VDS sat of M10
* (0.51 V against 0.33 V at ff, 1.62 V and 105 C with VOUT at 1.4 V).
xmb3 VCBG VBP VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=3 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48 $ 12.5 uA
xmb4 VCBG VCBG YB VSS sky130_fd_pr__nfet_01v8 w=3.4 l=1.2 nf=2 ad=0.493 as=0.986 pd=3.98 ps=7.96
xmb5 YB VCBG VSS VSS sky130_fd_pr__nfet_01v8 w=1.7 l=5 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98

* VCB FILTER
* MB3's output conductance puts supply ripple on VCBG through the high
* impedance of MB4 and MB5. The RC keeps that ripple off the gate of M9
* at 1 MHz. With the standard-Vt MB3 it is worth under 1 dB of supply
* rejection; a 300 kohm filter (0.7 us) slowed start-up past the supply
* bench's window at ss and -40 C, so 100 kohm (0.23 us). It is drawn as
* twelve straight units of 8.3 um beside the PMOS row, and their contact
* heads put about 8 % more into the extracted netlist (120 kohm at tt).
xrcb VCBG VCB VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, pole near 700 kHz
xccb VSS VCB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2.3 pF of gate, inverted at every corner
xmdc VCB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LOW-POWER SECTIONS' LINE
* VBL gates the low-power sections of M7 and M5: VBN through xmsb with LP
* high, VSS through xmdb with LP low, so with LP low they carry nothing.
* xmsb carries no current, so a small low-Vt switch charges the sections'
* gates (about 0.3 pF) in a few ns. PD overrides LP: it pulls VBN, and
* with it VBL, to VSS.
xmsb VBN LP VBL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdb VBL LPB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl LPB LP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnl LPB LP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN INVERTER
xmpi PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias_network
