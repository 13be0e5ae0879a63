# Loop noise: a stage measured at the wrong node

Seen in the loop noise bench run outside CI at tt, 2026-12-22: the ua stage's DC search failed with "measure
coarse_v find(AT): out of interval"; its deck searched for v(both_n) at mid-rail, a node of its load.

Cause: the shell function that writes a stage's wire loads looped over its node names in the variable that
held the stage's output node, and overwrote it.

Fix: the loop's variable is local to the function. The search now fails loudly at the wrong node, and the
check that each stage's output sits within 20 mV of mid-rail would catch a stage measured elsewhere.
