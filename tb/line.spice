* ============================================================================
* line.spice  ten-section RC model of the bias line
* ============================================================================
* Off-macro load, so plain elements: 30 ohm and 2 pF a section. The line
* range of the datasheet scales the capacitance alone.
.subckt line NEAR FAR c_line=20p
r1  NEAR n1  30
c1  n1   0   {c_line/10}
r2  n1   n2  30
c2  n2   0   {c_line/10}
r3  n2   n3  30
c3  n3   0   {c_line/10}
r4  n3   n4  30
c4  n4   0   {c_line/10}
r5  n4   n5  30
c5  n5   0   {c_line/10}
r6  n5   n6  30
c6  n6   0   {c_line/10}
r7  n6   n7  30
c7  n7   0   {c_line/10}
r8  n7   n8  30
c8  n8   0   {c_line/10}
r9  n8   n9  30
c9  n9   0   {c_line/10}
r10 n9   FAR 30
c10 FAR  0   {c_line/10}
.ends line
