# Dummy node offset at the ends of the vcp range

The dummy node takes the up current when up is off and gives the dn current when dn is off, so between pulses it carries the pump's static up and dn difference (1 to 2% of Icp with mismatch). The follower that holds it at vcp first had a 10 uA tail in each half, and near 0.35 V only its PMOS half works, so that current left vdum 25 to 50 mV above vcp. At the low end the NMOS switches are in triode and the steering node follows the output, so each pulse moved about 50 fF of node capacitance through that offset into vcp. The worst sample of the tt mismatch run read 46 ps at vctrl = 0.35 V.

The follower now has a 60 uA tail in each half and three times wider input pairs. In the same sample the offset fell to about 13 mV and the low-end charge by 1.3 fC a cycle. The cost is about 100 uA of supply.

While only one switch conducts, a switched boost beside the follower carries the pump current into or out of the dummy node (see the note "One-sided pulses and the dummy follower boost"). It is off between pulses, so the offsets above are those of the follower alone.
