Level jobs run without the datapath
===================================

The first run of the level runner gave codes of 0 marked invalid. ngspice had
not loaded the datapath library, reported it only as a message, and went on
with the analog circuit alone.

Cause
-----

The level decks included the shared datapath file by path, so its $ROOT was
never filled in, and d_cosim's load failure is not an ngspice error.

Fix
---

The runner pastes the shared drive and datapath files into each level deck
before it fills in $ROOT, and fails a level whose log holds an error, a
"cannot open" or a "failed to load".
