.subckt current_buffer VDD VSS X D Y VBP VBN VCB

* SIGNAL HALF
* I8 = I10 = 30 uA, 1.5 times the tail, so M9 keeps conducting while a
* rising step draws the Cc current out of M10. M8 must stay saturated
* with 0.38 V across it at ff and 105 C, and its gds counts three times
* that of M2 at X, so it is long and wide (1152 um2, gm/Id near 9).
xm8 X VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=6 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
* gm9/(Cc + Cgs9) near wT6 cancels the third pole. A 1 um channel falls
* in a model bin with a negative Dsub, so 1.2 um.
xm9 X VCB Y VSS sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm10 Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ three bias units, 96 um2 for offset

* REPLICA HALF
* Same currents into the diode node, so the mirror stays balanced
xm11 D VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=6 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
xm12 D VCB YR VSS sky130_fd_pr__nfet_01v8 w=8 l=1.2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xm13 YR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=4 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

.ends current_buffer
