Supply current above the plan's target
======================================

With the bias at its 70 uA budget the plan expects about 205 to 208 uA at tt. The supply bench read 212.5 uA in
the CI runs of a9d7004 and b2c6daf, with the bias's own current at 68.6 uA. A run of the same bench whose only
difference was the well connection of the bench's reference source, which carries no current to VDD, read
206.8 uA from the same operating point, and its measurement window held one time point fewer. The figure therefore
moves by about 6 uA from run to run. Both inputs at 30 uA leave the conversion on its zero-difference decisions,
and the steering that they set decides which legs draw their current through the dump from VDD, which would
explain a spread of this size. That cause has not been confirmed, and no fix has been tried. The row
supply_budget stands in signoff/pending with the higher figure.
