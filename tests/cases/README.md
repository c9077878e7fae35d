Test inputs written for the project's measurement code: short ngspice outputs in the form that
`ngspice -p` prints them, one good, one garbled, and two failed runs.
