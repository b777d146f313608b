* ronboost charge pump

.subckt rb_pump p1r p2r s1r s2r p1b p2b s1b s2b vdd vout vss

* regulation plate drivers
* The last inverter is weak on purpose, so that the two plates cross at mid-supply in
* edges of about eight times R_on C_fly, slow enough for the switches to hold each top plate.
Mdr1n kr1n p1r vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdr1p kr1n p1r vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdr2n kr1 kr1n vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the falling plate edge, about 60 ns at typ
Mdr2p kr1 kr1n vdd vdd sg13_hv_pmos w=0.7u l=0.4u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u $ sets the rising edge, matched to the nmos
Mdr3n kr2n p2r vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdr3p kr2n p2r vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdr4n kr2 kr2n vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ sets the falling plate edge, about 60 ns at typ
Mdr4p kr2 kr2n vdd vdd sg13_hv_pmos w=0.7u l=0.4u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u $ sets the rising edge, matched to the nmos

* regulation switch drivers
Mgr1n s1rn s1r vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two coupling caps in a few ns
Mgr1p s1rn s1r vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mgr2n s2rn s2r vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two coupling caps in a few ns
Mgr2p s2rn s2r vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width

* regulation slice, stage 1 from vdd into midr
* The flying caps sit between two limits. The slow target needs 0.37 uA, so at least 1.75 pF,
* and the fast target allows 1.2 pC an edge, so at most 1.98 pF.
Mr1n1 tr1a tr1b vdd vdd sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on vdd, catches the falling plate
Mr1n2 tr1b tr1a vdd vdd sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on vdd, catches the falling plate
* Each output path is a cross-coupled pmos in series with a phase-driven one. The phase opens
* the falling plate's path before the plates move, so no charge flows back from the upper rail,
* and the cross-coupled pmos closes the rising plate's path as the plates cross, so the rising
* plate never rises above its n-well while it moves.
Mr1ca mr1a tr1b tr1a midr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on midr, series pair as strong as one of half the width
Mr1ga midr gr1a mr1a midr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on midr, gate from the phase
Mr1cb mr1b tr1a tr1b midr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on midr, series pair as strong as one of half the width
Mr1gb midr gr1b mr1b midr sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on midr, gate from the phase
* Each m node is held at the upper rail while both devices of its path are off. Left
* floating, it is stranded wherever the cross-coupled pmos lets go of it as the plates
* cross, and ngspice's Newton iterates ran away there.
Mhr1a mr1a vdd midr midr sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Mhr1b mr1b vdd midr midr sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Xcr1a1 tr1a kr1 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr1a2 tr1a kr1 cap_cmim w=25u l=25u
Xcr1b1 tr1b kr2 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr1b2 tr1b kr2 cap_cmim w=25u l=25u
* The phase gates are coupled through caps and clamped at the upper rail, as in the
* comparator's clock shifter, so the rail pays no static current.
Xkr1a gr1a s1rn cap_cmim w=8u l=8u $ 96 fF, four times the gate
Xkr1b gr1b s2rn cap_cmim w=8u l=8u $ 96 fF, four times the gate
Mkr1a gr1a gr1b midr midr sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mkr1b gr1b gr1a midr midr sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* regulation slice, stage 2 from midr into vout
Mr2n1 tr2a tr2b midr midr sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on midr, catches the falling plate
Mr2n2 tr2b tr2a midr midr sg13_hv_nmos w=3u l=0.45u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ isolated p-well on midr, catches the falling plate
Mr2ca mr2a tr2b tr2a vout sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on vout, series pair as strong as one of half the width
Mr2ga vout gr2a mr2a vout sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on vout, gate from the phase
Mr2cb mr2b tr2a tr2b vout sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on vout, series pair as strong as one of half the width
Mr2gb vout gr2b mr2b vout sg13_hv_pmos w=10u l=0.4u ng=1 ad=3.4p as=3.4p pd=20.7u ps=20.7u $ n-well on vout, gate from the phase
Mhr2a mr2a midr vout vout sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Mhr2b mr2b midr vout vout sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Xcr2a1 tr2a kr1 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr2a2 tr2a kr1 cap_cmim w=25u l=25u
Xcr2b1 tr2b kr2 cap_cmim w=25u l=25u $ two units of 0.94 pF
Xcr2b2 tr2b kr2 cap_cmim w=25u l=25u
Xkr2a gr2a s1rn cap_cmim w=8u l=8u $ 96 fF, four times the gate
Xkr2b gr2b s2rn cap_cmim w=8u l=8u $ 96 fF, four times the gate
Mkr2a gr2a gr2b vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mkr2b gr2b gr2a vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* boost plate drivers
Mdb1n kb1n p1b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdb1p kb1n p1b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdb2n kb1 kb1n vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ sets the falling plate edge, about 60 ns at typ
Mdb2p kb1 kb1n vdd vdd sg13_hv_pmos w=1.05u l=0.4u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u $ sets the rising edge, matched to the nmos
Mdb3n kb2n p2b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ light load on the phase output
Mdb3p kb2n p2b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mdb4n kb2 kb2n vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ sets the falling plate edge, about 60 ns at typ
Mdb4p kb2 kb2n vdd vdd sg13_hv_pmos w=1.05u l=0.4u ng=1 ad=0.357p as=0.357p pd=2.78u ps=2.78u $ sets the rising edge, matched to the nmos

* boost switch drivers
Mgb1n s1bn s1b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two coupling caps in a few ns
Mgb1p s1bn s1b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width
Mgb2n s2bn s2b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ two coupling caps in a few ns
Mgb2p s2bn s2b vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ pmos twice the nmos width

* boost slice, stage 1 from vdd into midb
Mb1n1 tb1a tb1b vdd vdd sg13_hv_nmos w=4.5u l=0.45u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ isolated p-well on vdd, catches the falling plate
Mb1n2 tb1b tb1a vdd vdd sg13_hv_nmos w=4.5u l=0.45u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ isolated p-well on vdd, catches the falling plate
Mb1ca mb1a tb1b tb1a midb sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on midb, series pair as strong as one of half the width
Mb1ga midb gb1a mb1a midb sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on midb, gate from the phase
Mb1cb mb1b tb1a tb1b midb sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on midb, series pair as strong as one of half the width
Mb1gb midb gb1b mb1b midb sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on midb, gate from the phase
Mhb1a mb1a vdd midb midb sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Mhb1b mb1b vdd midb midb sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Xcb1a1 tb1a kb1 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb1a2 tb1a kb1 cap_cmim w=25u l=25u
Xcb1a3 tb1a kb1 cap_cmim w=25u l=25u
Xcb1b1 tb1b kb2 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb1b2 tb1b kb2 cap_cmim w=25u l=25u
Xcb1b3 tb1b kb2 cap_cmim w=25u l=25u
Xkb1a gb1a s1bn cap_cmim w=10u l=10u $ 150 fF, four times the gate
Xkb1b gb1b s2bn cap_cmim w=10u l=10u $ 150 fF, four times the gate
Mkb1a gb1a gb1b midb midb sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mkb1b gb1b gb1a midb midb sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum

* boost slice, stage 2 from midb into vout
Mb2n1 tb2a tb2b midb midb sg13_hv_nmos w=4.5u l=0.45u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ isolated p-well on midb, catches the falling plate
Mb2n2 tb2b tb2a midb midb sg13_hv_nmos w=4.5u l=0.45u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u $ isolated p-well on midb, catches the falling plate
Mb2ca mb2a tb2b tb2a vout sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on vout, series pair as strong as one of half the width
Mb2ga vout gb2a mb2a vout sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on vout, gate from the phase
Mb2cb mb2b tb2a tb2b vout sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on vout, series pair as strong as one of half the width
Mb2gb vout gb2b mb2b vout sg13_hv_pmos w=15u l=0.4u ng=1 ad=5.1p as=5.1p pd=30.7u ps=30.7u $ n-well on vout, gate from the phase
Mhb2a mb2a midb vout vout sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Mhb2b mb2b midb vout vout sg13_hv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ gate on the lower rail, tens of nA
Xcb2a1 tb2a kb1 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb2a2 tb2a kb1 cap_cmim w=25u l=25u
Xcb2a3 tb2a kb1 cap_cmim w=25u l=25u
Xcb2b1 tb2b kb2 cap_cmim w=25u l=25u $ three units of 0.94 pF
Xcb2b2 tb2b kb2 cap_cmim w=25u l=25u
Xcb2b3 tb2b kb2 cap_cmim w=25u l=25u
Xkb2a gb2a s1bn cap_cmim w=10u l=10u $ 150 fF, four times the gate
Xkb2b gb2b s2bn cap_cmim w=10u l=10u $ 150 fF, four times the gate
Mkb2a gb2a gb2b vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mkb2b gb2b gb2a vout vout sg13_hv_pmos w=0.15u l=0.4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
.ends rb_pump
