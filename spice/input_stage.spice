.subckt input_stage VDD VSS INP INN X D VBN VBL

* PAIR
* M1 and M2 set GBW = gm1/Cc, 34.0 MHz at typical (the model bench's
* gbw_mhz in signoff run signoff/driver.toml), in weak inversion (gm/Id
* near 20). The buffer sources' noise, referred to the input,
* goes as gm of the source over gm1 squared, so the pair runs at 25 uA
* with Cc scaled to match, rather than 20 uA. A longer channel would
* raise A0, but the pair's gate capacitance at the inverting input puts a
* pole in the feedback path with R1 || R2, so 1.5 um is the most that
* keeps peaking under 1 dB.
xm1 D INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12.5 uA
xm2 X INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=1.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ 12.5 uA

* MIRROR LOAD
* X sits at VDD - VSG6, only 0.37 V below VDD at ff and 105 C, so the
* mirror is lvt with a low VSD sat (0.18 V at 8 uA). It carries only
* what the buffer sources leave over (I1 + I12 - I11), so its gds at X
* is near 1.5 uS at ff, 1.62 V and 105 C. W/L 16 puts it at the current
* density of M6, so D sits near X and the systematic offset stays
* under 0.25 mV.
xm3 D D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xm4 X D VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* TAIL
xm5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 25 uA, 2.5 bias units
* With LP high the loop's crossover fell with gm1 to 0.57 of full power,
* and the phase margin rose to 75 deg, so the closed-loop bandwidth fell
* to 6.1 MHz at ss_hot on the schematic, close to the 6 MHz of the
* low-power row before extraction. Half a finger of M5's unit on VBL adds
* 1.56 uA to the half tail (0.56 of full power): 7.0 MHz at ss_hot, and
* 97.6 uA at typical against 100.
xm5l TAIL VBL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 1.56 uA with LP high, off with LP low

.ends input_stage
