psrr_trip, attempt 2: larger compensation and hold
==================================================

- Change: compensation MIM 8 pF from VBP to VDDA, VREF hold 6 pF.
- Run: ``psrr`` bench at every corner and -40/27/125 C, PTAT core drawn and extracted.
- Figures: VREF worst 32.8-34.0 dB, trip worst 13.8-16.0 dB, trip at 1 MHz 29.6-30.2 dB.
- Reading: VBP's share of a VDDA swing rose to about 99 % and VREF's hold pole moved to 0.23 MHz,
  but above about 1 MHz the trip's rejection fell at 20 dB a decade. The rail reaches the
  comparator through the divider's 0.27 MOhm and the input capacitance (a pole near 2 MHz),
  while VDDA couples into the comparator's inputs directly.
