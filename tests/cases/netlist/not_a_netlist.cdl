library (nokit) {
  cell (inverter) {
  }
}
