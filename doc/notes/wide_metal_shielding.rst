Shielding hides the space between two wide lines
================================================

The first version of the wide-metal measurement took the separation between
the drawn metal and its wide part with KLayout's default shielding. Two 12 um
Metal1 lines at 0.5 um and two 6 um TopMetal2 lines at 4.5 um then printed a
count of wide lines and no space at all, so both passed. A wide line beside a
narrow one was found.

The wide part of a line lies on top of the line's own edge, and with shielding
on that copy blocks the view from the other line's edge. The check now runs
with shielding off, and the cases ``metal1_two_wide_below_rule``,
``metal1_wide10_below_rule`` and ``topmetal2_below_rule`` fail as they must.
