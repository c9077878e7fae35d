# khatrip: core-rail brown-out monitor (SKY130)

khatrip watches the 1.8 V core rail (VCCD) of a SKY130 die and raises BOD when the rail falls
below 1.62 V. After one trim at 27 C the trip holds within ±30 mV over VDDA 3.0-3.6 V, -40 to
125 C and mismatch, with 20-40 mV of hysteresis. Its reference is a series bandgap whose error
amplifier has an NMOS input pair behind PMOS source followers (the level-shifted NMOS-input
amplifier). The followers lift both VBE inputs into the pair's range and the pair's PMOS load
sets the mirror gate at VDDA - VSG, so the reference stays within 1% when VDDA sags to 2.7 V. A
5-bit divider on the rail, set by a binary trim search in SystemVerilog, trims the trip.

The datasheet is `doc/datasheet.rst` (pins, operating conditions, electrical characteristics,
trim procedure and integration rule, offset and noise, curves and layout). The design notes are
`doc/design.rst`.

## Block diagram

```
 VDDA 3.0-3.6 V                                                  VCCD 1.5-1.95 V (sensed)
   |  +-----------+ VBP  +-------------+ KICK                         |
   +--| error_amp |----->| ptat_core   |<------+               +--------------+
   |  | level-    |<-VA--| Q1 x1, Q2 x8|       |               | trim_divider |<-- TRIM[4:0]
   |  | shifted   |<-VB--| Q3 x8, R1,  |  +---------+          | 1-2-4-8-16   |
   |  +-----------+      | mirror      |  | startup |--READY-+ | segments     |
   |                     +------+------+  +---------+        | +------+-------+
   |                       VR   |  VQ3                       |        | VTAP
   |                     +------+------+                     v        |
   |                     | vref_string |--VREF 1.24 V->+---------------v----+
   |                     +-------------+               | comparator         |<-- PRESET
   |                                                   | PMOS pair, R-ratio |
   |                                                   | hysteresis         |
   |                                                   +---+-----------+----+
   |                                                GOOD_A |     READY |
   |                                                   +---v-----------v----+
   |                                                   | level_down on VCCD |--> BOD, RDY
   |                                                   +--------------------+
   trim_ctrl (rtl/trim_ctrl.sv, sky130_fd_sc_hd on VCCD): TRIM = trim_en ? search : code_in
```

One subcircuit a file in `spice/`: `ptat_core`, `error_amp`, `startup`, `vref_string`,
`trim_divider`, `comparator`, `level_down`; `spice/khatrip.sp` only connects them.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit @COMMIT@
(@SECONDS@ s on 8 cores), ngspice 45 on the kit's models. Source "extracted" means the drawn PTAT
core extracted (capacitance only) with the six other blocks as schematics carrying junction areas
and estimated wire loads; signoff labels these rows "schematic" because the other blocks are.
"Model" figures come from `model/equations.py` with parameters from block runs at the same corner.
Corners: tt (3.3 V, 27 C, rail 1.8 V), ss_cold (ss, 3.0 V, -40 C, res/cap high, rail 1.5 V),
ff_hot (ff, 3.6 V, 125 C, res/cap low, rail 1.95 V); "all" also runs each corner's process at
-40, 27 and 125 C (and VDDA 3.0 and 3.6 V where the row asks). Trims are made at 27 C, VDDA 3.3 V,
rail 1.62 V by the trim logic itself, in the same ngspice process.

@TABLE@

`signoff run signoff/khatrip.toml` ends in SIGNOFF OPEN, not signed off: every row is met except
the rail-referred rejection of VDDA at 10 MHz (`psrr_trip`), which stays in `signoff/pending`
after four recorded attempts (`doc/failures.rst`). `signoff run signoff/ptat_core.toml` ends in
SIGNOFF PASS: the drawn core (193.2 x 36.9 um) is clean in KLayout's and Magic's DRC and
matches its schematic in LVS. All four planted faults are caught: the compensation MIM moved to
VSS releases a low rail on VDDA steps, R1 drawn one unit short moves the model's untrimmed trip
past the trim's reach, a search bit kept on the wrong sense of BOD fails the logic bench, and a
Q2 unit's emitter left unwired fails LVS. The crossings of process, supply, temperature and
passives (`make crossings`, outside CI) are in `doc/crossings.rst`.

## Running it

The project needs `signoff`, its sign-off tool (installed on the machine, with ngspice 45 with
d_cosim, Icarus Verilog, Verilator, Magic, Netgen, KLayout and the sky130A kit under
`$PDK_ROOT`). Only a last line **SIGNOFF PASS** of `signoff run` is signed off; SIGNOFF OPEN
means that what fails is on `signoff/pending`.

On a fresh machine, two commands do all the set-up (a Python venv from `requirements.txt`, the
trim logic's d_cosim builds and the drawn core's GDS under `build/`):

```
make monitor    # the whole monitor at typical: prints the trip, hysteresis, code and err
make check      # the tests: pytest, `signoff run` on every configuration in signoff/, pending list
```

`.ci/run` installs what the project uses and runs `make check` with an empty HOME.
Other targets: `make test` (pytest of the measurement code), `make logic` (the trim logic's
bench and reset test), `make flow` (the OpenROAD flow of the trim logic), `make datasheet`
(the datasheet's plots from a run's spec folder), `make gds` (the PTAT core's GDS from
`layout/ptat_core.py`), `make layout-png` (the layout picture in `doc/`), `make crossings` (the
crossing corners, outside CI, and `doc/crossings.rst` from that run), `make tables` (gm/ID
tables under build/tables from ngspice sweeps, used for sizing).

## Layout of the repository

```
spice/      the seven leaf blocks and the top
layout/     the gdstk script of the PTAT core and its picture's script
benches/    ngspice decks, the command benches and their measurement code, benches/lib/
            (the trim logic's d_cosim wrapper)
model/      the Python model: its equations and the typical figures the logic bench uses
rtl/ tb/    trim logic, its self-checking Icarus bench and its reset test
flow/       the stock OpenROAD flow's config, SDC and the script that runs it
scripts/    gm/ID tables, the crossings page, the datasheet's plots
signoff/    khatrip.limits.toml and ptat_core.limits.toml (locked copies), khatrip.toml,
            ptat_core.toml, pending
crossings/  the crossing corners' configuration (outside CI)
tests/      pytest of the measurement code; cases/, faults/
doc/        datasheet, design notes, design review table, failures, crossings, layout notes,
            plots
```
