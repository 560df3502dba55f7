* Part la placed in two holders
.include parts.spice
xdut in 0 0 pair
xspare in 0 0 holder_a
