tree_settle, attempt 3: a tree of switches with no resistance and no capacitance
================================================================================

Row tree_settle (signoff/tree.limits.toml): both trees' outputs within 0.1 LSB of their final
values after a full-scale step, at most 0.2 us. The drawn tree, switches 3 um wide, gives
0.296 us at ss_hot, its worst corner.

Change
   The tree replaced by the bound that any tree can reach: two ideal switches (ngspice ``sw``,
   1 mohm on, 1 Tohm off) that connect OUT to IN0 while B0 is low and to IN63 while it is high,
   as the bench steps all six bits together from code 0 to 63 and back. No tree has less
   resistance or capacitance between the string's end and the buffer.

Run
   ``signoff sim signoff/tree.toml treesettle --corner ss_hot`` on a copy of commit 4ea6022
   with that subcircuit in place of ``cir/tree.sp``, and the tree's layout and extraction keys
   taken out of the copy's signoff/tree.toml, so that the bias cell, the string and both
   buffers are their extracted layouts.

Figure
   0.203 us at ss_hot, against 0.2 us: missed with no tree at all.

Why
   What is left is the string's end and the buffer: its input pair draws a few nA through the
   string's end resistance while it settles. So no tree meets the row with this string and
   buffer. The tree stays at 3 um; the whole circuit's settling row (0.8 us to 0.5 LSB) is met.
