Comparator common-mode drift
============================

Both memories hold their current with the same gate-switch error, so both nodes integrate the
same common-mode current in the compare phase. The difference still carries the decision, but
the single-ended gain inverters amplified the common mode as well. At the typical corner the
held error is about 16 nA on a 10 uA node (about 0.1 mV on the gate) and the latch input that should
rise stopped at 1.5 V instead of 1.77 V, so the resolve time was not reached although the
strobed bits were correct. At the fast corner with a 10 uA node the same drift made both 40 nA
decisions wrong.

Widening the pfet dummy of the gate switch from 1.0 to 1.3 um turned the error to -1 mV on the
gate, so dummy sizing alone cannot cancel it over the corners. Opening the auto-zero switches
about 1 ns after the gate switches removed the step that the gate switches leave on the nodes.

The two gain inverters are now replaced by one differential pair with a mirror load, which
compares the two inverter-feedback outputs and rejects their common level, followed by two
inverters to the latch inputs. The pair has its tail on only in the compare phase, and its
output is held at VDD in the sample phase, so the latch inputs rest at the 0 decision and a 1
needs ACCP to carry more. The held error itself is unchanged, but it cancels in the decision
because it is the same on both memories.
