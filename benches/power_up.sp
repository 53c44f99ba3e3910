* FINCAL power-up: the replica's power-up flag held cleared through 1 kohm while the supplies ramp,
* the state that its latch took in a mismatch sample at tt. The bench's switch opens at 40 ns.
spull xdut.xreplica.pup 0 pull_control 0 flag_pull
vpull pull_control 0 pwl(0 1 40n 1 40.1n 0)
.model flag_pull sw vt=0.5 vh=0.1 ron=1k roff=1e12
