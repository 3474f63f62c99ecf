.subckt second_stage VDD VSS X OUT VBN PDB

* DRIVER
* gm6 over the capacitance at X is the wT6 of the closed-loop sizing
* (gm6/Cgg6 alone is 400 Mrad/s at typical). The 2 um channel is wide enough to stay saturated
* with 0.22 V across it at 1.4 V out, 1.62 V and 105 C, and short enough
* to keep VSG6 near 0.38 V at ff and 105 C for the PMOS loads on X.
xm6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=250 l=2 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5 $ 60 uA

* SINK
xm7 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 60 uA, six bias units, 12.5 uA of it for R1 and R2 at 0.4 V

* POWER-DOWN
* Holds X at VDD, so M6 stays off while the mirrors are cut
xm6off X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends second_stage
