Layout of the PTAT core
-----------------------

Each failure below was met while drawing ``layout/ptat_core.py`` and was seen in ``signoff run
signoff/ptat_core.toml --only drc,lvs``.

**1. mcon spacing (ct.2), 1328 errors on the pnp dummies.**

- Cause: the script filled every contact array at the licon pitch (0.17 um space), but mcon
  needs 0.19 um between cuts.
- Fix: licon and mcon have their own size and space constants (0.17/0.17 and 0.17/0.19 um).

**2. Wide metal 1 spacing (m1.3ab, met1.3b) between the pnp dummies and the guard ring.**

- Cause: each dummy's metal 1 plate, which ties its emitter to VSS, came within 0.17 um of the
  guard ring's metal 1 along the bottom row. Both shapes are wider than 3 um, so the spacing
  must be 0.28 um.
- Fix: the plates are drawn 0.45 um inside the unit (``DUMMY_PLATE``), which leaves 0.32 um.

**3. mcon without metal 1 (m1.4, met1.4) on the mirror's dummy gates.**

- Cause: the dummy gates are tied to VDDA in li only, yet their contact heads were given the
  same mcon row as the active gates, with no metal 1 over it.
- Fix: mcons are drawn only on the heads of active gates, which the VBP plate covers.

**4. LVS: five PMOS in the layout against three, two gate nets unmatched.**

- Cause: the VBP plate that joins the gate heads ended at the left edge of the last active
  finger of each row instead of its right edge, so that finger's gate (M3 in the upper row, M1
  in the lower one) floated.
- Fix: the plate runs to the end of the sixth gate (``last_gate`` includes the gate length).
  Netgen then matched 24 devices and 7 ports.
