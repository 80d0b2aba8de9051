Agreement bench ran its logic with no ports
===========================================

The agreement bench's first transistor run converted nothing: every DONE and DOUT stayed low,
and the comparison found no conversions. The bench writes its own deck around signoff's header
and netlist, and it had included the logic co-simulation piece by path, so signoff's $ROOT in that
piece was never filled in. ngspice then loaded no Icarus design, warned that the co-simulator had
no inputs or outputs, and ran on. The bench now writes the pieces of a deck into it with $ROOT
filled in, and it counts that warning as an error, so such a run fails at once.
