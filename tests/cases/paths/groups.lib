/* timing groups for the slower-library tests { a brace in a comment } */
library (clinc_test_groups) {
  comment : "attributes only, no tables { a brace in a string }";
  delay_model : table_lookup;
  cell (clinc_mux2) {
    pin (X) {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        when : "!A1&!S";
      }
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        when : "A1&!S";
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        when : "!A0&A1";
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        when : "A0&!A1";
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        when : "S";
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
      }
    }
  }
  cell (clinc_pair) {
    pin (X) {
      direction : output;
      function : "A&B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "B";
      }
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
    }
  }
  cell (clinc_latch) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        when : "EN";
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
      }
    }
  }
}
