/* A file that holds no library group */
cell (CKINV2) {
  area : 9.6768;
}
