.subckt phase_buffer in out vdd vss

* INPUT STAGE
* Each slow ring edge is timed by one device of this stage alone, because the other is
* already off when the internal node moves. The input area is split so both edges get a
* similar Vt spread.
xp1 mid in vdd vdd sg13_lv_pmos w=2.4u l=0.15u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u  $ 0.36 um2 at 2.2 mV um, off the steep Vt roll-off of 0.13 um
xn1 mid in vss vss sg13_lv_nmos w=2.6u l=0.25u ng=1 as=0.884p ad=0.884p ps=5.88u pd=5.88u  $ 0.65 um2 at 3.9 mV um, trip point 0.43 vdd
xwire mid vss cparasitic c=3f  $ route to the output stage

* OUTPUT STAGE
xp2 out mid vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 as=1.53p ad=0.855p ps=10.36u pd=5.26u  $ 25 fF load, 10 to 90 % in 110 ps at ss -20 C, shared drain
xn2 out mid vss vss sg13_lv_nmos w=3u l=0.2u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u  $ L 0.2 avoids the Vt roll-off spread of 0.13 um on the falling edge, shared drain

.ends phase_buffer
