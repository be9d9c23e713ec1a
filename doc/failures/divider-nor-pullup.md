# divider: restart load NOR gates shorted to vdd

**Seen:** reading divider.sp before its first run: in the three load gates b_s2, b_s3 and a_s4
(nor of hold_b and the load value) the first pull-up device had its drain on the output, so the
output was tied to vdd through one device whenever hold_b was low, and forced its flop to 1
whatever p was.

**Cause:** series pull-up written as two devices to the output instead of rail -> node -> output.

**Fix:** rail -> nl1 (nl3, nl5) -> output, as every other series pair in the block.
