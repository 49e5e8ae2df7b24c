tree_settle, attempt 1: switches 6 um wide
==========================================

Row tree_settle (signoff/tree.limits.toml): both trees' outputs within 0.1 LSB of their final
values after a full-scale step, at most 0.2 us. The drawn tree, switches 3 um wide, gives
0.296 us at ss_hot, its worst corner.

Change
   Every one of the tree's 252 switch transistors (nfet and pfet, ``cir/tree.sp``) widened from
   3 um to 6 um, junctions scaled with the width (ad 0.9, as 1.8, pd 6.3, ps 12.6), to halve
   the six switches' series resistance from the string's end to the buffer.

Run
   ``signoff sim signoff/tree.toml treesettle --corner ss_hot`` on a copy of commit 4ea6022
   with the changed schematic, and the tree's layout and extraction keys taken out of the copy's
   signoff/tree.toml, so that the tree is its schematic and the bias cell, the string and both
   buffers are their extracted layouts. The unchanged schematic gives 0.296 us in the same way,
   as the extracted tree does.

Figure
   0.262 us at ss_hot, against 0.2 us: missed.

Why
   While the buffer settles, its 630/0.63 input pair draws a few nA through the string's end
   and the switches; halving the switches' resistance leaves the string's end and adds the
   wider switches' capacitance. Not kept: the tree stays at 3 um.
