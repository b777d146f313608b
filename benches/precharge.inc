* ronboost vout precharge

* switch from the precharge source through 1 kOhm, opened at 8.8 us
* The gate is driven from -1.2 V to -0.3 V, so the switch conducts from the start of the ramp
* and no terminal pair exceeds 3.3 V. The n-well sits on the precharge source, so once vout
* climbs above it the drain junction is forward-biased by 0.13 V at most.
rprecharge precharge_src precharge 1k
vopen precharge_gate 0 pwl(0 -1.2 8u -0.3 8.8u -0.3 8.82u 3.0)
xprecharge vout precharge_gate precharge precharge_src sg13_hv_pmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
