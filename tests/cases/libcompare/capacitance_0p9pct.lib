/* ----------------------------------------------------------------------------
 * capacitance_0p9pct.lib  D capacitance moved by 0.9%
 * ----------------------------------------------------------------------------
 */
library ("libcompare_tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template ("delay_2x2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template ("energy_2x2") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template ("energy_2") {
    variable_1 : "input_transition_time";
    index_1 ("1, 2");
  }
  lu_table_template ("constraint_2x2") {
    variable_1 : "related_pin_transition";
    variable_2 : "constrained_pin_transition";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("pulse_2") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2");
  }
  cell ("gorvel__dfxtp_1") {
    area : 26.2752;
    cell_leakage_power : 0.2881;
    leakage_power () {
      value : 0.2954;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 0.2808;
      when : "CLK&D&!Q";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.00167;
      rise_capacitance : 0.00168;
      fall_capacitance : 0.00166;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_2") {
          index_1 ("0.01, 1.5");
          values ("0.0194, 0.0188");
        }
        fall_power ("energy_2") {
          index_1 ("0.01, 1.5");
          values ("0.0290, 0.0286");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_2") {
          index_1 ("0.01, 1.5");
          values ("0.1864, 2.501");
        }
        fall_constraint ("pulse_2") {
          index_1 ("0.01, 1.5");
          values ("0.3108, 2.501");
        }
      }
    }
    pin ("D") {
      direction : "input";
      clock : "false";
      capacitance : 0.0033297;
      rise_capacitance : 0.0033;
      fall_capacitance : 0.0033;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power ("energy_2") {
          index_1 ("0.01, 1.5");
          values ("-0.0027, -0.0020");
        }
        fall_power ("energy_2") {
          index_1 ("0.01, 1.5");
          values ("0.0084, 0.0092");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.1038, 0.2826", \
                  "0.0700, 0.1369");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.0889, 0.6411", \
                  "-0.0927, 0.4287");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("-0.0338, -0.1840", \
                  "0.0582, -0.0931");
        }
        fall_constraint ("constraint_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("-0.0182, -0.4650", \
                  "0.1632, -0.3089");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.16;
      max_transition : 1.7293;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.16");
          values ("0.3183, 0.5000", \
                  "0.5473, 1.7316");
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.16");
          values ("0.4287, 0.9871", \
                  "0.6543, 1.2123");
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.16");
          values ("0.0315, 1.7288", \
                  "0.0314, 1.7293");
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.16");
          values ("0.0333, 0.6984", \
                  "0.0333, 0.6924");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.16");
          values ("0.0242, 0.0180", \
                  "0.0240, 0.0234");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.16");
          values ("0.0198, 0.0206", \
                  "0.0201, 0.0209");
        }
      }
    }
  }
}
