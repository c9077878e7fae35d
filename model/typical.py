from model.equations import CODE_COUNT, divider_ratio, falling_trip_v

# TYPICAL PARAMETERS
# from the model bench at tt, 27 C, VDDA 3.3 V, with the drawn core extracted
VREF_V = 1.2375                  # bandgap run
COMPARATOR_OFFSET_MV = -0.394    # falling threshold at the tap minus VREF, comparator run
HYSTERESIS_TAP_MV = 22.4         # rising minus falling threshold at the tap, comparator run
UNIT_OHM = 9470.0                # one res_high_po divider unit, w 0.69 l 19
SWITCH_OHM = 300.0               # one closed trim switch at a 1.62 V rail


def typical_trips_v(offset_shift_mv=0.0):
    """Falling trip of codes 0..31; offset_shift_mv moves the comparator's threshold."""
    return [falling_trip_v(VREF_V, divider_ratio(code, UNIT_OHM, SWITCH_OHM),
                           COMPARATOR_OFFSET_MV + offset_shift_mv)
            for code in range(CODE_COUNT)]
