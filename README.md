# khatrip: core-rail brown-out monitor (SKY130)

khatrip watches the 1.8 V core rail (VCCD) of a SKY130 die and raises BOD when the rail falls
below 1.62 V. After one trim at 27 C the trip holds within ±30 mV over VDDA 3.0-3.6 V, -40 to
125 C and mismatch, with 20-40 mV of hysteresis. Its reference is a series bandgap whose error
amplifier has an NMOS input pair behind PMOS source followers (the level-shifted NMOS-input
amplifier). The followers lift both VBE inputs into the pair's range and the pair's PMOS load
sets the mirror gate at VDDA - VSG, so the reference stays within 1% when VDDA sags to 2.7 V. A
5-bit divider on the rail, set by a binary trim search in SystemVerilog, trims the trip.

A second threshold watches the 3.3 V I/O rail (VDDIO) and raises BOD_IO below 2.80 V. Its
divider is trimmed at the top like the core's and takes the same TRIM[4:0], so the one search
and the one stored code set both trips.

The datasheet is `doc/datasheet.rst` (pins, operating conditions, electrical characteristics,
the I/O threshold, trim procedure and integration rule, offset and noise, curves and layout).
The design notes are `doc/design.rst`.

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

 VDDIO 3.0-3.6 V (sensed)
   |  +------------+ VTAP_IO  +------------+ GOOD_IO_A  +------------+
   +--| io_divider |--------->| comparator |----------->| level_down |--> BOD_IO
      | 1-2-4-8-16 |   VREF ->| (second)   |   READY -->| (second)   |
      | top trim   |  PRESET->+------------+            +------------+
      +------------+
        ^ TRIM[4:0], through up-shifters to VDDIO
```

One subcircuit a file in `spice/`: `ptat_core`, `error_amp`, `startup`, `vref_string`,
`trim_divider`, `comparator`, `level_down`, `io_divider`; `spice/khatrip.sp` only connects them,
with second instances of `comparator` and `level_down` for the I/O rail.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit a03b4ae, with ngspice 45
on the kit's models. Source "extracted" means five of the eight drawn blocks (PTAT core,
comparator, trim divider, down-shifters, I/O divider) extracted by signoff, capacitance only, with
the error amplifier, the reference string and the start-up as their schematics (drawn fingers and
junction areas), each judged extracted in its own configuration, and the top level's estimated wire
loads between them. "Model" figures come from `model/equations.py` with parameters from block runs
at the same corner. Corners: tt (3.3 V, 27 C, rail 1.8 V), ss_cold (ss, 3.0 V, -40 C, res/cap high,
rail 1.5 V), ff_hot (ff, 3.6 V, 125 C, res/cap low, rail 1.95 V). Trims are made at 27 C, VDDA 3.3
V and a 1.62 V rail by the trim logic itself, in the same ngspice process. The datasheet has every
row, with the trim logic's figures, offset and noise, and the trips under VDDA ripple.

| parameter | conditions | min | typ (tt) | max | limit | source, bench |
|---|---|---|---|---|---|---|
| Falling trip after trim | all corners, -40/27/125 C, VDDA 3.0/3.6 V | 1.6166 V | 1.6244 V (27 C, 3.3 V) | 1.6249 V | 1.590-1.650 V | extracted, monitor |
| Falling trip after trim, mismatch | tt, 20 samples each at -40 and 125 C | 1.6105 V |  | 1.6269 V | 1.590-1.650 V | extracted, monitor |
| Hysteresis, rail-referred | as the trip, and its mismatch | 27.98 mV | 29.74 mV | 30.91 mV | 20-40 mV | extracted, monitor |
| Wrong output states after trim | as the trip, its mismatch, and tt alone | 0 | 0 | 0 | 0 | extracted, monitor |
| Reference change, VDDA 3.3 -> 2.7 V | all corners, -40/27/125 C | +0.000 % | +0.017 % | +0.030 % | ±1 % | extracted, sag |
| False releases through a 10 us VDDA ramp | all corners and temperatures | 0 | 0 | 0 | 0 | extracted, ramp |
| Output correct after the ramp's end | as above | 6.43 us | 9.05 us | 11.30 us | 20 us | extracted, ramp |
| Trip delay, 20 mV rail overdrive | rail step from 30 mV above the trip to 20 mV below it; all corners, -40/27/125 C | 0.322 us | 0.404 us | 0.493 us | 1.0 us | extracted, delay |
| VDDA current, both channels | tt |  | 43.6 uA |  | 55 uA | extracted, current |
| Model trip minus transistor trip, code 16 | each corner | -1.30 mV | -0.05 mV | +0.18 mV | ±5 mV | model and extracted, model |
| Untrimmed trip at code 16 minus 1.62 V | each corner | -2.56 mV | +4.29 mV |  | ±150 mV | model, model |
| Loop phase margin | all corners, -40/27/125 C | 80.8 deg | 81.9 deg | 82.9 deg | 45 deg | extracted, stability |
| VREF within 1 % after a 10 us ramp from zero | all corners, -40/27/125 C, and 10 samples at -40 C | 11.7 us | 13.7 us | 18.8 us | 20 us | extracted, startup |
| Reference drift, box method (stretch) | each corner, -40 to 125 C | 29.4 ppm/C | 31.6 ppm/C | 33.4 ppm/C | 60 ppm/C | extracted, refdrift |
| Untrimmed trip, mean ± 3 sigma (stretch) | tt, 30 samples | -60.6 mV | -4.5 mV (mean) | +51.5 mV | ±120 mV | model, model_mc |
| VDDA to VREF rejection, worst 1 kHz-10 MHz (project row) | all corners, -40/27/125 C | 33.38 dB | 34.07 dB | 34.64 dB | >= 33 dB | extracted, psrr |
| VDDA to trip rejection, rail-referred, worst 1 kHz-10 MHz (project row) | as above | 9.2 dB | 16.1 dB | 17.9 dB | >= 30 dB, **unmet** | extracted, psrr |
| Trip shift with 100 mV of VDDA ripple, 200 kHz-10 MHz | each corner, code 16 | -2.62 mV |  | +1.09 mV | none (record) | four blocks extracted, ripple (`make ripple`, commit 95263fe, before the I/O channel) |
| I/O falling trip with the core's code (project row) | all corners, -40/27/125 C, VDDA 3.0/3.6 V, and the mismatch runs | 2.7603 V | 2.7986 V (27 C, 3.3 V) | 2.8064 V | 2.75-2.85 V | extracted, monitor |
| I/O hysteresis, VDDIO-referred (project row) | as above | 48.24 mV | 51.37 mV | 52.93 mV | 35-70 mV | extracted, monitor |
| Wrong BOD_IO states (project row) | as above | 0 | 0 | 0 | 0 | extracted, monitor |
| I/O trip with VDDIO tied to VDDA (project row) | all corners, -40/27/125 C | 2.7857 V | 2.7992 V | 2.8003 V | 2.75-2.85 V, 0 wrong states | extracted, io_tied |
| I/O trip delay, 35 mV VDDIO overdrive (project row) | VDDIO step from 30 mV above the I/O trip to 35 mV below it; all corners, -40/27/125 C | 0.436 us | 0.548 us | 0.672 us | 1.0 us | extracted, io_delay |
| VDDIO current at 3.6 V, worst code (project row) | each corner, -40 and 125 C | 1.57 uA |  | 2.21 uA | 2.5 uA | extracted, tracking |
| I/O trip error with the core's code, codes 8-24, DC (project row) | each corner, -40 and 125 C, VCCD 1.5 and 1.95 V | -1.02 mV |  | +0.30 mV | ±6 mV | extracted, tracking |
| False BOD_IO releases, VDDIO and VDDA ramps (project row) | all corners, -40/27/125 C | 0 | 0 | 0 | 0 | extracted, ramp |
| Model I/O trip minus transistor I/O trip, code 16 (project row) | each corner | +0.25 mV | +0.25 mV | +0.44 mV | ±5 mV | model and extracted, model |
| I/O trip after the core's trim minus 2.80 V (project row, stretch) | tt, 30 samples | -14.5 mV | +1.2 mV (mean) | +19.4 mV | ±50 mV | model, model_mc |
| Trim logic: failed checks of the testbench | Icarus, 46 cases |  | 0 |  | 0 | logic |
| Trim logic: unknown outputs during and after reset | Icarus |  | 0 |  | 0 | logic |
| Trim logic: worst slack, 2 MHz, 5 % derate | ss_n40C_1v40 and ff_n40C_1v95 Liberty | 0.118 ns (hold, fast) |  |  | >= 0 ns | flow |
| Trim logic: routing DRC and antenna violations | sky130hd |  | 0 |  | 0 | flow |

From the nominal rail the delay is longer, because the divider tap must first slew down to VREF.
The core's delay from 1.8 V or 1.95 V stays within 1.0 us. The I/O delay from VDDIO 3.3 V fails
the 1.0 us row at ss_cold, and from 3.6 V it fails it at tt as well. No CI bench steps from these
levels; the cases come from a run of the whole monitor outside CI, every leaf extracted.

![I/O trip after the core's trim](doc/io_trim_histogram.png)

`signoff run signoff/khatrip.toml` ends in SIGNOFF OPEN, not signed off: every row is met except
the rail-referred rejection of VDDA at 10 MHz (`psrr_trip`), which stays in `signoff/pending`
with its four recorded attempts as `out_of_reach` records (`doc/attempts/`). In transient the
comparator averages such ripple, and 100 mV of it moved the trips by at most 2.6 mV with no extra
BOD edge (`make ripple`, datasheet, run before the I/O channel was added). All four planted
faults of the monitor are caught: the compensation MIM moved to VSS, in the amplifier's layout
and schematic alike, releases a low rail on VDDA steps, R1 drawn one unit short moves the
model's untrimmed trip past the trim's reach, a search bit kept on the wrong sense of BOD fails
the logic bench, and an I/O divider switch driven from the wrong side of its up-shifter, in the
layout and the schematic alike, fails `io_tracking`. `signoff/pending` also lists the macro (the
whole monitor drawn as one block), whose locked limits are copied, as not built. The crossings of process, supply, temperature and
passives (`make crossings`, outside CI, run at commit 055d911 with four blocks extracted and
before the I/O channel) are in `doc/crossings.rst`. Every row is met there except the VDDA
current at ff, 125 C and VDDA 3.0 V (55.1 uA), which the specification bounds at typical alone
and which stays listed in `signoff/pending`; the I/O channel adds about 4.1 uA since.

The I/O threshold takes the core's code, with no search of its own. `make io-codes` forces
`code_in` to 9 and to 22 in the whole monitor at tt: the I/O trip is 2.6736 and 2.9045 V against
the model's 2.6736 and 2.9043 V (`doc/design_review.rst`, IR-2).

## Drawn blocks

Every leaf block is drawn, each by one gdstk script in `layout/` (`doc/layout.rst`), on one
module of shared rules, contacts, MOS rows and track channels (`layout/kit.py`). Each has a
configuration of its own, `signoff/BLOCK.toml`, that ends in SIGNOFF PASS in the same CI run:
clean in KLayout's and Magic's DRC, matched to its schematic in LVS, and the block's own row met
with it extracted. A Q2 unit's emitter left unwired in the core's layout and a follower's well
tied to VDDA in the error amplifier's are caught by LVS. The monitor's own configuration
simulates the first five below extracted and the other three as their schematics, since with all
eight extracted CI took over 30 minutes (every row was met then too, `doc/failures.rst`).

| block | size | row on the drawn block, worst | picture |
|---|---|---|---|
| ptat_core | 193.2 x 36.9 um (7118 um2) | reference change 3.3 -> 2.7 V, 0.021 % (±1 %) | `doc/ptat_core_layout.png` |
| comparator | 177.4 x 60.7 um (10760 um2) | trip delay 0.471 us (1 us) | `doc/comparator_layout.png` |
| trim_divider | 179.5 x 47.7 um (8557 um2) | trip delay 0.339 us (1 us) | `doc/trim_divider_layout.png` |
| level_down | 22.06 x 9.46 um (209 um2) | false releases through a 10 us VDDA ramp, 0 (0) | `doc/level_down_layout.png` |
| io_divider | 184.5 x 80.3 um (14815 um2) | I/O trip error with the core's code, codes 8-24, -1.008 mV (±6 mV) | `doc/io_divider_layout.png` |
| error_amp | 265.9 x 86.8 um (23069 um2) | loop phase margin, 78.7 deg (45 deg) | `doc/error_amp_layout.png` |
| vref_string | 69.5 x 102.3 um (7103 um2) | reference drift, 33.4 ppm/C (60 ppm/C) | `doc/vref_string_layout.png` |
| startup | 155.5 x 40.5 um (6302 um2) | VREF within 1 % after a 10 us ramp, 18.33 us (20 us) | `doc/startup_layout.png` |

![error amplifier](doc/error_amp_layout.png)
![comparator](doc/comparator_layout.png)
![I/O divider](doc/io_divider_layout.png)

That run of `.ci/run` took 1685 s (11 900 CPU-seconds) on 8 cores with an empty HOME, the nine
configurations side by side, and a run on a clean clone of aec0c9b, with every figure the same,
took 1766 s: the margin under the 30 minutes is 34-115 s on this machine. With every leaf extracted
in the monitor it took 1911 s on a clean clone of 0887777 and 1936 s at 7c37b68, which is why
three leaves are simulated there as schematics (`doc/failures.rst`). The CI run of commit
79c44ae (five blocks drawn, the I/O channel added) took 1561 s and that of 01336c2 (four blocks
drawn, no I/O channel) 945 s on the same machine. The monitor's runs are most of the time: one tt
monitor run on an idle machine takes 64.9 s with both channels and five blocks extracted, 85.8 s
with all eight, against 31.0 s with the core channel alone and four blocks extracted (commit
2fe8040).

## Running it

The project needs `signoff`, its sign-off tool (installed on the machine, with ngspice 45 with
d_cosim, Icarus Verilog, Verilator, Magic, Netgen, KLayout, Yosys, OpenROAD with its stock flow
under `$FLOW_HOME`, and the sky130A kit under `$PDK_ROOT`). Only a last line **SIGNOFF PASS**
of `signoff run` is signed off. SIGNOFF OPEN means that what fails is on `signoff/pending`.

On a fresh machine, two commands do all the set-up (a Python venv from `requirements.txt`, the
trim logic's d_cosim builds and the drawn blocks' GDS under `build/`):

```
make monitor    # the whole monitor at typical: prints both trips, both hysteresis figures,
                # the code and err
make check      # the tests: pytest, `signoff run` on every configuration in signoff/ side by
                # side, each configuration's log in order, the pending list
```

`.ci/run` installs what the project uses and runs `make check` with an empty HOME.
Other targets: `make test` (pytest of the measurement code), `make logic` (the trim logic's
bench and reset test), `make flow` (the OpenROAD flow of the trim logic), `make datasheet`
(the datasheet's plots from a run's spec folder), `make gds` (the GDS of every drawn block from
`layout/BLOCK.py`), `make layout-png` (the layout pictures in `doc/`), `make crossings` (the
crossing corners, outside CI, and `doc/crossings.rst` from that run), `make ripple` (trips with
100 mV of VDDA ripple against a clean VDDA, outside CI), `make io-codes` (the whole monitor with
`code_in` forced to 9 and 22 against the model, outside CI), `make tables` (gm/ID tables under
build/tables from ngspice sweeps, used for sizing).

## Layout of the repository

```
spice/      the eight leaf blocks and the top
layout/     the gdstk scripts of the eight drawn blocks, the module of rules, contacts, MOS rows
            and track channels they share, and the pictures' script
benches/    ngspice decks, the command benches and their measurement code, benches/lib/
            (the trim logic's d_cosim wrapper)
model/      the Python model: its equations and the typical figures the logic bench uses
rtl/ tb/    trim logic, its self-checking Icarus bench and its reset test
flow/       the stock OpenROAD flow's config, SDC and the script that runs it
scripts/    gm/ID tables, the crossings page, the datasheet's plots
signoff/    BLOCK.limits.toml of the monitor and of each drawn block (locked copies), their
            configurations, pending
crossings/  the crossing corners' configuration (outside CI)
sweeps/     the configuration of records too long for CI (VDDA ripple against the trip, the
            monitor at forced codes)
tests/      pytest of the measurement code; cases/, faults/
doc/        datasheet, design notes, design review table, failures, crossings, layout notes,
            plots
```
