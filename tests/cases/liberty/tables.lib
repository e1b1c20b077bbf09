/* Tables that do not agree with their indexes */
library (tables) {
  cell (ROWS) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("0.01, 0.02");
          values ("1, 2", \
                  "3, 4");
        }
      }
    }
  }
  cell (FALLING) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.1, 0.3, 0.2");
          index_2 ("0.01, 0.02");
          values ("1, 2", "3, 4", "5, 6");
        }
      }
    }
  }
  cell (NO_VALUES) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_3x2) {
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("0.01, 0.02");
        }
      }
    }
  }
  cell (THREE) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_1x1x1) {
          index_1 ("0.1");
          index_2 ("0.01");
          index_3 ("1");
          values ("1");
        }
      }
    }
  }
  cell (NAN) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, nan");
          values ("1, 2", "3, 4");
        }
      }
    }
  }
}
