* ronboost vout precharge

* switch from the precharge source through 1 kOhm, opened at 8.8 us
* The gate follows the source 3 V down at most, which keeps every terminal pair of the switch
* under 3.3 V and leaves no dead band while vout ramps. The n-well sits on the precharge source,
* so vout above it forward-biases the drain junction by no more than the climb to the target.
rprecharge precharge_src precharge 1k
vopen precharge_gate 0 pwl(0 -1.2 8u -0.3 8.8u -0.3 8.82u 3.0)
xprecharge vout precharge_gate precharge precharge_src sg13_hv_pmos w=20u l=0.45u ng=1 ad=6.8p as=6.8p pd=40.7u ps=40.7u
