library (clinc_test_mux) {
  comment : "synthetic cells for the clinc unit tests, with a mux whose S arcs carry when groups; the numbers are made up and time nothing real";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : 1.5;
  operating_conditions (typical) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (clinc_inv) {
    area : 1.0;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.015, 0.015", \
"0.015, 0.015" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
    }
  }

  cell (clinc_buf) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.015, 0.015", \
"0.015, 0.015" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
    }
  }

  cell (clinc_nand2) {
    area : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.015, 0.015", \
"0.015, 0.015" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.015, 0.015", \
"0.015, 0.015" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
    }
  }

  cell (clinc_mux2) {
    area : 2.0;
    pin (A0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (A1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        when : "!S";
        cell_rise (delay_2x2) {
          values ( \
"0.040, 0.040", \
"0.040, 0.040" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.044, 0.044", \
"0.044, 0.044" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
        cell_rise (delay_2x2) {
          values ( \
"0.040, 0.040", \
"0.040, 0.040" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.044, 0.044", \
"0.044, 0.044" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0&A1";
        cell_rise (delay_2x2) {
          values ( \
"0.030, 0.030", \
"0.030, 0.030" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.034, 0.034", \
"0.034, 0.034" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0&!A1";
        cell_rise (delay_2x2) {
          values ( \
"0.025, 0.025", \
"0.025, 0.025" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.028, 0.028", \
"0.028, 0.028" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          values ( \
"0.030, 0.030", \
"0.030, 0.030" );
        }
        rise_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
        cell_fall (delay_2x2) {
          values ( \
"0.034, 0.034", \
"0.034, 0.034" );
        }
        fall_transition (delay_2x2) {
          values ( \
"0.020, 0.020", \
"0.020, 0.020" );
        }
      }
    }
  }
}
