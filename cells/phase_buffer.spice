.subckt phase_buffer in out vdd vss

* INPUT STAGE
* The buffer inverts and takes the complementary ring node, so every rising phase edge is timed
* by a falling ring edge and by xp1 alone. Falling ring edges carry less than half the mismatch
* variance of rising ones at 0.9 V slow, and the pmos mismatch coefficient is 0.56 times the nmos one.
xp1 mid1 in vdd vdd sg13_lv_pmos w=6u l=0.2u ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u  $ 1.2 um2, trip-point sigma 2.0 mV; L 0.2 keeps the dL spread small
xn1 mid1 in vss vss sg13_lv_nmos w=0.8u l=0.2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ small, to limit the crowbar current on the slow ring edge
xwire1 mid1 vss cparasitic c=2f

* SECOND STAGE
* Skewed low, so mid1 has to rise only to the nmos threshold before xn2 acts.
xp2 mid2 mid1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xn2 mid2 mid1 vss vss sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ 0.6 um2, the next-largest share at 0.9 V slow
xwire2 mid2 vss cparasitic c=2f

* OUTPUT STAGE
xp3 out mid2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ 25 fF load, about 110 ps 10 to 90 % at 0.9 V slow
xn3 out mid2 vss vss sg13_lv_nmos w=1.2u l=0.2u ng=2 as=0.408p ad=0.228p ps=3.76u pd=1.96u  $ falling output only, so kept small to unload mid2

.ends phase_buffer
