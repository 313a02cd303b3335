# Small lane

No generated block here.
