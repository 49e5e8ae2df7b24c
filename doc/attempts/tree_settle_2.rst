tree_settle, attempt 2: switches 12 um wide
===========================================

Row tree_settle (signoff/tree.limits.toml): both trees' outputs within 0.1 LSB of their final
values after a full-scale step, at most 0.2 us. The drawn tree, switches 3 um wide, gives
0.296 us at ss_hot, its worst corner.

Change
   Every one of the tree's 252 switch transistors (nfet and pfet, ``cir/tree.sp``) widened from
   3 um to 12 um, junctions scaled with the width (ad 1.8, as 3.6, pd 12.3, ps 24.6), a quarter
   of the drawn tree's series resistance.

Run
   ``signoff sim signoff/tree.toml treesettle --corner ss_hot`` on a copy of commit 4ea6022
   with the changed schematic, and the tree's layout and extraction keys taken out of the copy's
   signoff/tree.toml, so that the tree is its schematic and the bias cell, the string and both
   buffers are their extracted layouts.

Figure
   0.268 us at ss_hot, against 0.2 us: missed, and slower than 6 um (attempt 1, 0.262 us).

Why
   Past 6 um the switches' own capacitance on every level's nodes costs more than their lower
   resistance saves; the string's end stays. Not kept: the tree stays at 3 um.
