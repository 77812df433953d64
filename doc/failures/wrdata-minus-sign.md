# Negated vector in wrdata

A wrdata line that named `v(outp) -v(outn)` wrote one column, the difference,
and not two, so the compress script read shifted columns. ngspice parses a
space followed by a minus sign inside a vector list as subtraction.

Every written quantity is now formed first with `let` under its own name, and
the reader checks the column count of every file.
