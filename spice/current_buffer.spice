.subckt current_buffer VDD VSS X D Y VBP VBN VCB VBS

* SIGNAL HALF
* The four buffer sources gave over half of the output noise power, and
* their noise current scales with gm. I10 must stay above the Cc current
* of a rising step, so I10 = 25 uA and I8 = 30 uA (3 units through MB2);
* M9 keeps 2.8 uA or more on the settle bench's rising steps at the 19
* corners (least at ff_1v62_cold_high). The 7.5 uA left over runs in the
* mirror M3/M4, which starves if I10 falls under I8 - I2 (17.5 uA).
* M8 is a standard-Vt PMOS: X sits at VDD - VSG6, only 0.37 V below VDD at
* ff and 105 C, where an lvt M8 had a gds of 4.3 uS and held the first
* stage near 35. The standard-Vt gate only sets VBP; at a 3 um channel
* its VSD sat is 0.17 V and its gds 0.95 uS with 0.41 V across it at
* ff, 1.62 V and 105 C. 288 um2 keeps the VBP line fast for start-up.
xm8 X VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3 nf=8 ad=13.92 as=15.66 pd=98.32 ps=110.6
* gm9/(Cc + Cy) is 0.40 to 0.59 of wT6 at the 19 corners (pole_ratio
* of the model bench), short of the method's condition (24), which would
* take about 2.5 times the current. The pole it leaves is part of the
* phase margin that sets Q. A 1 um channel falls in a model bin with a
* negative Dsub, so 1.2 um. 24 um gives gm9 of 400 uS at typical. Its current density is under a third of MB4's, so
* Y sits higher than VCB - VGS(MB4).
xm9 X VCB Y VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
* The sinks have a gate line of their own (VBS) at gm/Id of 5 to 7 against
* the VBN line's 10, for less drain current noise. VDS sat is 0.23 to
* 0.35 V, and Y keeps 0.12 V over it at ss_cold with 1.4 V out.
xm10 Y VBS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 25 uA

* REPLICA HALF
* Same currents into the diode node, so the mirror stays balanced
xm11 D VBP VDD VDD sky130_fd_pr__pfet_01v8 w=96 l=3 nf=8 ad=13.92 as=15.66 pd=98.32 ps=110.6
xm12 D VCB YR VSS sky130_fd_pr__nfet_01v8 w=24 l=1.2 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48
xm13 YR VBS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends current_buffer
