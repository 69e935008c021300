/* a cut-down Liberty for the controller view tests */
library (tiny_typ) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.11");
    index_2 ("0.001, 0.011");
  }
  cell (t_inv) {
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
  }
  cell (t_dff) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0015;
    }
  }
  cell (t_buf) {
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ( \
            "0.012, 0.032", \
            "0.012, 0.032" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011");
          values ("0.006, 0.026", "0.006, 0.026");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (t_gate) {
    pin (GCLK) {
      direction : "output";
    }
    pin (CLK) {
      direction : "input";
      capacitance : 0.004;
    }
  }
  cell (t_latch) {
    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0012;
    }
    pin (GATE_N) {
      direction : "input";
      capacitance : 0.0018;
    }
  }
  cell (t_and) {
    pin (X) {
      direction : "output";
      function : "(A*B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0016;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0017;
    }
  }
  cell (t_nocap) {
    pin (Y) {
      direction : "output";
      function : "A";
    }
    pin (A) {
      direction : "input";
    }
  }
}
