Accumulator capacitance balance
===============================

With VDD and VCL between the accumulator tracks, ACCN was the upper track and ran beside the
gate tracks of the steering cells. After the ladder was redrawn as series units with
multi-finger cascodes, the capacitance-only extraction gave 152.8 fF on ACCP and 164.0 fF on
ACCN, a difference of 11.2 fF that shifts every step the legs steer onto the two nodes by
a different amount.

Both accumulator tracks now run between two VSS shield tracks (VSS, ACCP, VSS, ACCN, VSS, then
VDD, VCL and the gate tracks), tied to the guard ring at both ends. The extraction gives
183.6 fF on ACCP and 181.4 fF on ACCN, 126 fF and 124 fF of it to VSS, and no capacitance between
the two nodes.
