Two make targets racing on the comparator's GDS
===============================================

``make ripple-transitions`` and ``make sndr-transistors`` were started a second apart. Both
depend on ``all``, whose layout step always redraws the comparator, and that step removed
``build/layout/comparator.gds`` before Magic wrote it again. The ripple target's ``signoff
sim`` looked for the layout in that gap, and all 20 of its runs failed at once with "there is
no file build/layout/comparator.gds". The runs were started again with ``make -o layout``.

The layout step now draws in a folder of its own (``build/layout/draw.PID``) and renames the
finished GDS into place, so a reader sees the old file or the new one, never none. A failed
drawing still leaves no GDS. Twelve redraws from two makes at once, with the GDS checked every
50 ms meanwhile, found it missing in none of 200 checks; a comparator script with a bad
command still failed the step and left no GDS.
