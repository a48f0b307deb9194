/* Test case of tests/test_kitcheck.py: a library whose cell group is never closed. */
library (sg13g2_stdcell_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (sg13g2_nor2_1) {
    area : 7.2576;
}
