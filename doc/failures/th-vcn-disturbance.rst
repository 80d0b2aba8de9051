Track-and-hold droop from the VCN line
======================================

With the VCN stand-in made from a diode and 74 kOhm (about 84 kOhm source impedance,
1 pF), the held current changed by up to 27 nA during the hold and the track settling
error reached 17 nA. Each mode change moves the cascode sources and channels and kicks
10 to 30 fC into VCN, and the line took several hundred nanoseconds to recover. With the
stand-in at 20 kOhm and 1 pF, the kick (10 mV at the slow corner with 30 uA, 27 mV at the
fast corner with 10 uA) is gone within about 100 ns, and the held current moves by less
than 1 nA after the first 100 ns of hold. The bias block must therefore drive VCN from
about 20 kOhm or less. The converter puts both track-and-holds on the line, which doubles
the kick, and that case has not been simulated.
