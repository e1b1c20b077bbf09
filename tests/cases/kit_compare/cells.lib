library (small) {
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_footprint : "inv";
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_footprint : "inv";
  }
  cell (sg13g2_inv_4) {
    area : 10.8864;
    cell_footprint : "inv";
  }
}
