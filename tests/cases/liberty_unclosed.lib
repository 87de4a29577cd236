library (broken) {
  cell (inv) {
    area : 1;
