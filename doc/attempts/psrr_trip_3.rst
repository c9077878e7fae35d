psrr_trip, attempt 3: comparator tail filtered to VDDA
======================================================

- Change: the comparator's tail gate fed from VBP through 1 MOhm with 1 pF to VDDA.
- Run: ``psrr`` bench at tt, 27 C, PTAT core drawn and extracted.
- Figures: VREF worst 32.1 dB, trip worst 13.6 dB, trip at 1 MHz 28.9 dB.
- Reading: the trip's rejection was no better and VREF's was worse, because the tail's gate no
  longer helped to hold VBP to VDDA. Not kept.
