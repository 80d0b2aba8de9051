Track-and-hold loop bench could not open the loop
=================================================

Every node of the track loop is inside the th cell, so a deck cannot insert a break
element there. The th_loop bench therefore writes an opened copy of its own run, in which
the track input switch takes its drain from a new port. In the first attempt the sed output
files stayed empty, because ngspice strips single quotes, halves backslashes and applies
any redirection to its own output. The bench now passes double-quoted expressions and lets
sed write the files with its w command. When the copy cannot be built, the bench prints a
failure line and no figure.
