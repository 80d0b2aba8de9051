Track-and-hold droop from the shared VCN line
=============================================

The hold-error bench first drove VCN from an ideal 1.10 V source behind 20 kOhm, with one
track-and-hold on it, and showed under 1 nA of droop. With the bias block's own diode
(about 25 kOhm, 1.8 pF) driving the line and both track-and-holds on it, as in the
converter, each mode change kicked VCN by 4 to 6 mV, and the line was still settling at the
end of the hold. The held current then drooped by up to 38 nA over the hold at the fast
corner with 30 uA, because the memory drain follows VCN through the cascodes and the
memory's drain conductance turns that into current.

The VCN diode now carries about 20 uA at twice the width (about 12 kOhm) into 3.6 pF. The
kick fell to 3 mV at the fast corner and 1 mV at tt, and the droop to 21 nA at the fast
corner with 30 uA and a 1.6 V node (th_hold, bias block included, both track-and-holds on
VCN). The droop is the same in both track-and-holds at equal inputs and falls in the
budget for level-dependent injection and droop (23 nA).
