# Bias port of the stability bench

## Failure

The sparam bench pulled VBADJ, then the Vb node, through 1 kΩ to reproduce the bias of Pc at DC.
At every corner the pull reached its 3.5 V limit with the output pair 25 to 49% short of the
current of the Pc transient (row pc_bias_match, at most 2%).

## Cause

Vb is held by six diodes. Raising the law section's current four to five times needs Vb about
150 mV higher, which takes several hundred times the diodes' current.

## Fix

VBADJ is now the tap of the threshold section, a 3.2 kΩ node, so a pull of a few hundred
microamperes raises the threshold section's current, as a full-power sense swing does. The pin is
still left open in use.
