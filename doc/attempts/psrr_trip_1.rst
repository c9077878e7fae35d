psrr_trip, attempt 1: core-current tail
=======================================

- Change: the error amplifier's tail took its gate from a copy of the core current instead of the
  resistor-set leg, whose current follows VDDA. Compensation 4 pF, VREF hold 3 pF.
- Run: ``psrr`` bench at tt, 27 C, schematic blocks.
- Figures: VREF worst 29.1 dB, trip worst 14.8 dB, trip at 1 MHz 26.8 dB (row: 30 dB).
- Reading: the tail's supply dependence was gone. About 100 fF of VBP's load (the pair's drain,
  Cgd of the copies, the wire) is ground-referred, so above the loop's crossover VBP follows
  VDDA by about 98 % and VREF's rejection flattens at 29 dB near 300 kHz.
