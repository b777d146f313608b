* ronboost pump phases

.subckt rb_phases sr sb p1r p2r s1r s2r p1b p2b s1b s2b vdd vss

* regulation toggle inverse
Mr0n srn sr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, one gate load
Mr0p srn sr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos

* regulation cross-coupled nor pair
Mr1na nr1 sr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mr1nb nr1 fr2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mr1pa xr1 sr vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos
Mr1pb nr1 fr2 xr1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos
Mr2na nr2 srn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mr2nb nr2 fr1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mr2pa xr2 srn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos
Mr2pb nr2 fr1 xr2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos

* regulation output buffers
Mr3n br1 nr1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mr3p br1 nr1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos
Mr4n s1r br1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the switch driver gate, about 5 fF
Mr4p s1r br1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the switch driver gate, about 5 fF
Mr5n br2 nr2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mr5p br2 nr2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos
Mr6n s2r br2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the switch driver gate, about 5 fF
Mr6p s2r br2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the switch driver gate, about 5 fF

* regulation dead-time delays
Mr7n dr1 s1r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mr7p dr1 s1r vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time, about 3 ns
Mr8n fr1 dr1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mr8p fr1 dr1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time
Mr9n dr2 s2r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mr9p dr2 s2r vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time, about 3 ns
Mr10n fr2 dr2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mr10p fr2 dr2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time

* regulation plate delay
* The plates start to move only after the switch phases have changed, so the falling plate's
* output path is open first.
Mr11n er1 sr vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way
Mr11p er1 sr vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way
Mr12n er2 er1 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way
Mr12p er2 er1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way

* regulation plate phases
* p2 comes one inverter later than p1, a skew of tens of picoseconds in an edge of tens of ns.
Mr13n er3 er2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ sharpens the delayed edge
Mr13p er3 er2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos
Mr14n p1r er2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the plate driver gate, about 5 fF
Mr14p p1r er2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the plate driver gate, about 5 fF
Mr15n p2r er3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the plate driver gate, about 5 fF
Mr15p p2r er3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the plate driver gate, about 5 fF

* boost toggle inverse
Mb0n sbn sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, one gate load
Mb0p sbn sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos

* boost cross-coupled nor pair
Mb1na nb1 sb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mb1nb nb1 fb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mb1pa xb1 sb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos
Mb1pb nb1 fb2 xb1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos
Mb2na nb2 sbn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mb2nb nb2 fb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mb2pa xb2 sbn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos
Mb2pb nb2 fb1 xb2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ series pair, twice the nmos

* boost output buffers
Mb3n bb1 nb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mb3p bb1 nb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos
Mb4n s1b bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the switch driver gate, about 5 fF
Mb4p s1b bb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the switch driver gate, about 5 fF
Mb5n bb2 nb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum
Mb5p bb2 nb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos
Mb6n s2b bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the switch driver gate, about 5 fF
Mb6p s2b bb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the switch driver gate, about 5 fF

* boost dead-time delays
Mb7n db1 s1b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mb7p db1 s1b vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time, about 3 ns
Mb8n fb1 db1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mb8p fb1 db1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time
Mb9n db2 s2b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mb9p db2 s2b vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time, about 3 ns
Mb10n fb2 db2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, leaks less than a long nmos
Mb10p fb2 db2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long pmos sets the dead time

* boost plate delay
Mb11n eb1 sb vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way
Mb11p eb1 sb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way
Mb12n eb2 eb1 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way
Mb12p eb2 eb1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, about 5 ns each way

* boost plate phases
Mb13n eb3 eb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ sharpens the delayed edge
Mb13p eb3 eb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ pmos twice the nmos
Mb14n p1b eb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the plate driver gate, about 5 fF
Mb14p p1b eb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the plate driver gate, about 5 fF
Mb15n p2b eb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the plate driver gate, about 5 fF
Mb15p p2b eb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the plate driver gate, about 5 fF

* wire loads
Xwr1 nr1 vss cparasitic c=1f
Xwr2 nr2 vss cparasitic c=1f
Xwr3 br1 vss cparasitic c=1f
Xwr4 br2 vss cparasitic c=1f
Xwr5 dr1 vss cparasitic c=1f
Xwr6 dr2 vss cparasitic c=1f
Xwr7 fr1 vss cparasitic c=1f
Xwr8 fr2 vss cparasitic c=1f
Xwr9 srn vss cparasitic c=1f
Xwr10 s1r vss cparasitic c=3f $ route to the pump
Xwr11 s2r vss cparasitic c=3f
Xwb1 nb1 vss cparasitic c=1f
Xwb2 nb2 vss cparasitic c=1f
Xwb3 bb1 vss cparasitic c=1f
Xwb4 bb2 vss cparasitic c=1f
Xwb5 db1 vss cparasitic c=1f
Xwb6 db2 vss cparasitic c=1f
Xwb7 fb1 vss cparasitic c=1f
Xwb8 fb2 vss cparasitic c=1f
Xwb9 sbn vss cparasitic c=1f
Xwb10 s1b vss cparasitic c=3f
Xwb11 s2b vss cparasitic c=3f
Xwr12 er1 vss cparasitic c=1f
Xwr13 er2 vss cparasitic c=1f
Xwr14 er3 vss cparasitic c=1f
Xwr15 p1r vss cparasitic c=3f
Xwr16 p2r vss cparasitic c=3f
Xwb12 eb1 vss cparasitic c=1f
Xwb13 eb2 vss cparasitic c=1f
Xwb14 eb3 vss cparasitic c=1f
Xwb15 p1b vss cparasitic c=3f
Xwb16 p2b vss cparasitic c=3f
.ends rb_phases
