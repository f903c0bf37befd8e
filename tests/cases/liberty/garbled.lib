library (garbled) {
  delay_model : table_lookup;
  cell (INV_X1) {
    area : 9.6768
    pin (A) {
      direction : input;
    }
  }
}
