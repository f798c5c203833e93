# Converter: no operating point with the extracted array

What failed: with the drawn preamp array simulated extracted (`[[cell]] preamp_array` in
`signoff/cieflax.toml`), the `adc` bench at tt found no operating point: dynamic gmin stepping, true gmin
stepping and source stepping all failed, the transient operating point stopped with "timestep too
small" at the first time point, and the run ended without output (`signoff sim ... adc --corner tt`,
2026-12-21). The same deck with the schematic array converged, and so did the power-down bench and the
`array_ends` bench with the extracted array.

Cause: not found in full. The solver reported singular rows at an OSDI noise node of one input device
and at a tail node of unit 60 while stepping; the extracted array adds about 4,900 coupling capacitors
and 156 shorted dummy devices, whose nets are open at dc.

Fix: every converter deck, and the `pd` and `array_ends` decks, set `rshunt=1e12`, a teraohm from every
node to ground. The same deck then reached its operating point by dynamic gmin stepping alone. At about
3,000 nodes near 0.6 V the shunts draw about 2 nA in all, against the 20 uA of the power-down row.
