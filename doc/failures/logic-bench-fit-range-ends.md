# Logic bench: a fit's range left out its own table ends

A block fit gives the DCO's range as the frequencies of band 31 at fine 127 and band 0 at fine 0, and the model reports an error when the DCO runs outside it. Once the band search ran band 0 at fine 0, the unreachable-too-slow variant of the tt fit reported a model error there: its range had been scaled with its tables, and the rounding of the file put the measured end point 5.4000 GHz just outside a range that ended at 5.4000 GHz. The bench now widens each fit's range, where needed, to hold its table ends with 20 ppm to spare, before it writes the parameter files.
