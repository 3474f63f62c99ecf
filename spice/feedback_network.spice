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
* Sized by the closed-loop method at the corner of least bandwidth. On
* the extracted core Q of the model bench's fit is 0.69 at ss_hot and
* 0.77 at ff_1v62_hot_high, and 1.02 at its most (ff_1v62_cold_low, with
* 0.32 dB of peaking). 23.3 um square is near 1.09 pF.
xcc VOUT Y sky130_fd_pr__cap_mim_m3_1 w=23.3 l=23.3
.ends feedback_network
