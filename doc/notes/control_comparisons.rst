A comparison in an ngspice control line wrote a file
=====================================================

The first calibration search compared dout with half the supply as
``let dout_high = v(dout) > v(vdd)/2``. ngspice's control language reads ``>``
in a command line as output redirection, so the line wrote a file and left
the vector undefined, and the search's ``if`` then had nothing to compare.
The trim decks use ``gt`` and ``lt`` in their control sections.

A second trap is met in the tempco deck: ``reset`` restores the corner's own
temperature, so ``option temp`` is set after each ``reset``. The trim driver
checks ngspice's "Doing analysis at TEMP" lines for every temperature it asked
for.
