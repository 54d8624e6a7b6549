/* DML cell of the critical tests, with made-up pin capacitances */
library (critical_tumol) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (tumol_nand4b_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (C) {
      direction : input;
      capacitance : 0.0013;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B&C&D)";
    }
  }
  cell (tumol_oai21a_1) {
    pin (A1) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (CLK) {
      direction : input;
      capacitance : 0.0016;
    }
    pin (Y) {
      direction : output;
      function : "!((A1|A2)&B1)";
    }
  }
}
