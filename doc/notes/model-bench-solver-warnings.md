# Model bench stopped on solver warnings

## Cause

The first run of the `model` bench at four corners failed at ss_hot before any fit. The bench treated every line of an ngspice log that held "singular matrix" as a failed simulation. In the trim search of the S-parameter deck, ngspice printed "Warning: singular matrix: check node ...collCI" while it stepped gmin towards an operating point that then converged. The `sparam` bench itself passes at ss_hot with the same deck and the same warning.

## Fix

The bench now fails on a non-zero exit code of ngspice, on a log line that starts with "Error" or "Fatal", on "timestep too small", and on a data file that was not written. The trim search still quits with exit code 1 when an operating point fails, because the decks keep `optran 1 1 1 0 1u 0`, so a failed solution cannot pass as a warning.
