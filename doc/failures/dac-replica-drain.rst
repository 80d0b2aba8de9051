Reference sink copy error
=========================

The reference sinks sit at the edge of their linear region at 0.2 V, so their current follows
the drain voltage by about 2.7 % per volt. With two ladder units in parallel as the cascode
of the bias diode, the diode drain settled 4.5 mV above node A, because a two-unit replica is
not an exact copy of the ladder in the kit's models and its drain sat at the pin voltage
(0.89 V) instead of the leg terminal voltage. Each sink then carried 1.3 % less than IREF.

The bias diode is now cascoded by a full replica ladder, with its terminals tied together
under a replica of the steering cascode at the same current density. The diode drain now
matches node A within 0.1 mV, and the sinks carry 19.99 uA at every corner.
