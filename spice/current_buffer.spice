.subckt current_buffer VDD VSS X D Y VBP VBN VCB

* SIGNAL HALF
* I10 = 25 uA, more than the 20 uA tail, so M9 keeps conducting while a
* rising step draws the Cc current out of M10. I8 = 29 uA is 3 bias units
* through MB2; the 4 to 5 uA left over runs in the mirror M3/M4.
* M8 is a standard-Vt PMOS: X sits at VDD - VSG6, only 0.37 V below VDD at
* ff and 105 C, where an lvt M8 at VSD 0.34 V had a gds of 4.3 uS and held
* the first stage near 35. The standard-Vt gate only sets VBP, and at a
* 3 um channel and W/L 32 its VSD sat is 0.17 V with gds near 1 uS there
* (first stage near 50). 288 um2 keeps the VBP line fast enough for start-up.
xm8 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3 nf=8 ad=13.92 as=15.66 pd=98.32 ps=110.6
* gm9/(Cc + Cgs9) near wT6 cancels the third pole. A 1 um channel falls
* in a model bin with a negative Dsub, so 1.2 um. Five 2 um fingers, the
* finger of MB4.
xm9 X VCB Y VSS sky130_fd_pr__nfet_01v8 w=10 l=1.2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xm10 Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 bias units, 80 um2 for offset

* REPLICA HALF
* Same currents into the diode node, so the mirror stays balanced
xm11 D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3 nf=8 ad=13.92 as=15.66 pd=98.32 ps=110.6
xm12 D VCB YR VSS sky130_fd_pr__nfet_01v8 w=10 l=1.2 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
xm13 YR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends current_buffer
