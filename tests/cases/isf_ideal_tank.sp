ideal LC tank with a behavioural sustaining conductance, for the ISF test only

* 1 nH across the tank and 2.0264 pF from each node to ground give 5.000 GHz
ltank tank_p coil 1n
vsense coil tank_n 0
cnode_p tank_p 0 2.0264p
cnode_n tank_n 0 2.0264p
rloss_p tank_p 0 500
rloss_n tank_n 0 500

* The conductance follows the tank energy (v^2 + (w L i)^2, 1 V^2 at the 1.0 V peak), not the instantaneous
* voltage, so the tank stays sinusoidal while the amplitude recovers within a few cycles of a kick.
bsustain tank_p tank_n i = -1m * v(tank_p, tank_n) * (3 - 2 * (v(tank_p, tank_n) * v(tank_p, tank_n)
+ + 986.96 * i(vsense) * i(vsense)))

ikick 0 tank_p pwl(0 0 {kicks})

.ic v(tank_p)=0.3 v(tank_n)=-0.3

.control
set num_threads=1
option method=trap
set wr_singlescale
set wr_vecnames
tran 2p {stop} 0 2p uic
wrdata {data} v(tank_p) v(tank_n)
.endc
.end
