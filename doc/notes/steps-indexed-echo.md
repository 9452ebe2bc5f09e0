# Indexed vectors are not substituted in echo

The first steps bench printed empty step_db values, because ngspice 45 does not
substitute an indexed vector (``$&steps[0]``) inside ``echo``.

Fix: each step is its own scalar, and the least step is taken from a vector
composed from them.
