# khatrip: core-rail brown-out monitor (SKY130)

khatrip watches the 1.8 V core rail (VCCD) of a SKY130 die and raises BOD when the rail falls
below 1.62 V, held to ±30 mV over VDDA 3.0-3.6 V, -40 to 125 C and mismatch after one trim at
27 C, with 20-40 mV of hysteresis. Its reference is a series bandgap whose error amplifier has
an NMOS input pair behind PMOS source followers (the level-shifted NMOS-input amplifier): the
followers lift both VBE inputs into the pair's range and the pair's PMOS load sets the mirror
gate at VDDA - VSG, so the reference stays within 1% when VDDA sags to 2.7 V. A 5-bit divider on
the rail, set by a binary trim search in SystemVerilog, trims the trip.

Status: first cut at transistor level (schematic leaf blocks, no drawn core yet), working at
every corner of the specification; see the table below and `signoff/pending` for what is not
met or not built yet.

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

## Pins

| pin | dir | domain | range | meaning |
|---|---|---|---|---|
| VDDA | supply | analog | 3.0-3.6 V | analog supply |
| VCCD | supply, sensed | core | 1.5-1.95 V | the monitored rail; supplies the divider and down-shifters |
| VSS | ground | both | 0 | shared ground |
| TRIM[4:0] | in | VCCD | 0 / VCCD | trim code; bit k = 1 raises the trip by 2^k steps of ~10.3 mV |
| PRESET | in | VCCD | 0 / VCCD | high: comparator forced rail-good for the next falling decision, BOD high meanwhile; weak pull-down inside |
| BOD | out | VCCD | 0 / VCCD | high while the rail is below the trip, PRESET is high, or the monitor is not ready |
| RDY | out | VCCD | 0 / VCCD | the monitor is valid (reference settled, comparator has headroom) |

trim_ctrl (`rtl/trim_ctrl.sv`): `clk` (<= 2 MHz), `rst_n`, `trim_en` (tied low in the
product), `start`, `code_in[4:0]` (the stored code), `bod`, `rdy` -> `trim[4:0]`, `preset`,
`done`, `err`. `trim = trim_en ? search : code_in`; `preset` is low whenever `trim_en` is low.

**Integration rule.** `rst_n`, `trim_en`, `start` and `clk` of trim_ctrl (and of the test logic
that drives them) must not depend on BOD, and the die must mask BOD from its reset while
`trim_en` is high: every trim trial whose trip lies above the rail, and every PRESET pulse,
raises BOD by design, and a BOD-driven reset would restart the search at its first bit.

## Trim procedure

Hold VCCD at 1.62 V at 27 C with VDDA at 3.3 V, raise `trim_en` and `start`. The search waits
for RDY, then for each bit (MSB first) sets the trial code, pulses PRESET for 8 us (8 clocks at 1 MHz), waits a
decision window of 8 us and samples BOD. The result is the lowest code whose falling trip is at
or above 1.62 V. A final check trials result + 1 (must trip) and result - 2 (must not; skipped
below code 0). `err` rises on a failed check, a result pinned at 0 or 31, or RDY lost. Store the
result (fuses) and drive it on `code_in` with `trim_en` low.

## Results

@RESULTS@

## Running it

The project needs `signoff`, its sign-off tool (installed on the machine, with ngspice 45 with
d_cosim, Icarus Verilog, Verilator and the sky130A kit under `$PDK_ROOT`). Only a last line
**SIGNOFF PASS** of `signoff run` is signed off; SIGNOFF OPEN means that what fails is on
`signoff/pending`.

On a fresh machine, two commands do all the set-up (a Python venv from `requirements.txt` and
the trim logic's d_cosim builds under `build/`):

```
make monitor    # the whole monitor at typical: prints the trip, hysteresis, code and err
make check      # the tests: pytest, `signoff run` on every configuration in signoff/, pending list
```

`.ci/run` installs what the project uses and runs `make check` with an empty HOME.
Other targets: `make test` (pytest of the measurement code), `make tables` (gm/ID tables under
build/tables from ngspice sweeps, used for sizing).

## Layout of the repository

```
spice/      the seven leaf blocks and the top
benches/    ngspice decks, the monitor's command bench and measurement code, benches/lib/
            (the trim logic's d_cosim wrapper)
rtl/ tb/    trim logic and its self-checking Icarus bench
scripts/    gm/ID table extraction
signoff/    khatrip.limits.toml (locked copy), khatrip.toml, pending
tests/      pytest of the measurement code; cases/
docs/       review table, failures; doc/design_review.rst: cases held from plan reviews
```
