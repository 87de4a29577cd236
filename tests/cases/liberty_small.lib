library (small) {
  time_unit : "1ns";
  /* one cell, one arc */
  cell (inv) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        when : "!B&C|B&!C";
        cell_rise (delay_2x3) {
          index_1 ("0.01, 0.11");
          index_2 ("0.001, 0.011, 0.031");
          values ( \
            "0.10, 0.20, 0.40", \
            "0.30, 0.40, 0.60" \
          );
        }
      }
    }
  }
}
