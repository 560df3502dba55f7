# Deck head that names the bench models itself
set lines [list "* deck" ".include \"$root/circuits/inductor_parts.spice\""]
