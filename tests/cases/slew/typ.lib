/* a cut-down Liberty: the groups that lutrim slew reads */
library (lutrim_tspc_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (tspc_dff_1) {
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
  cell (tspc_div2_1) {
    area : 23.5872;
    /* max_transition : 9.9; in a comment */
    pin (CLK) {
      direction : input;
      clock : true;
      max_transition : 0.3294;
      min_pulse_width_high : 0.08;
      internal_power () {
        max_transition : 5.5;
      }
    }
    pin (Q) {
      direction : output;
      max_transition : 7.5;
      timing () {
        related_pin : "CLK";
        max_transition : 8.5;
      }
    }
  }
}
