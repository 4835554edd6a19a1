TICK inverted
=============

The first drivers gave a TICK that sat high and pulsed low, because the tap readers of the delay ladder invert. The reader output is now taken as the true tap and its buffer as the complement.
