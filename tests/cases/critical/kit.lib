/* Kit cells of the critical tests, with made-up pin capacitances */
library (critical_kit) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_buf_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (X) {
      direction : output;
      function : "A";
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (sg13g2_nand2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
    }
  }
  cell (sg13g2_nor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0026;
    }
    pin (Y) {
      direction : output;
      function : "!(A+B)";
    }
  }
  cell (sg13g2_dfrbp_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.0015;
    }
    pin (D) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
  cell (sg13g2_and2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0027;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0028;
    }
    pin (X) {
      direction : output;
      function : "(A&B)";
    }
  }
  cell (sg13g2_or2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0030;
    }
    pin (X) {
      direction : output;
      function : "(A|B)";
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
  cell (sg13g2_tielo) {
    pin (L_LO) {
      direction : "output";
      function : "0";
    }
  }
}
