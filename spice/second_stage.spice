.subckt second_stage VDD VSS X OUT VBN PDB VBL

* DRIVER
* gm6 over the capacitance at X is the wT6 of the closed-loop sizing.
* At 1.4 V out, 1.62 V and 105 C M6 is at the edge of saturation, and the
* loop answers the supply ripple across its gds by moving X against the
* gate capacitance of M6, which the input pair must charge. The 1.5 um
* channel keeps that capacitance small, and W/L stays at 125, so VSG6 stays
* near 0.38 V at ff and 105 C for the PMOS loads on X.
xm6 OUT X VDD VDD sky130_fd_pr__pfet_01v8_lvt w=187.5 l=1.5 nf=25 ad=28.28 as=28.28 pd=202.5 ps=202.5 $ 60 uA

* SINK
xm7 OUT VBN VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=4 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ 60 uA, six bias units, 12.5 uA of it for R1 and R2 at 0.4 V

* LOW-POWER SECTION
* With LP high the VBN line runs at half current, but R1 and R2 still take
* 12.5 uA at 0.4 V out. Two more fingers of M7's unit, on VBL (VBN with LP
* high, VSS with LP low), keep the sink at 35 uA, near I7/2 + 6.25 uA, so
* M6 keeps 22.5 uA at 0.4 V out. A third finger would leave 25 uA, but
* takes the supply current at typical to 100.2 uA against 100 (schematic,
* signoff sim supply --at lp=1).
xm7l OUT VBL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA with LP high, off with LP low

* POWER-DOWN
* Holds X at VDD, so M6 stays off while the mirrors are cut
xm6off X PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends second_stage
