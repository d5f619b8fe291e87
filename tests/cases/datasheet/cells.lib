/* cells.lib   cell areas of the datasheet test case */
library ("case") {
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 12.0;
  }
  cell ("sky130_fd_sc_hd__buf_2") {
    area : 7.5;
  }
}
