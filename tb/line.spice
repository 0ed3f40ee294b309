* ============================================================================
* line.spice  ten-section RC model of the bias line
* ============================================================================
* Off-macro load, so plain elements: 30 ohm and 2 pF a section.
.subckt line NEAR FAR
r1  NEAR n1  30
c1  n1   0   2p
r2  n1   n2  30
c2  n2   0   2p
r3  n2   n3  30
c3  n3   0   2p
r4  n3   n4  30
c4  n4   0   2p
r5  n4   n5  30
c5  n5   0   2p
r6  n5   n6  30
c6  n6   0   2p
r7  n6   n7  30
c7  n7   0   2p
r8  n7   n8  30
c8  n8   0   2p
r9  n8   n9  30
c9  n9   0   2p
r10 n9   FAR 30
c10 FAR  0   2p
.ends line
