Rounding in an ngspice csparam
==============================

The first cut of the ripple-on-a-transition deck compared each bisection code with the
transition's upper code as ``if code ge upper``, where ``upper`` came into the control section
through ``.csparam upper={upper}``. A small deck with ``.param upper=253`` showed the test false
at code 253: ``code - upper`` printed -2.84e-14, so the parameter's evaluation leaves a
rounding error on a whole number, and an exact comparison with it fails. A bisection that took
253 for a code below the transition would have searched the wrong half.

The deck now compares ``code gt (upper - 0.5)``, which holds for whole codes whatever the
rounding, and the same small deck showed it true at 253. Found before the runs of
``make ripple-transitions``.
