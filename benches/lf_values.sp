armswing-synth loop filter devices, each alone between a driven node and a held node

{devices}

.control
set num_threads=1
op
ac lin 1 1e6 1e6
{prints}
.endc
