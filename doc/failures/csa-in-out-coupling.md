# csa layout: coupling between in and out over its budget

The plan budgets at most 5 fF between `in` and `out` in the drawn core. The extraction has 5.17 fF
(`parasitics` bench of `signoff/csa.toml`, extracted core). Of that, 5.07 fF is the edge capacitance between
the two plates of the two low-range 1 pF units, which Magic extracts beside the MIM device (2.5 fF in a scratch
extraction of one lone unit); the wiring adds about 0.1 fF. A first capacitor array had 7.25 fF, because full
width Metal5 links of `out` ran under the edges of the `in` plates; links 5 um wide removed 2 fF.

No drawing of two 1 pF units from the kit's generator can go under 5.07 fF, so the budget stays missed, and is
listed as `in_out_coupling` in `signoff/pending`. It is in parallel with the low range's Cf, and the high range
carries its own edge capacitance, so it moves the gain ratio by only about 0.25%. The gain-ratio rows on the
extracted core hold with at least 1.5% to spare.
