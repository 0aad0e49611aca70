/* ----------------------------------------------------------------------------
 * reader.lib  CLK pulse and Q load entries for the pulse_transient reader
 * ----------------------------------------------------------------------------
 * Another cell comes first with wider entries, and D's setup table has the same
 * index as CLK's pulse table, so a value taken from the wrong group shows.
 */
library ("reader") {
  lu_table_template ("pulse_3") {
    variable_1 : "related_pin_transition";
    index_1 ("1, 2, 3");
  }
  cell ("gorvel__other") {
    pin ("CLK") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.4111, 0.9, 2.6");
        }
        fall_constraint ("pulse_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.4222, 0.9, 2.6");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      max_capacitance : 0.31;
    }
  }
  cell ("gorvel__dfxtp_1") {
    pin ("CLK") {
      direction : "input";
      clock : "true";
      timing () {
        related_pin : "CLK";
        timing_type : "min_pulse_width";
        rise_constraint ("pulse_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.2345, 0.9, 2.6");
        }
        fall_constraint ("pulse_3") {
          index_1 ("0.01, 0.5, 1.5");
          values ("0.3456, 0.9, 2.6");
        }
      }
    }
    pin ("D") {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0511, 0.0522, 0.0533", \
                  "0.0544, 0.0555, 0.0566", \
                  "0.0577, 0.0588, 0.0599");
        }
      }
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.16;
    }
  }
}
