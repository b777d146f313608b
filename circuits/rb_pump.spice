* ronboost charge pump

.subckt rb_pump p1r p2r p1b p2b vdd vout vss

* regulation slice drivers
* Keep the drivers non-inverting, so both bottom plates are low in the dead time. With both high,
* the nmos switches would return charge to the stage input.
Mdr1n kr1n p1r vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdr1p kr1n p1r vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdr2n kr1 kr1n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ edges of 1 to 5 ns into 4.1 pF at slow
Mdr2p kr1 kr1n vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ edges of 1 to 5 ns into 4.1 pF at slow
Mdr3n kr2n p2r vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdr3p kr2n p2r vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdr4n kr2 kr2n vss vss sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ edges of 1 to 5 ns into 4.1 pF at slow
Mdr4p kr2 kr2n vdd vdd sg13_hv_pmos w=8u l=0.4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ edges of 1 to 5 ns into 4.1 pF at slow

* regulation slice, stage 1 from vdd into midr
* The flying caps sit between two limits. The slow target needs 0.37 uA, so at least 1.75 pF,
* and the fast target allows 1.2 pC an edge, so at most 1.98 pF.
Mr1n1 tr1a tr1b vdd vdd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ isolated p-well on vdd, 95 % of the charge in 100 ns at slow
Mr1n2 tr1b tr1a vdd vdd sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ isolated p-well on vdd, 95 % of the charge in 100 ns at slow
Mr1p1 tr1a tr1b midr midr sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ n-well on midr, twice the nmos width
Mr1p2 tr1b tr1a midr midr sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ n-well on midr, twice the nmos width
Xcr1a1 tr1a kr1 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr1a2 tr1a kr1 cap_cmim w=25u l=25u
Xcr1b1 tr1b kr2 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr1b2 tr1b kr2 cap_cmim w=25u l=25u

* regulation slice, stage 2 from midr into vout
Mr2n1 tr2a tr2b midr midr sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ isolated p-well on midr, same as stage 1
Mr2n2 tr2b tr2a midr midr sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ isolated p-well on midr, same as stage 1
Mr2p1 tr2a tr2b vout vout sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ n-well on vout, same as stage 1
Mr2p2 tr2b tr2a vout vout sg13_hv_pmos w=4u l=0.4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ n-well on vout, same as stage 1
Xcr2a1 tr2a kr1 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr2a2 tr2a kr1 cap_cmim w=25u l=25u
Xcr2b1 tr2b kr2 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr2b2 tr2b kr2 cap_cmim w=25u l=25u

* boost slice drivers
Mdb1n kb1n p1b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdb1p kb1n p1b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdb2n kb1 kb1n vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 1.5 x the regulation driver for 6.2 pF
Mdb2p kb1 kb1n vdd vdd sg13_hv_pmos w=12u l=0.4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 1.5 x the regulation driver for 6.2 pF
Mdb3n kb2n p2b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdb3p kb2n p2b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdb4n kb2 kb2n vss vss sg13_hv_nmos w=6u l=0.45u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 1.5 x the regulation driver for 6.2 pF
Mdb4p kb2 kb2n vdd vdd sg13_hv_pmos w=12u l=0.4u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 1.5 x the regulation driver for 6.2 pF

* boost slice, stage 1 from vdd into midb
Mb1n1 tb1a tb1b vdd vdd sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on vdd, 1.5 x the regulation slice
Mb1n2 tb1b tb1a vdd vdd sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on vdd, 1.5 x the regulation slice
Mb1p1 tb1a tb1b midb midb sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ n-well on midb, twice the nmos width
Mb1p2 tb1b tb1a midb midb sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ n-well on midb, twice the nmos width
Xcb1a1 tb1a kb1 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb1a2 tb1a kb1 cap_cmim w=25u l=25u
Xcb1a3 tb1a kb1 cap_cmim w=25u l=25u
Xcb1b1 tb1b kb2 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb1b2 tb1b kb2 cap_cmim w=25u l=25u
Xcb1b3 tb1b kb2 cap_cmim w=25u l=25u

* boost slice, stage 2 from midb into vout
Mb2n1 tb2a tb2b midb midb sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on midb, same as stage 1
Mb2n2 tb2b tb2a midb midb sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on midb, same as stage 1
Mb2p1 tb2a tb2b vout vout sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ n-well on vout, same as stage 1
Mb2p2 tb2b tb2a vout vout sg13_hv_pmos w=6u l=0.4u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ n-well on vout, same as stage 1
Xcb2a1 tb2a kb1 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb2a2 tb2a kb1 cap_cmim w=25u l=25u
Xcb2a3 tb2a kb1 cap_cmim w=25u l=25u
Xcb2b1 tb2b kb2 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb2b2 tb2b kb2 cap_cmim w=25u l=25u
Xcb2b3 tb2b kb2 cap_cmim w=25u l=25u

* wire loads
Xwr1 kr1 vss cparasitic c=12f $ bottom plates of 4 units and the driver drain
Xwr2 kr2 vss cparasitic c=12f
Xwr3 kr1n vss cparasitic c=2f
Xwr4 kr2n vss cparasitic c=2f
Xwr5 tr1a vss cparasitic c=3f
Xwr6 tr1b vss cparasitic c=3f
Xwr7 tr2a vss cparasitic c=3f
Xwr8 tr2b vss cparasitic c=3f
Xwr9 midr vss cparasitic c=3f
Xwb1 kb1 vss cparasitic c=18f $ bottom plates of 6 units and the driver drain
Xwb2 kb2 vss cparasitic c=18f
Xwb3 kb1n vss cparasitic c=2f
Xwb4 kb2n vss cparasitic c=2f
Xwb5 tb1a vss cparasitic c=4f
Xwb6 tb1b vss cparasitic c=4f
Xwb7 tb2a vss cparasitic c=4f
Xwb8 tb2b vss cparasitic c=4f
Xwb9 midb vss cparasitic c=3f
.ends rb_pump
