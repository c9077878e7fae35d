Test inputs written for the project's measurement code: short ngspice outputs in the form that
`ngspice -p` prints them, one good, one garbled, and two failed runs.
Two spec tables in the form that signoff writes (spec/table.md) for the crossings' page: one
with a met and an unmet row, one with a row short of cells.
Short ngspice outputs of the model's block decks (model_*): bandgap points, one good, one with a
garbled number and one with an unsettled reference; noise points, one good (a rail-to-stage-1
gain of 256 falling to 128 at 100 kHz) and one with the reference's run cut short.
Outputs of the logic testbenches (logic_*): the search bench's and the reset test's vvp output,
each one good, one with a garbled line and one cut short before its end line.
Files of a sign-off run for the datasheet's curves (plots_*): bandgap points, printed figures,
values.csv rows and a psrr waveform, each one good and one garbled, and a good ramp waveform.
Reports of the stock OpenROAD flow and OpenSTA (flow_*): slack reports with the worst path in
setup or in hold, in both orders, a negative slack, and garbled, cut and infinite ones; routing
DRC reports with 3 and 0 violations and a garbled one; an antenna log with 3 nets and a cut one.
Ramp bench waveforms with BOD_IO (ramp_*): a good one, one with case b's BOD_IO released while
its VDDIO is still below 2.75 V, one in the older form without the I/O columns and one with a
garbled number.
