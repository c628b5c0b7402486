// A module header that never closes.
module garbled (a, y
  input a;
  flowtest_wide_1 first (.A(a) .Y(y));
