* ============================================================================
* divider.spice   divider of the datasheet test case
* ============================================================================

.subckt divider fin fout vdd vss
xinv fin vss vss vdd vdd fout sky130_fd_sc_hd__inv_1
.ends divider
