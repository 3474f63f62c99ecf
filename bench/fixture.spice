* PACKAGE
* Shared VDD pin, board side to die side. The CPU's own decoupling sits
* on the die side of the pin, with its series resistance.
.subckt package VDD_BOARD VDD_PIN VSS
rpkg  VDD_BOARD n1      0.15
lpkg  n1        VDD_PIN 2n
cdec  VDD_PIN   n2      500p
resr  n2        VSS     0.5
.ends package

* SIGNAL SOURCE
* Output resistance of the board's driver of VIN, and of the VREF buffer
.subckt source_50 SOURCE PIN
rsource SOURCE PIN 50
.ends source_50

* CPU LOAD
* Current pulses of the CPU's logic on the shared pin, 50 MHz clock,
* 8 mA peak, 2 ns triangles on each rising clock edge from START.
* ngspice takes a pulse width of 0 as none given and holds the peak for
* the whole run, so the top of each triangle lasts 1 ps.
.subckt cpu_load VDD_PIN VSS start=0.5n
icpu VDD_PIN VSS pulse(0 8m {start} 1n 1n 1p 20n)
.ends cpu_load

* SAR SAMPLE SWITCH
* Transmission gate from the driver output to the ADC's 2 pF sample
* capacitor, and a second one that returns the capacitor to MID between
* samples. The deck drives both clocks and their complements.
* The bodies of the track gate follow IN, with the NMOS in a deep n-well.
* Tied to the rails, body effect leaves that gate close to cut-off near
* 0.9 V at 1.62 V and -40 C, and a wider gate injects too much charge.
.subckt sar_sample IN SAMPLE MID TRACK TRACK_B RESET RESET_B VDD_PIN VSS
xtrackn IN TRACK   SAMPLE IN sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xtrackp IN TRACK_B SAMPLE IN sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xresetn MID RESET   SAMPLE VSS     sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
xresetp MID RESET_B SAMPLE VDD_PIN sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
csample SAMPLE VSS 2p
.ends sar_sample
