# Bent rhigh loads and their length

The preamplifier loads are drawn with three bends (four legs), which keeps the cell 36 um tall
instead of about 80 um. In the rhigh PCell and in the kit's model, `l` is the length of one leg.
A first probe with `l=67.7u b=3` drew four legs of 67.7 um each, 272 um in all.

With `l=16.42u b=3` in the layout and the old `l=67.7u` in the schematic, LVS failed with
"XRLP is rhigh W=0.5 L=67.7 in the schematic and W=0.5 L=69.22 in the layout". Magic measures
the centre line through the bends (69.22 um), while the model counts (b+1) l + b (2 weff/kappa + ps),
which is 67.71 um for these legs. The extracted netlist keeps the schematic's resistor
parameters, so the fix is in the schematic: both loads now read `l=16.42u b=3`, the PCell's own
values, and simulate 67.71 um against the 67.7 um of the straight resistor.
