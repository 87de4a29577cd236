library (small) {
  cell (hapra_small) {
    area : 18.144;
  }
  cell ("sg13g2_small") {
    area : 5.4432;
  }
  cell (sg13g2_odd) {
    area : 5.0;
  }
}
