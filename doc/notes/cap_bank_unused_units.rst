Unused capacitor units loaded the follower
==========================================

The first cap_bank grounded the free plate of every unit whose code bit was
off, through a 1 um reset switch. At code 0 that hung 9.8 pF a side on ap,an
through a few kilohms. Above about 50 MHz the follower then drove the whole
bank, which put a pole near 100 MHz into the chain and took the code-0 ratio
from about 9.8 to 8.1 at tt and 7.7 at ff_cold (``eq_ac`` code 0, schematic).
The fitted lead alone still showed its full ratio, because the loss sat
between the channel and ap.

Fix: an unused unit is now shorted to ap, not grounded, so it carries no
signal and loads ap only with its switch junctions. The series switch stays on
the eqp side. Code 0 came back to 9.84 at tt and 9.46 at ff_cold in the same
bench.
