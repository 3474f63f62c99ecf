.subckt current_buffer VDD VSS X D Y VBP VBN VCB

* SIGNAL HALF
* The four buffer sources gave 56 % of the output noise power, and the
* noise current of each scales with its gm, so they run at the least
* current that settles in time: I10 = 15 uA (1.5 bias units) and
* I8 = 20 uA (2 units through MB2). The 5 uA left over runs in the
* mirror M3/M4. Settling stays under 155 ns at the 19 corners.
* M8 is a standard-Vt PMOS: X sits at VDD - VSG6, only 0.37 V below VDD at
* ff and 105 C, where an lvt M8 had a gds of 4.3 uS and held the first
* stage near 35. The standard-Vt gate only sets VBP; at a 3 um channel
* its VSD sat is 0.17 V and its gds 0.66 uS with 0.41 V across it at
* ff, 1.62 V and 105 C. 192 um2 keeps the VBP line fast for start-up.
xm8 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61
* gm9/(Cc + Cgs9) near wT6 cancels the third pole. A 1 um channel falls
* in a model bin with a negative Dsub, so 1.2 um. 24 um holds gm9 at
* 277 uS at 15 uA at typical (gain margin 11.8 dB or more). Its current
* density is a sixth of MB4's, so Y sits higher than VCB - VGS(MB4).
xm9 X VCB Y VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xm10 Y VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61 $ 1.5 bias units

* REPLICA HALF
* Same currents into the diode node, so the mirror stays balanced
xm11 D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=3 nf=8 ad=9.28 as=10.44 pd=66.32 ps=74.61
xm12 D VCB YR VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xm13 YR VBN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=4 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61

.ends current_buffer
