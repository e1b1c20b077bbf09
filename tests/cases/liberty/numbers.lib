/* Numbers, good and bad */
library (numbers) {
  cell (NUMBERS) {
    exponent : -1.5e-3;
    leading_zero : 010;
    quoted : "0.25";
    not_a_number : nan;
    infinite : inf;
    negative_infinite : -inf;
    garbled : 0.1x7;
    two_points : 1.2.3;
    word : CLK;
  }
}
