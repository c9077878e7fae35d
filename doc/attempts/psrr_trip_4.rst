psrr_trip, attempt 4: compensated divider
=========================================

- Change: 6.4 pF across R_top and 2.0 pF across R_bot of the trim divider, so that the tap
  follows the rail with the DC ratio at every frequency; VREF hold 8 pF.
- Run: ``psrr`` bench at every corner and -40/27/125 C, PTAT core drawn and extracted.
- Figures: VREF worst 33.8-35.1 dB, trip worst 30.0-31.9 dB (met, 0.02 dB to spare at ff_hot,
  125 C), trip at 1 MHz 33.8-36.0 dB.
- Reading: the capacitor ratio matches the resistors' at code 16 only. At code 0 a 200 mV droop
  in 10 ns to 20 mV below the trip took 1.37 us to assert BOD at ss, -40 C (0.38 us without the
  capacitors), and after a code change the tap needed up to 16 us to settle within 0.5 mV (RW-1,
  RW-2 in ``doc/design_review.rst``). A slower trip on fast droops is worse than the rejection it
  bought above 1 MHz, so the capacitors were removed.
