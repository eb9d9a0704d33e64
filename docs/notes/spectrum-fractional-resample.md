# Spectrum: fractional-N edges read low near half the edge rate

- What broke: model/spectrum.py took the time-interval error (TIE) of the divider's edges onto a
  uniform grid of their mean spacing by linear interpolation before its Welch PSD
  (integrated_jitter_from_edges) and its flat-top spur search (largest_spur). A fractional
  divider's edges lie off that grid (at N = 12.5 they alternate 12 and 13 VCO cycles, a quarter
  of a VCO period, 2 % of a sample, either side), and a linear interpolation at an offset d of a
  sample is a low-pass: a tone at fs / 2 reads 1 - 2d of its amplitude. A study of the function
  (a phase tone of 0.02 rad peak on N = 12.5 edges) read a tone at fs / 2 and one 50 bins below
  it about 0.34 dB low; a 22 MHz tone (the spur row's worst offset in the CI run of commit
  d7d1792) 0.012 dB low. No row's figure was judged wrong by it.
- Fix: one TIE sample an edge. The k-th sample of the record is the k-th edge's TIE, at the
  edges' mean rate: a divider samples the phase once an edge, and that is the sequence the
  spectrum is taken of. Since the record then needs every edge, an edge spacing that differs
  from the mean spacing by more than half of it (an edge lost or doubled) fails the measurement
  (model/spectrum.py SPACING_TOL).
- Tests (tests/test_spectrum.py): a 0.02 rad tone at fs / 2 and 50 bins below it on N = 12.5
  edges reads -40 dBc within 0.02 dB (both cases and the lost-edge case failed on the
  interpolating code when it was put back for a run of the tests); a lost edge fails both
  functions.
