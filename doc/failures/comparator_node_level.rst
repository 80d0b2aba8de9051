Comparator node level at the slow corner
========================================

Each node sits one memory source-gate voltage below VDD in the sample phase. With the memory
sized as a W/L 32 on 96 lvt self-cascode, a 40 uA node sat at 0.78 V at the slow corner, below
the 0.80 V that the sinks under the node need. The memory is now a W/L 48 on 144 pair, which
puts the node at 0.82 V. The wider memory raises its transconductance by about 15 %, so the held
kT/C noise rises by the same share.
