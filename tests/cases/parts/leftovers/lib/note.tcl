# Mentions inductor_parts.spice in a comment, with no include
set models inductor_parts.spice
