.subckt current_buffer VDD VSS X D Y VBP VBN VCB

* SIGNAL HALF
* The four buffer sources gave 56 % of the output noise power. Their noise
* current scales with gm, and I10 must stay above the Cc current of a
* rising step, which scales with Cc and so with gm1. I10 = 25 uA (2.5 bias
* units, the tail's device) and I8 = 30 uA (3 units through MB2); M9
* keeps 2.7 uA or more on the settle bench's rising steps (tt, ss_cold,
* ss_hot and ff_hot). The 8 uA left over runs in the mirror M3/M4.
* M8 is a standard-Vt PMOS: X sits at VDD - VSG6, only 0.37 V below VDD at
* ff and 105 C, where an lvt M8 had a gds of 4.3 uS and held the first
* stage near 35. The standard-Vt gate only sets VBP; at a 3 um channel
* its VSD sat is 0.17 V and its gds 0.95 uS with 0.41 V across it at
* ff, 1.62 V and 105 C. 288 um2 keeps the VBP line fast for start-up.
xm8 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3 nf=8 ad=13.92 as=15.66 pd=98.32 ps=110.6
* gm9/(Cc + Cy) is 0.31 to 0.50 of wT6 at the five corners (pole_ratio
* of the model bench), short of the method's condition (24), which would
* take about 2.5 times the current. The pole it leaves is part of the
* phase margin that sets Q. A 1 um channel falls in a model bin with a
* negative Dsub, so 1.2 um. 24 um gives gm9 of 403 uS at typical. Its current density is under a third of MB4's, so
* Y sits higher than VCB - VGS(MB4).
xm9 X VCB Y VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xm10 Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 2.5 bias units, like M5

* REPLICA HALF
* Same currents into the diode node, so the mirror stays balanced
xm11 D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3 nf=8 ad=13.92 as=15.66 pd=98.32 ps=110.6
xm12 D VCB YR VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xm13 YR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends current_buffer
