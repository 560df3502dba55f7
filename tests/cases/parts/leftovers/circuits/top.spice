* Top on the own-loss models
.include inductor_parts_own.spice
