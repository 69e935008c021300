Operating point at -40 C
========================

At ss_cold the operating point of decks holding ``capture_timing`` failed with
NaN on every node, after gmin stepping, source stepping and the transient
start. Removing single instances moved the failure around at random, and a
``.nodeset`` on the delay line helped in one deck but not in another. The first
direct Newton step from the all-zero guess produces the NaN. With
``.option noopiter`` the solver starts with gmin stepping, and every slot and
offset run converged (slot, ss_cold).

A second failure of the same kind came from the offset deck itself. Its input
fixture switches were open at time zero, which left the hold nodes and the top
plate on 1e13 ohm alone, and the operating point after a ``reset`` failed at
ss_cold with vcm 1.16 V. The fixture now starts closed.

The slot deck also holds ``sample_hold`` and sets ``rshunt=1e13`` as its other
decks do.
