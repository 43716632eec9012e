library (flop_case) {
  cell (sg13g2_dfrbp_1) {
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.300, 0.400", \
            "0.350, 0.450" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.250, 0.380", \
            "0.310, 0.420" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.050, 0.060", \
            "0.070, 0.080" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.010, 0.020", \
            "0.030, 0.040" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.011, 0.021", \
            "0.031, 0.041" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    pin (X) {
      direction : "output";
    }
  }
}
