.subckt feedback_network VIN INN VOUT Y VSS

* R1, TWO UNITS
* Equal 10 kohm units, so the ratio is set by count and the heads cancel.
* At 2.85 um by 87 um the kit's unit mismatch gives a ratio sigma near
* 0.22 % (400 Monte Carlo samples of the four-to-two ratio).
xr1a VIN N1 VSS sky130_fd_pr__res_high_po_2p85 l=87
xr1b N1 INN VSS sky130_fd_pr__res_high_po_2p85 l=87

* R2, FOUR UNITS
xr2a INN N2 VSS sky130_fd_pr__res_high_po_2p85 l=87
xr2b N2 N3 VSS sky130_fd_pr__res_high_po_2p85 l=87
xr2c N3 N4 VSS sky130_fd_pr__res_high_po_2p85 l=87
xr2d N4 VOUT VSS sky130_fd_pr__res_high_po_2p85 l=87

* COMPENSATION
* gm1/Cc sets the gain-bandwidth and Cc sets Q at a given natural
* frequency. 26.3 um square (near 1.4 pF) follows the 25 uA pair, and
* keeps Q under 0.7 (no peaking at the 19 corners) with the least
* bandwidth at 8.96 MHz (ss_hot, schematic).
xcc VOUT Y sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
.ends feedback_network
