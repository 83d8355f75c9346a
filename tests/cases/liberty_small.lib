/* A small Liberty written for tests/test_liberty_read.py: a template-indexed table,
   a table with its own index, a 1-D table, comments and line continuations. */
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  default_max_transition : 1.5;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2, 0.4");
  }
  cell (inv_x1) {
    area : 3.5;
    pin (A) {
      direction : input;
      capacitance : 0.002; /* a comment after a statement */
      internal_power () {
        rise_power (energy_3) {
          values ("0.5, 0.7, \
                   1.1");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x3) {
          values ("1, 2, 4", \
                  "3, 6, 12");
        }
      }
    }
  }
  cell (dff_x1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.3");
          index_2 ("0.2, 0.6");
          values ("10, 20", "30, 40");
        }
      }
    }
  }
}
