Comparator threshold at 40 uA carried a leg's mismatch
======================================================

The threshold bench first made its 40 uA nodes from 30 uA held by the track-and-holds plus
leg 1 of each ladder. The dac is simulated from its extraction, whose devices carry no
schematic names, so the bench could not read the two leg 1 currents, and their difference
stayed in the threshold. Without mismatch the two legs agree within 0.1 nA. Under mismatch
they differ by tens of nA, and the model bench could not take that part out, because each of
its block simulations draws its own mismatch. The bench now keeps every leg dumped in both
holds and adds the extra 10 uA to each node from its own 100 MOhm test sources, so the threshold
is the node difference of the held currents and the test current alone.
