/* ----------------------------------------------------------------------------
 * gorvel__mbdfxtp2_1.lib  tt tables for the max-load capture cases
 * ----------------------------------------------------------------------------
 * The views case library, with a max_capacitance on each Q at one of its load
 * index points, and the CLK pulse tables on the 0.02 ns CLK slew of the setup
 * and hold entries; their 0.05 ns point is the one a specify block takes.
 * Q1's cell_fall load index stops at 0.015 pF, short of its other tables.
 */
library ("capture_case_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_4x4") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4");
  }
  lu_table_template ("data_first_3x3") {
    variable_1 : "constrained_pin_transition";
    variable_2 : "related_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("clock_first_3x3") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("width_3") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3");
  }
  cell ("gorvel__mbdfxtp2_1") {
    area : 40.0384;
    ff ("IQ0", "IQ0_N") {
      clocked_on : "CLK";
      next_state : "D0";
    }
    ff ("IQ1", "IQ1_N") {
      clocked_on : "CLK";
      next_state : "D1";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.0018;
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("width_3") {
          index_1 ("0.02, 0.05, 0.5");
          values ("0.210, 0.220, 0.230");
        }
        fall_constraint ("width_3") {
          index_1 ("0.02, 0.05, 0.5");
          values ("0.250, 0.260, 0.270");
        }
      }
    }
    pin ("D0") {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("data_first_3x3") {
          index_1 ("0.01, 0.04, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ("0.060, 0.061, 0.062", \
                 "0.070, 0.071, 0.072", \
                 "0.080, 0.081, 0.082");
        }
        fall_constraint ("data_first_3x3") {
          index_1 ("0.01, 0.04, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ("0.080, 0.081, 0.082", \
                 "0.090, 0.091, 0.092", \
                 "0.100, 0.101, 0.102");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("data_first_3x3") {
          index_1 ("0.01, 0.04, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ("-0.030, -0.029, -0.028", \
                 "-0.020, -0.019, -0.018", \
                 "-0.010, -0.009, -0.008");
        }
        fall_constraint ("data_first_3x3") {
          index_1 ("0.01, 0.04, 0.5");
          index_2 ("0.02, 0.1, 0.5");
          values ("-0.050, -0.049, -0.048", \
                 "-0.040, -0.039, -0.038", \
                 "-0.030, -0.029, -0.028");
        }
      }
    }
    pin ("D1") {
      direction : "input";
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("clock_first_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.01, 0.04, 0.5");
          values ("0.160, 0.161, 0.162", \
                 "0.170, 0.171, 0.172", \
                 "0.180, 0.181, 0.182");
        }
        fall_constraint ("clock_first_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.01, 0.04, 0.5");
          values ("0.180, 0.181, 0.182", \
                 "0.190, 0.191, 0.192", \
                 "0.200, 0.201, 0.202");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("clock_first_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.01, 0.04, 0.5");
          values ("-0.130, -0.129, -0.128", \
                 "-0.120, -0.119, -0.118", \
                 "-0.110, -0.109, -0.108");
        }
        fall_constraint ("clock_first_3x3") {
          index_1 ("0.02, 0.1, 0.5");
          index_2 ("0.01, 0.04, 0.5");
          values ("-0.150, -0.149, -0.148", \
                 "-0.140, -0.139, -0.138", \
                 "-0.130, -0.129, -0.128");
        }
      }
    }
    pin ("Q0") {
      direction : "output";
      function : "IQ0";
      max_capacitance : 0.02;
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.300, 0.301, 0.302, 0.303", \
                 "0.310, 0.311, 0.312, 0.313", \
                 "0.320, 0.321, 0.322, 0.323", \
                 "0.330, 0.331, 0.332, 0.333");
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.200, 0.201, 0.202, 0.203", \
                 "0.210, 0.211, 0.212, 0.213", \
                 "0.220, 0.221, 0.222, 0.223", \
                 "0.230, 0.231, 0.232, 0.233");
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.020, 0.021, 0.022, 0.023", \
                 "0.030, 0.031, 0.032, 0.033", \
                 "0.040, 0.041, 0.042, 0.043", \
                 "0.050, 0.051, 0.052, 0.053");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.015, 0.016, 0.017, 0.018", \
                 "0.025, 0.026, 0.027, 0.028", \
                 "0.035, 0.036, 0.037, 0.038", \
                 "0.045, 0.046, 0.047, 0.048");
        }
      }
    }
    pin ("Q1") {
      direction : "output";
      function : "IQ1";
      max_capacitance : 0.0055;
      timing () {
        related_pin : "CLK";
        timing_sense : "non_unate";
        timing_type : "rising_edge";
        cell_rise ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.400, 0.401, 0.402, 0.403", \
                 "0.410, 0.411, 0.412, 0.413", \
                 "0.420, 0.421, 0.422, 0.423", \
                 "0.430, 0.431, 0.432, 0.433");
        }
        cell_fall ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.015");
          values ("0.350, 0.351, 0.352, 0.353", \
                 "0.360, 0.361, 0.362, 0.363", \
                 "0.370, 0.371, 0.372, 0.373", \
                 "0.380, 0.381, 0.382, 0.383");
        }
        rise_transition ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.020, 0.021, 0.022, 0.023", \
                 "0.030, 0.031, 0.032, 0.033", \
                 "0.040, 0.041, 0.042, 0.043", \
                 "0.050, 0.051, 0.052, 0.053");
        }
        fall_transition ("delay_4x4") {
          index_1 ("0.01, 0.04, 0.07, 0.2");
          index_2 ("0.001, 0.0035, 0.0055, 0.02");
          values ("0.015, 0.016, 0.017, 0.018", \
                 "0.025, 0.026, 0.027, 0.028", \
                 "0.035, 0.036, 0.037, 0.038", \
                 "0.045, 0.046, 0.047, 0.048");
        }
      }
    }
  }
}
