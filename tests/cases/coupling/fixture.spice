* Both parts in series from in to ground, driven by a 1 V source
.include parts.spice
xdut in 0 0 pair
vin in 0 dc 0 ac 1
