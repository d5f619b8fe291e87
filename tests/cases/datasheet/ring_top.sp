* ring_top.sp   drawn ring deck of the datasheet test case
xring iunit vss band2 band1 band0 isum ctl itrack out vdd vss ring
.end
