* sources
.include ../../../circuits/rb_replica.spice
vinner b 0 dc 2
