* ring with vring forced: ring_alone with vring held at vring_force through 1 kohm

* RAIL FORCING
* vring_force has no default and must be given as a parameter, so a run without it fails.
vforce force 0 {vring_force}
rforce force vring 1k

.include $ROOT/benches/ring_alone.sp
