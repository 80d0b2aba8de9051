Supply current above the plan's target
======================================

With the bias at its 70 uA budget the plan expects about 205 to 208 uA at tt. The supply bench reads 212.5 uA in
the CI run of a9d7004, with the bias's own current at 68.6 uA. Both conversions of the bench read
code 128 in a rerun of that deck with DOUT saved (signoff sim at commit c926c88), so the steering is the same in every
run.

One earlier run read 206.8 uA from the same operating point. Its only difference was that the wells of the
bench's reference source's two cascodes sat on VDD, while the source itself already ran from its own copy of
VDD. Why the well connection moves the figure by 5.7 uA is not understood. With every terminal of the reference
source on its own supply, which keeps all of its currents out of the figure, the bench reads 212.5 uA, so that is
the figure that stands. No change to the converter has been tried for it yet, and the row supply_budget stands in
signoff/pending.
