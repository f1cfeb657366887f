armswing-synth loop filter devices, each alone between a driven node and a held node

{devices}

.control
set num_threads=1
* the transient fallback of the operating point is cut to 50 steps, and spice.py refuses what it finds
optran 1 1 1 1p 10p 0
op
ac lin 1 1e6 1e6
{prints}
.endc
