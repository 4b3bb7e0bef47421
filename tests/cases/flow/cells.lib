library (cells) {
  time_unit : "1ns";
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 1.0");
  }
  cell (sg13g2_buf_1) {
    area : 7.0;
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ( \
            "0.07, 0.17", \
            "0.11, 0.21");
        }
      }
    }
  }
  cell (sg13g2_inv_1) {
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (sg13g2_nor2_1) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "(!A&!B)";
    }
  }
  cell (sg13g2_dfrbpq_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_dllr_1) {
    pin (D) {
      direction : "input";
    }
    pin (GATE_N) {
      direction : "input";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE_N'";
    }
  }
}
