Sign of a squared term in a Tcl expression
==========================================

The first track fit of the model's block runs returned the signal-dependent
lag with the wrong sign. Its test on synthetic samples of known lag caught
it before any corner was run.

Cause
-----

In a Tcl expression a unary minus binds tighter than ``**``, so
``-$x**2`` is read as ``(-$x)**2`` and stays positive. The row of the
least-squares matrix for the square term was therefore positive where the
lag law needs it negative.

Fix
---

The term is written ``-($x**2) * $slope``. The fit tests keep a case of known
constant and square lag of either sign, which a swapped sign fails.
