Test inputs written for the project's measurement code: short ngspice outputs in the form that
`ngspice -p` prints them, one good, one garbled, and two failed runs.
Two spec tables in the form that signoff writes (spec/table.md) for the crossings' page: one
with a met and an unmet row, one with a row short of cells.
