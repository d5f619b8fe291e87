* ============================================================================
* top.spice   analog top of the datasheet test case
* ============================================================================

.subckt top iunit out vdd vss
xbias iunit vdd vss bias
xring iunit ring_out vdd vss ring
xdivider ring_out out vdd vss divider
cw_out out vss 8f
.ends top
