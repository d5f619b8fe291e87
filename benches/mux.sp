mux bench
* ============================================================================
* mux.sp   clock mux switching phases and runt search
* ============================================================================

.param ring_period = 1.25n
.param ref_period  = 20n
.param tedge       = 50p

* ----------------------------------------------------------------------------
* Supply and clocks
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

Vref ref_src 0 PULSE(0 {vdd} 1n {tedge} {tedge} {ref_period/2 - tedge} {ref_period})
Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* ring stand-in
Vring ring_src 0 PULSE(0 {vdd} 0.3n {tedge} {tedge} {ring_period/2 - tedge} {ring_period})
Xring_inv1 ring_src 0 0 vdd vdd ring_mid sky130_fd_sc_hd__clkinv_4
Xring_inv2 ring_mid 0 0 vdd vdd ring     sky130_fd_sc_hd__clkinv_4

* ----------------------------------------------------------------------------
* Select
* ----------------------------------------------------------------------------

* Each toggle lands 2.578125 ns later than the one before, relative to both
* clocks, so the 16 toggles meet 8 ring phases in each direction and sweep
* the reference period.
Vsel sel_src 0 PWL(
+    0.000000n 0        100.000000n 0        100.100000n {vdd}
+  202.578125n {vdd}    202.678125n 0
+  305.156250n 0        305.256250n {vdd}
+  407.734375n {vdd}    407.834375n 0
+  510.312500n 0        510.412500n {vdd}
+  612.890625n {vdd}    612.990625n 0
+  715.468750n 0        715.568750n {vdd}
+  818.046875n {vdd}    818.146875n 0
+  920.625000n 0        920.725000n {vdd}
+ 1023.203125n {vdd}   1023.303125n 0
+ 1125.781250n 0       1125.881250n {vdd}
+ 1228.359375n {vdd}   1228.459375n 0
+ 1330.937500n 0       1331.037500n {vdd}
+ 1433.515625n {vdd}   1433.615625n 0
+ 1536.093750n 0       1536.193750n {vdd}
+ 1638.671875n {vdd}   1638.771875n 0 )
Xsel_buffer sel_src 0 0 vdd vdd sel sky130_fd_sc_hd__buf_2

* reset held for the first 20 ns, with the reference selected
Vrst rst_src 0 PWL(0 0 20n 0 20.1n {vdd})
Xrst_buffer rst_src 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Mux, output buffer and load
* ----------------------------------------------------------------------------

Xdut ref ring sel rst_n mux_out vdd 0 clkmux
* wire
Cmux_wire mux_out 0 5f

Xbuffer mux_out clk_out vdd 0 outbuf

* clock-tree input and wire
Cload clk_out 0 1p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.options method=trap
.control
set num_threads=1
tran 5p 1740n 0 25p
wrdata mux_wave.txt v(ref) v(ring) v(sel) v(mux_out) v(clk_out)
.endc
.end
