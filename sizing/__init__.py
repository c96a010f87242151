"""megro sizing study: device figures from ngspice on the kit's models.

One run folder per ngspice run under build/sizing/, one thread per run, fixed seeds.
"""
