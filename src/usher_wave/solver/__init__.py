"""The own solver: the line decks that ngspice runs, read and run again with the fitted drivers."""
