.subckt input_stage VDD VSS INP INN X D VBN

* PAIR
* M1 and M2 set GBW = gm1/Cc near 27 MHz at typical, in weak inversion
* (gm/Id near 20). A longer channel would raise A0, but the pair's
* gate capacitance at the inverting input puts a pole in the feedback
* path with R1 || R2, so 1.5 um is the most that keeps peaking under 1 dB.
xm1 D INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 10 uA
xm2 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 10 uA

* MIRROR LOAD
* X sits at VDD - VSG6, only 0.37 V below VDD at ff and 105 C, so the
* mirror is lvt with a low VSD sat (0.18 V at 5 uA). It carries only
* what the buffer sources leave over (I1 + I12 - I11), so its gds at X
* is near 0.9 uS. W/L 9.6 puts it at the current density of M6, so D
* sits near X and the systematic offset stays under 0.6 mV.
xm3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.25 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
xm4 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1.25 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61

* TAIL
xm5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 20 uA, two bias units

.ends input_stage
